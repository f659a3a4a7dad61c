import os
import subprocess
import sys

import numpy as np
import pytest

from model.loop import IdealLoop, flash
from model.randomizer import MODE_OFF, butterfly, thermometer_lines
from postscript import ROOT, figures_of

PERIOD = 390.625e-9
VDD = 1.8


def write_record(path, vin_of_time, cycles, y1_gain=1.0, drop_bit=False, mode=None, swap=None, wrong_drive=None,
                 selects=True):
    """An ideal-loop record in the bench's wrdata layout, with bits latched 45 ns into each cycle.

    Beside it goes selects.txt, the window of selects and unit 6's drive that mod_sine keeps; mode,
    swap (two select wires exchanged after the randomizer) and wrong_drive (a cycle after reset whose
    drive is flipped) make it disagree with the model.
    """
    loop = IdealLoop() if mode is None else IdealLoop(mode=mode)
    time = np.arange(cycles * 40) * PERIOD / 40
    bits = np.zeros((7, time.size))
    y1 = np.zeros(time.size)
    window = []
    for cycle in range(cycles):
        start = cycle * PERIOD
        t_bits = flash(loop.y2)
        x = vin_of_time(start + 188e-9)
        if cycle >= 4:
            loop.step(x)
            word = loop.randomizer.select(loop.mode)
            if swap and (word >> swap[0] & 1) != (word >> swap[1] & 1):
                word ^= 1 << swap[0] | 1 << swap[1]
            drive = butterfly(thermometer_lines(t_bits), word)[6]
            if wrong_drive == cycle - 4:
                drive = -1 if drive >= 0 else 1
            window.append((t_bits, word, drive))
        inside = (time >= start + 45e-9) & (time < start + PERIOD + 45e-9)
        bits[:, inside] = np.array(t_bits)[:, None] * VDD
        y1[(time >= start + 200e-9) & (time < start + PERIOD + 200e-9)] = loop.y1 * y1_gain
    names = [f"v(t{i})" for i in range(6, -1, -1)] + ["v(xdut.y1p)", "v(xdut.y1n)", "v(inp)", "v(inn)"]
    vin = np.array([vin_of_time(t) for t in time])
    columns = [bits[i] for i in range(6, -1, -1)] + [0.9 + y1 / 2, 0.9 - y1 / 2, 0.9 + vin / 2, 0.9 - vin / 2]
    if drop_bit:
        columns[0][(time >= 80 * PERIOD) & (time < 81 * PERIOD)] = 0.9
    with open(os.path.join(os.path.dirname(path), "run.log"), "w") as handle:
        handle.write("body resistors off in 1220 MOSFETs\nfirst_run = 6.2000000000e-07\n"
                     "Total analysis time (seconds) = 612.5\nTransient iterations = 180000\n")
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for row in zip(time, *columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    if selects:
        write_selects(os.path.join(os.path.dirname(path), "selects.txt"), window[:24])


def write_selects(path, window, garble=False):
    """selects.txt from the cycles after reset: bits change 5 ns (selects) and 45 ns (t) into a cycle."""
    time = 4 * PERIOD + np.arange(len(window) * 80) * PERIOD / 80
    cycle = ((time - 4 * PERIOD) // PERIOD).astype(int)
    phase = np.mod(time, PERIOD)
    columns = {}
    for bit in range(6, -1, -1):
        now = np.array([window[c][0][bit] for c in cycle])
        before = np.array([window[c - 1][0][bit] if c else 0 for c in cycle])
        columns[f"v(t{bit})"] = VDD * np.where(phase >= 45e-9, now, before)
    for bit in range(11, -1, -1):
        now = np.array([window[c][1] >> bit & 1 for c in cycle])
        before = np.array([window[c - 1][1] >> bit & 1 if c else 0 for c in cycle])
        columns[f"v(sel{bit})"] = VDD * np.where(phase >= 5e-9, now, before)
    drive = np.array([window[c][2] for c in cycle]) * np.where((phase > 200e-9) & (phase < 382e-9), 8 / 7, 0)
    columns["v(xdut.xdac1.xunit6.bp)"] = 0.9 + drive / 2
    columns["v(xdut.xdac1.xunit6.bn)"] = 0.9 - drive / 2
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(columns) + "\n")
        for row, instant in enumerate(time):
            text = " ".join(f"{values[row]:.9e}" for values in columns.values())
            if garble and row == 300:
                text = text.replace("e", "#", 1)
            handle.write(f"{instant:.9e} {text}\n")


def post(bench, path, extra_env=None):
    env = dict(os.environ, SIGNOFF_VDD=str(VDD), SIGNOFF_DIR=os.path.dirname(path))
    env.update(extra_env or {})
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "mod_post.py"), bench, "--record", path],
                            capture_output=True, text=True, env=env)
    return result.returncode, figures_of(result.stdout)


