import os
import sys

import numpy as np
import pytest

from postscript import ROOT, run_post
from records import garble, write_wrdata

sys.path.insert(0, os.path.join(ROOT, "benches"))
from integ2_cycle_post import CYCLES, PERIOD, RESET_CYCLES  # noqa: E402

VDD = 1.8
VREF = 8 / 7
POINTS = 400
# codes and y1 of the cycles that the post script judges, from the last reset cycle on
CODES = [3, 3, 1, 7, 0]
Y1 = [-0.2, 0.1, -0.3, 0.25, -0.05]


def write_record(folder, errors, drift=0.0, drift_cycle=None, vref=VREF):
    """y2 stepping by y1 - (2k - 7)/8 vref plus errors at the start of each integrating phase."""
    time = np.arange((CYCLES + 1) * POINTS) * PERIOD / POINTS
    cycle = (time // PERIOD).astype(int)
    within = time - cycle * PERIOD
    first = RESET_CYCLES

    # one level of y2 a cycle, taken up 200 ns into the cycle
    ends = [0.05]
    for y1, code, error in zip(Y1, CODES, errors):
        ends.append(ends[-1] + y1 - (2 * code - 7) / 8 * vref + error)
    index = np.clip(cycle - first + (within >= 200e-9), 0, len(ends) - 1)
    y2 = np.asarray(ends)[index]

    # a slow tail: y2 still moving at drift per 20 ns from 330 to 385 ns into one cycle
    if drift_cycle is not None:
        start = (first + drift_cycle) * PERIOD
        ramp = (np.clip(time - start, 330e-9, 385e-9) - 385e-9) / 20e-9
        y2 = np.where((time >= start + 200e-9) & (time < start + PERIOD), y2 + drift * ramp, y2)

    step = np.clip(cycle - first, 0, len(CODES) - 1)
    y1 = np.asarray(Y1)[step]
    tsum = np.asarray(CODES)[step] * VDD
    columns = {"y2": y2, "y1": y1, "vref": np.full(time.size, vref), "tsum": tsum,
               "supply": np.full(time.size, VDD)}
    write_wrdata(os.path.join(folder, "integ2_cycle"), "time", time, columns)


def test_exact_steps_read_zero(tmp_path):
    print("ideal steps")
    write_record(tmp_path, np.zeros(5))
    code, figures = run_post("integ2_cycle_post.py", tmp_path)
    assert code == 0
    assert figures["y2_step_err_mv"] == pytest.approx(0.0, abs=1e-3)
    assert figures["y2_settle_mv"] == pytest.approx(0.0, abs=1e-3)


def test_known_errors_in_both_orders(tmp_path):
    print("step errors of +2 and -5 mV, then -5 and +2 mV")
    for errors in ([0, 0.002, 0, -0.005, 0], [0, -0.005, 0, 0.002, 0]):
        write_record(tmp_path, errors)
        code, figures = run_post("integ2_cycle_post.py", tmp_path)
        assert code == 0
        assert figures["y2_step_err_mv"] == pytest.approx(5.0, abs=1e-3)


def test_reference_scales_the_steps(tmp_path):
    print("a reference 10 % low is read from the record")
    write_record(tmp_path, np.zeros(5), vref=0.9 * VREF)
    assert run_post("integ2_cycle_post.py", tmp_path)[1]["y2_step_err_mv"] == pytest.approx(0.0, abs=1e-3)


def test_drift_in_the_last_20_ns(tmp_path):
    print("y2 moving 0.3 mV every 20 ns late in one phase")
    write_record(tmp_path, np.zeros(5), drift=0.3e-3, drift_cycle=2)
    code, figures = run_post("integ2_cycle_post.py", tmp_path)
    assert code == 0
    assert figures["y2_settle_mv"] == pytest.approx(0.3, abs=1e-3)


def test_missing_or_garbled_record_fails(tmp_path):
    print("no record, a garbled record, a short record")
    assert run_post("integ2_cycle_post.py", tmp_path)[0] != 0
    write_record(tmp_path, np.zeros(5))
    garble(tmp_path / "integ2_cycle", 300)
    assert run_post("integ2_cycle_post.py", tmp_path)[0] != 0
    write_record(tmp_path, np.zeros(5))
    lines = (tmp_path / "integ2_cycle").read_text().splitlines()
    (tmp_path / "integ2_cycle").write_text("\n".join(lines[:-2 * POINTS]) + "\n")
    assert run_post("integ2_cycle_post.py", tmp_path)[0] != 0
