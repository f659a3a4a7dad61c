# Tests of the supply_rejection post script on synthetic records
import math
import os

import numpy as np
import pytest

from postscript import run_post
from records import garble, write_wrdata

RATE = 2.56e6
PERIOD = 1 / RATE
CYCLES = 21
STEPS = {"vdda": 9, "vddd": 12, "vssa": 15, "input": 18}
STEP = 0.05
GAIN = 0.5
CPU = 150.25
QUIET = {"vdda": 0.0, "vddd": 0.0, "vssa": 0.0}


def integrate(levels, lasting, moving):
    """Output sampled once a cycle of a stage that moves by lasting * level + moving * (change of level)."""
    levels = np.asarray(levels, dtype=float)
    changes = lasting * levels + moving * np.diff(levels, prepend=levels[0])
    return np.cumsum(changes)


def write_record(folder, lasting, moving, drift=1e-7, drift_cycle=6, steps=STEPS, y2_run=0.0,
                 drop=None, log=True):
    """rejection.txt with the deck's schedule; y1 takes on drift a cycle more from drift_cycle on."""
    time = np.arange(0, CYCLES * PERIOD, 1e-9)
    cycle = np.floor(time / PERIOD)
    inside = time - cycle * PERIOD
    p2 = np.where((inside > 197.5e-9) & (inside < 381.8e-9), 1.8, 0.0)
    rst = np.where(time < 4 * PERIOD + 50e-9, 1.8, 0.0)

    def ramp(name):
        start = steps[name] * PERIOD
        return STEP * np.clip((time - start) / PERIOD, 0, 1)

    waves = {
        "vdda": 1.8 + ramp("vdda"),
        "vddd": 1.8 + ramp("vddd"),
        "vssa": ramp("vssa"),
        "input": 1 / 7 + ramp("input"),
    }

    # y1 changes once a cycle, in the middle of phase 2, by the model's paths and the drift
    samples = np.arange(CYCLES) * PERIOD + 290e-9
    output = np.zeros(CYCLES)
    for name, wave in waves.items():
        level = np.interp(samples, time, wave - wave[0])
        if name == "input":
            output += integrate(level, GAIN, 0.0)
        else:
            output += integrate(level, lasting[name], moving[name])
    output += drift * np.clip(np.arange(CYCLES) - drift_cycle + 1, 0, None)
    y1 = output[np.clip(np.searchsorted(samples, time) - 1, 0, None)]
    y1[time < samples[0]] = 0.0

    # y2 at vcm, or running off by y2_run a cycle
    y2 = y2_run * cycle
    columns = {
        "v(y1p)": 0.9 + y1 / 2,
        "v(y1n)": 0.9 - y1 / 2,
        "v(y2p)": 0.89 + y2 / 2,
        "v(y2n)": 0.89 - y2 / 2,
        "v(p2)": p2,
        "v(rst)": rst,
        "v(vdda)": waves["vdda"],
        "v(vddd)": waves["vddd"],
        "v(vssa)": waves["vssa"],
        "v(inp)": 0.9 + waves["input"] / 2,
        "v(inn)": 0.9 - waves["input"] / 2,
    }
    if drop:
        del columns[drop]
    write_wrdata(os.path.join(folder, "rejection.txt"), "time", time, columns)
    if log:
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(f"Total analysis time (seconds) = {CPU}\n")


def test_known_paths(tmp_path):
    print("steps with known supply paths and a floor far below them")
    lasting = {"vdda": 1e-4, "vddd": 0.0, "vssa": -5e-4}
    moving = {"vdda": 0.0, "vddd": 0.005, "vssa": 0.0}
    write_record(tmp_path, lasting, moving)
    code, figures = run_post("supply_rejection_post.py", tmp_path)
    assert code == 0
    assert figures["input_gain"] == pytest.approx(GAIN, rel=1e-3)
    assert figures["vdda_db"] == pytest.approx(20 * math.log10(GAIN / 1e-4), abs=0.05)
    assert figures["vssa_db"] == pytest.approx(20 * math.log10(GAIN / 5e-4), abs=0.05)
    edge = 0.005 * 2 * math.sin(math.pi * 20e3 / RATE)
    assert figures["vddd_db"] == pytest.approx(20 * math.log10(GAIN / edge), abs=0.05)
    assert figures["rejection_db"] == pytest.approx(figures["vssa_db"])
    assert figures["cpu_s"] == pytest.approx(CPU)