def sine(t):
    return 0.5012 * np.sin(2 * np.pi * 20e3 * t)


def test_sine_of_the_ideal_loop_agrees_with_itself(tmp_path):
    path = str(tmp_path / "modulator.txt")
    write_record(path, sine, 264)
    code, figures = post("sine", path)
    assert code == 0
    assert figures["amp_err_db"] < 0.05
    assert figures["y1_rms_err_pct"] < 2
    assert figures["cycles"] == 256
    assert figures["amp_dbfs"] == pytest.approx(-6, abs=0.3)


def test_effort_per_cycle_counts_the_first_run(tmp_path):
    print("iterations and MOSFET evaluations a cycle, the 620 ns first run included")
    path = str(tmp_path / "modulator.txt")
    write_record(path, sine, 264)
    code, figures = post("sine", path)
    assert code == 0
    cycles = ((264 * 40 - 1) * PERIOD / 40 + 620e-9) / PERIOD
    assert figures["iterations"] == 180000
    assert figures["iterations_cycle"] == pytest.approx(180000 / cycles, rel=1e-5)
    assert figures["mosfet_evaluations_cycle"] == pytest.approx(180000 * 1220 / cycles, rel=1e-5)


def test_a_log_without_iterations_fails(tmp_path):
    path = str(tmp_path / "modulator.txt")
    write_record(path, sine, 264)
    with open(tmp_path / "run.log", "w") as handle:
        handle.write("body resistors off in 1220 MOSFETs\nfirst_run = 6.2000000000e-07\n"
                     "Total analysis time (seconds) = 612.5\n")
    code, _ = post("sine", path)
    assert code != 0


def test_sine_sees_a_y1_twice_too_large(tmp_path):
    path = str(tmp_path / "modulator.txt")
    write_record(path, sine, 264, y1_gain=2.0)
    code, figures = post("sine", path)
    assert code == 0
    assert figures["y1_rms_err_pct"] == pytest.approx(100, abs=5)


@pytest.mark.parametrize("vin", [-0.6, 0.05, 0.85])
def test_dc_of_the_ideal_loop(tmp_path, vin):
    path = str(tmp_path / "modulator.txt")
    write_record(path, lambda t: vin, 136)
    code, figures = post("dc", path, {"SIGNOFF_VIN_DC": str(vin)})
    assert code == 0
    assert figures["code_error_pct"] < 0.1
    assert figures["cycles"] == 128
    assert figures["cpu_s"] == pytest.approx(612.5)
    assert figures["cpu_cycle_s"] == pytest.approx(612.5 / 136, rel=0.01)


def test_dc_against_a_wrong_input_reads_the_difference(tmp_path):
    path = str(tmp_path / "modulator.txt")
    write_record(path, lambda t: 0.05, 136)
    code, figures = post("dc", path, {"SIGNOFF_VIN_DC": "0.06"})
    assert code == 0
    assert figures["code_error_pct"] == pytest.approx(1.0, abs=0.1)


