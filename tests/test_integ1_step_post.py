# Tests of the integ1_step post script on synthetic steps
import math
import os

import numpy as np
import pytest

from postscript import run_post
from records import garble, write_wrdata

VDD = 1.8
RISE = 1.7605e-6
END = 2.81e-6
TAU = 15e-9


def write_step(path, step, tau=TAU, common=0.9):
    """y1 rising exponentially to step from the rise of p2 at RISE, p2 high to the end."""
    time = np.arange(0, END, 0.5e-9)
    p2 = np.clip((time - (RISE - 0.5e-9)) / 1e-9, 0, 1) * VDD
    y1 = np.where(time > RISE, step * (1 - np.exp(-(time - RISE) / tau)), 0.0)
    write_wrdata(path, "time", time, {"v(y1p)": common + y1 / 2, "v(y1n)": common - y1 / 2, "v(p2)": p2})


def write_records(folder, large=1.0, small=0.05, tau=TAU):
    write_step(os.path.join(folder, "step_large.dat"), large, tau)
    write_step(os.path.join(folder, "step_small.dat"), small, tau)


@pytest.fixture(autouse=True)
def supply(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))


def test_known_settling(tmp_path):
    print("exponential steps of 1 V and 50 mV with a 15 ns time constant")
    write_records(tmp_path)
    code, figures = run_post("integ1_step_post.py", tmp_path)
    assert code == 0
    expected = TAU * math.log(1 / 5e-4) * 1e9
    assert figures["settle_ns"] == pytest.approx(expected, abs=0.1)
    assert figures["settle_small_ns"] == pytest.approx(expected, abs=0.1)
    assert figures["step_v"] == pytest.approx(1.0, abs=1e-4)
    assert figures["small_step_mv"] == pytest.approx(50.0, abs=0.01)
    assert figures["outcm_err_mv"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("large, small", [(0.96, 0.046), (1.04, 0.054)])
def test_steps_inside_the_bounds_pass(tmp_path, large, small):
    print(f"steps of {large} V and {small * 1e3:.0f} mV")
    write_records(tmp_path, large, small)
    assert run_post("integ1_step_post.py", tmp_path)[0] == 0


@pytest.mark.parametrize("large, small", [
    (0.94, 0.05), (1.06, 0.05), (-1.0, 0.05), (1.0, 0.044), (1.0, 0.056), (1.0, 0.004),
])
def test_steps_outside_the_bounds_fail(tmp_path, large, small):
    print(f"steps of {large} V and {small * 1e3:.0f} mV")
    write_records(tmp_path, large, small)
    code, figures = run_post("integ1_step_post.py", tmp_path)
    assert code != 0
    assert figures["step_v"] == pytest.approx(large, abs=1e-4)


def test_missing_record_fails(tmp_path):
    print("no step_small.dat")
    write_step(os.path.join(tmp_path, "step_large.dat"), 1.0)
    assert run_post("integ1_step_post.py", tmp_path)[0] != 0


def test_garbled_record_fails(tmp_path):
    print("a number of step_large.dat replaced by a word")
    write_records(tmp_path)
    garble(os.path.join(tmp_path, "step_large.dat"))
    assert run_post("integ1_step_post.py", tmp_path)[0] != 0


def test_missing_supply_fails(tmp_path, monkeypatch):
    print("no SIGNOFF_VDD")
    monkeypatch.delenv("SIGNOFF_VDD")
    write_records(tmp_path)
    assert run_post("integ1_step_post.py", tmp_path)[0] != 0
