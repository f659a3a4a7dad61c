import os

import numpy as np
import pytest

from postscript import run_post
from records import garble, write_wrdata

PERIOD = 390.625e-9
NETS = ["phi1", "phi2", "p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "lclk"]


def pulse(time, rise, width, vdd, edge=1e-9):
    """A trapezoid crossing half supply at rise and again width later, once a period."""
    local = np.mod(time - rise + edge / 2, PERIOD)
    wave = np.clip(local / edge, 0, 1) * vdd
    return np.where(local > width, np.clip(1 - (local - width) / edge, 0, 1) * vdd, wave)


def write_record(folder, bottom1=3e-9, bottom2=3e-9, lclk=40e-9, vdd=1.8, drop=None):
    """Two cycles of the phase nets from 390 ns, as the deck saves them."""
    time = np.arange(390e-9, 800e-9, 0.02e-9)
    start = PERIOD + 2.5e-9
    waves = {
        "phi1": pulse(time, start, 184e-9, vdd),
        "phi2": pulse(time, start + 195e-9, 184e-9, vdd),
        "p1": pulse(time, start + 0.5e-9, 184e-9, vdd),
        "p1d": pulse(time, start + 1.5e-9, 184e-9 + bottom1 - 1e-9, vdd),
        "p2": pulse(time, start + 195.5e-9, 184e-9, vdd),
        "p2d": pulse(time, start + 196.5e-9, 184e-9 + bottom2 - 1e-9, vdd),
        "lclk": pulse(time, start + lclk, 120e-9, vdd),
    }
    for name in ("p1", "p1d", "p2", "p2d"):
        waves[name + "b"] = vdd - waves[name]
    columns = {"v(vddd)": np.full(time.size, vdd)}
    columns.update({f"v({name})": waves[name] for name in NETS if name != drop})
    write_wrdata(os.path.join(folder, "phases.txt"), "time", time, columns)


def test_known_timing(tmp_path):
    print("3 ns bottom delay, 40 ns latch clock, 120 ns high")
    write_record(tmp_path)
    code, figures = run_post("phases_timing_post.py", tmp_path)
    assert code == 0
    assert figures["bottom_delay_ns"] == pytest.approx(3.0, abs=0.05)
    assert figures["bottom_rise_ns"] == pytest.approx(1.0, abs=0.05)
    assert figures["lclk_delay_ns"] == pytest.approx(40.0, abs=0.05)
    assert figures["lclk_high_ns"] == pytest.approx(120.0, abs=0.05)
    assert figures["gap_min_ns"] == pytest.approx(11.0 - 3.0, abs=0.05)


def test_unequal_bottom_delays_both_orders(tmp_path):
    print("bottom delays of 2.5 and 4 ns, in both orders")
    for first, second in ((2.5e-9, 4e-9), (4e-9, 2.5e-9)):
        write_record(tmp_path, bottom1=first, bottom2=second)
        code, figures = run_post("phases_timing_post.py", tmp_path)
        assert code == 0
        assert figures["bottom_delay_ns"] == pytest.approx(2.5, abs=0.05)
        assert figures["bottom_delay_max_ns"] == pytest.approx(4.0, abs=0.05)


def test_supply_sets_the_levels(tmp_path):
    print("1.71 V nets judged against their own supply")
    write_record(tmp_path, vdd=1.71, lclk=33e-9)
    code, figures = run_post("phases_timing_post.py", tmp_path)
    assert code == 0
    assert figures["lclk_delay_ns"] == pytest.approx(33.0, abs=0.05)


def test_missing_or_garbled_record_fails(tmp_path):
    print("no record, no lclk, a garbled number")
    assert run_post("phases_timing_post.py", tmp_path)[0] != 0
    write_record(tmp_path, drop="lclk")
    assert run_post("phases_timing_post.py", tmp_path)[0] != 0
    write_record(tmp_path)
    garble(tmp_path / "phases.txt", 2000)
    assert run_post("phases_timing_post.py", tmp_path)[0] != 0