def test_short_garbled_or_missing_record_fails(tmp_path):
    path = str(tmp_path / "modulator.txt")
    write_record(path, lambda t: 0.05, 100)
    assert post("dc", path, {"SIGNOFF_VIN_DC": "0.05"})[0] != 0
    write_record(path, lambda t: 0.05, 136, drop_bit=True)
    assert post("dc", path, {"SIGNOFF_VIN_DC": "0.05"})[0] != 0
    assert post("dc", str(tmp_path / "absent.txt"), {"SIGNOFF_VIN_DC": "0.05"})[0] != 0
    write_record(path, lambda t: 0.05, 136)
    assert post("dc", path)[0] != 0
    os.remove(str(tmp_path / "run.log"))
    assert post("dc", path, {"SIGNOFF_VIN_DC": "0.05"})[0] != 0


def sine_post(tmp_path, **options):
    path = str(tmp_path / "modulator.txt")
    write_record(path, sine, 264, **options)
    return post("sine", path)


def test_selects_and_drive_of_the_model_match(tmp_path):
    print("selects and unit 6's drive as the model gives them")
    code, figures = sine_post(tmp_path)
    assert code == 0
    assert figures["select_errors"] == 0
    assert figures["drive_errors"] == 0
    assert figures["select_cycles"] == 24


def test_randomizer_off_is_seen(tmp_path):
    print("randomizer in mode off")
    code, figures = sine_post(tmp_path, mode=MODE_OFF)
    assert code == 0
    assert figures["select_errors"] == 24
    assert figures["drive_errors"] > 0


def test_two_swapped_selects_are_seen(tmp_path):
    print("sel4 and sel9 exchanged after the randomizer")
    code, figures = sine_post(tmp_path, swap=(4, 9))
    assert code == 0
    assert figures["select_errors"] > 0


def test_a_wrong_drive_is_seen(tmp_path):
    print("unit 6 on the wrong line in the tenth cycle after reset")
    code, figures = sine_post(tmp_path, wrong_drive=9)
    assert code == 0
    assert figures["select_errors"] == 0
    assert figures["drive_errors"] == 1


def test_missing_short_or_garbled_selects_fail(tmp_path):
    print("no selects.txt, a window of 20 cycles, a garbled row")
    path = str(tmp_path / "modulator.txt")
    write_record(path, sine, 264, selects=False)
    assert post("sine", path)[0] != 0
    loop = IdealLoop()
    window = []
    for cycle in range(24):
        bits = flash(loop.y2)
        loop.step(sine((cycle + 4) * PERIOD + 188e-9))
        word = loop.randomizer.select(loop.mode)
        window.append((bits, word, butterfly(thermometer_lines(bits), word)[6]))
    write_selects(str(tmp_path / "selects.txt"), window[:20])
    assert post("sine", path)[0] != 0
    write_selects(str(tmp_path / "selects.txt"), window, garble=True)
    assert post("sine", path)[0] != 0
    write_selects(str(tmp_path / "selects.txt"), window)
    assert post("sine", path)[0] == 0


def test_code_held_outside_the_decision_window(tmp_path):
    print("t3 flips at the latch reset of one cycle, 205 ns in, and the next decision sets it back")
    path = str(tmp_path / "modulator.txt")
    write_record(path, lambda t: 0.05, 136)
    env = {"SIGNOFF_VIN_DC": "0.05"}
    code, figures = post("dc", path, env)
    assert code == 0
    assert figures["t_stray_edges"] == 0

    lines = open(path).read().splitlines()
    names = lines[0].split()
    column = names.index("v(t3)")
    rows = [[float(value) for value in line.split()] for line in lines[1:]]
    start = 60 * PERIOD
    for row in rows:
        if start + 205e-9 <= row[0] < start + PERIOD + 45e-9:
            row[column] = VDD - row[column]
    with open(path, "w") as handle:
        handle.write(lines[0] + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    code, figures = post("dc", path, env)
    assert code == 0
    assert figures["t_stray_edges"] == 1