def test_microvolts_are_for_the_step_applied(tmp_path):
    print("a lasting path of 1e-4 V/V moves y1 by 5 uV a cycle for a 50 mV step")
    write_record(tmp_path, {"vdda": 1e-4, "vddd": 2e-4, "vssa": -5e-4}, QUIET)
    figures = run_post("supply_rejection_post.py", tmp_path)[1]
    assert figures["vdda_step_lasting_uv"] == pytest.approx(5.0, rel=1e-3)
    assert figures["vddd_step_lasting_uv"] == pytest.approx(10.0, rel=1e-3)
    assert figures["vssa_step_lasting_uv"] == pytest.approx(25.0, rel=1e-3)


def test_floor_of_a_known_drift(tmp_path):
    print("0.5 uV a cycle more from the quiet window on reads as 0.5 uV for a 50 mV step")
    write_record(tmp_path, {"vdda": 1e-4, "vddd": 2e-4, "vssa": -5e-4}, QUIET, drift=0.5e-6)
    code, figures = run_post("supply_rejection_post.py", tmp_path)
    assert code == 0
    assert figures["floor_step_lasting_uv"] == pytest.approx(0.5, rel=1e-3)
    assert figures["floor_db"] == pytest.approx(20 * math.log10(GAIN * STEP / 0.5e-6), abs=0.05)
    assert figures["vdda_db"] == pytest.approx(20 * math.log10(GAIN / 1e-4), abs=0.05)


def test_floor_within_20_db_of_the_row_fails(tmp_path):
    print("a drift of 15 uV a cycle with no disturbance is a floor of about 64 dB")
    write_record(tmp_path, {"vdda": 1e-4, "vddd": 2e-4, "vssa": -5e-4}, QUIET, drift=15e-6)
    code, figures = run_post("supply_rejection_post.py", tmp_path)
    assert code != 0
    assert figures["floor_db"] == pytest.approx(20 * math.log10(GAIN * STEP / 15e-6), abs=0.05)


def test_floor_just_clear_passes(tmp_path):
    print("a floor of 85 dB passes")
    drift = GAIN * STEP / 10 ** (85 / 20)
    write_record(tmp_path, {"vdda": 1e-4, "vddd": 2e-4, "vssa": -5e-4}, QUIET, drift=drift)
    code, figures = run_post("supply_rejection_post.py", tmp_path)
    assert code == 0
    assert figures["floor_db"] == pytest.approx(85.0, abs=0.05)


def test_no_room_for_the_quiet_window_fails(tmp_path):
    print("the first step two cycles after the reset leaves no quiet window")
    steps = {"vdda": 6, "vddd": 9, "vssa": 12, "input": 15}
    write_record(tmp_path, {"vdda": 1e-4, "vddd": 2e-4, "vssa": -5e-4}, QUIET, drift_cycle=4, steps=steps)
    assert run_post("supply_rejection_post.py", tmp_path)[0] != 0


def test_y2_running_off_fails(tmp_path):
    print("y2 running off by 20 mV a cycle means integ2 is not held")
    write_record(tmp_path, {"vdda": 1e-4, "vddd": 2e-4, "vssa": -5e-4}, QUIET, y2_run=0.02)
    assert run_post("supply_rejection_post.py", tmp_path)[0] != 0


def test_steps_too_close_fail(tmp_path):
    print("disturbances two cycles apart")
    steps = {"vdda": 9, "vddd": 11, "vssa": 13, "input": 15}
    write_record(tmp_path, {"vdda": 1e-4, "vddd": 2e-4, "vssa": -5e-4}, QUIET, steps=steps)
    assert run_post("supply_rejection_post.py", tmp_path)[0] != 0


@pytest.mark.parametrize("drop", ["v(vssa)", "v(rst)", "v(y2p)"])
def test_missing_wave_fails(tmp_path, drop):
    print(f"record without {drop}")
    write_record(tmp_path, {"vdda": 1e-4, "vddd": 2e-4, "vssa": -5e-4}, QUIET, drop=drop)
    assert run_post("supply_rejection_post.py", tmp_path)[0] != 0


def test_missing_record_fails(tmp_path):
    print("no rejection.txt")
    with open(os.path.join(tmp_path, "run.log"), "w") as handle:
        handle.write(f"Total analysis time (seconds) = {CPU}\n")
    assert run_post("supply_rejection_post.py", tmp_path)[0] != 0


def test_missing_log_fails(tmp_path):
    print("no run.log, so no CPU time")
    write_record(tmp_path, {"vdda": 1e-4, "vddd": 2e-4, "vssa": -5e-4}, QUIET, log=False)
    assert run_post("supply_rejection_post.py", tmp_path)[0] != 0


def test_garbled_record_fails(tmp_path):
    print("a number of the record replaced by a word")
    write_record(tmp_path, {"vdda": 1e-4, "vddd": 2e-4, "vssa": -5e-4}, QUIET)
    garble(os.path.join(tmp_path, "rejection.txt"))
    assert run_post("supply_rejection_post.py", tmp_path)[0] != 0
