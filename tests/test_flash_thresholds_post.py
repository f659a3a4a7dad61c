import os
import sys

import numpy as np
import pytest

from postscript import ROOT, run_post
from records import garble, write_wrdata

sys.path.insert(0, os.path.join(ROOT, "benches"))
from flash_thresholds_post import PERIOD, STAIRCASES, targets  # noqa: E402

VDD = 1.8
VREF = 8 / 7
POINTS = 40


def write_record(folder, name, shifts, invert=None, stuck=None, current=100e-6):
    """A stepped run: one y2 level a cycle and each comparator deciding against its shifted threshold."""
    levels = np.concatenate([[0.0], targets(*STAIRCASES[name]), [0.0]])
    time = np.arange(levels.size * POINTS) * PERIOD / POINTS
    y2 = np.repeat(levels, POINTS)
    columns = {"y2": y2, "vref": np.full(time.size, VREF), "supply": np.full(time.size, VDD),
               "current": np.full(time.size, current)}
    for line in range(7):
        high = y2 > (line - 3) / 7 + shifts[line]
        if line == invert:
            high = ~high
        if line == stuck:
            high = np.zeros(time.size, dtype=bool)
        columns[f"v(t{line})"] = np.where(high, VDD, 0.0)
    write_wrdata(os.path.join(folder, name), "time", time, columns)


def test_known_thresholds(tmp_path):
    print("thresholds 5 mV above and 9 mV below, on 4 mV steps")
    shifts = np.zeros(7)
    shifts[1], shifts[5] = 0.005, -0.009
    write_record(tmp_path, "flash_thresholds", shifts)
    code, figures = run_post("flash_thresholds_post.py", tmp_path)
    assert code == 0
    # +5 mV lies between the +4 and +8 mV levels, -9 mV between -12 and -8
    assert figures["t1_err_mv"] == pytest.approx(6.0, abs=0.01)
    assert figures["t5_err_mv"] == pytest.approx(-10.0, abs=0.01)
    assert figures["thresh_err_mv"] == pytest.approx(10.0, abs=0.01)
    assert figures["supply_ua"] == pytest.approx(100.0, abs=0.01)


def test_worst_in_both_orders(tmp_path):
    print("the larger error wins, whichever comparator has it")
    for first, second in ((0.005, -0.013), (-0.013, 0.005)):
        shifts = np.zeros(7)
        shifts[0], shifts[6] = first, second
        write_record(tmp_path, "flash_thresholds", shifts)
        code, figures = run_post("flash_thresholds_post.py", tmp_path)
        assert code == 0
        assert figures["thresh_err_mv"] == pytest.approx(14.0, abs=0.01)




def test_threshold_past_the_window_reads_large(tmp_path):
    print("a threshold 40 mV off lands in the gap to the next window")
    shifts = np.zeros(7)
    shifts[2] = 0.040
    write_record(tmp_path, "flash_thresholds", shifts)
    code, figures = run_post("flash_thresholds_post.py", tmp_path)
    assert code == 0
    assert figures["t2_err_mv"] == pytest.approx(1000 / 14, abs=0.01)
    assert figures["thresh_err_mv"] == pytest.approx(1000 / 14, abs=0.01)

def test_mismatch_staircase(tmp_path):
    print("the mismatch deck's 8 mV steps over 48 mV either side")
    shifts = np.array([0.0, 0.021, 0.0, -0.043, 0.0, 0.0, 0.001])
    write_record(tmp_path, "flash_mismatch", shifts)
    code, figures = run_post("flash_mismatch_post.py", tmp_path)
    assert code == 0
    assert figures["t1_err_mv"] == pytest.approx(20.0, abs=0.01)
    assert figures["t3_err_mv"] == pytest.approx(-44.0, abs=0.01)
    assert figures["t6_err_mv"] == pytest.approx(4.0, abs=0.01)
    assert figures["thresh_err_mv"] == pytest.approx(44.0, abs=0.01)


def test_mismatch_threshold_past_the_window(tmp_path):
    print("a threshold 60 mV off lands in the gap to the next window")
    shifts = np.zeros(7)
    shifts[2] = 0.060
    write_record(tmp_path, "flash_mismatch", shifts)
    code, figures = run_post("flash_mismatch_post.py", tmp_path)
    assert code == 0
    assert figures["t2_err_mv"] == pytest.approx(1000 / 14, abs=0.01)
    assert figures["thresh_err_mv"] > 48


def test_inverted_comparator_fails(tmp_path):
    print("t2 inverted")
    write_record(tmp_path, "flash_thresholds", np.zeros(7), invert=2)
    assert run_post("flash_thresholds_post.py", tmp_path)[0] != 0


def test_stuck_comparator_fails(tmp_path):
    print("t4 stuck at 0")
    write_record(tmp_path, "flash_thresholds", np.zeros(7), stuck=4)
    assert run_post("flash_thresholds_post.py", tmp_path)[0] != 0


def test_wrong_staircase_fails(tmp_path):
    print("a record of the other deck")
    write_record(tmp_path, "flash_thresholds", np.zeros(7))
    os.rename(tmp_path / "flash_thresholds", tmp_path / "flash_mismatch")
    assert run_post("flash_mismatch_post.py", tmp_path)[0] != 0


def test_missing_or_garbled_record_fails(tmp_path):
    print("no record, then a garbled one")
    assert run_post("flash_thresholds_post.py", tmp_path)[0] != 0
    write_record(tmp_path, "flash_thresholds", np.zeros(7))
    garble(tmp_path / "flash_thresholds", 500)
    assert run_post("flash_thresholds_post.py", tmp_path)[0] != 0
