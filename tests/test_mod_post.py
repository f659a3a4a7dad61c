import os
import subprocess
import sys

import numpy as np
import pytest

from model.loop import IdealLoop, flash

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PERIOD = 390.625e-9
VDD = 1.8


def write_record(path, vin_of_time, cycles, y1_gain=1.0, drop_bit=False):
    """An ideal-loop record in the bench's wrdata layout, with bits latched 45 ns into each cycle."""
    loop = IdealLoop()
    time = np.arange(cycles * 40) * PERIOD / 40
    bits = np.zeros((7, time.size))
    y1 = np.zeros(time.size)
    for cycle in range(cycles):
        start = cycle * PERIOD
        t_bits = flash(loop.y2)
        x = vin_of_time(start + 188e-9)
        if cycle >= 4:
            loop.step(x)
        inside = (time >= start + 45e-9) & (time < start + PERIOD + 45e-9)
        bits[:, inside] = np.array(t_bits)[:, None] * VDD
        y1[(time >= start + 200e-9) & (time < start + PERIOD + 200e-9)] = loop.y1 * y1_gain
    names = [f"v(t{i})" for i in range(6, -1, -1)] + ["v(xdut.y1p)", "v(xdut.y1n)", "v(inp)", "v(inn)"]
    vin = np.array([vin_of_time(t) for t in time])
    columns = [bits[i] for i in range(6, -1, -1)] + [0.9 + y1 / 2, 0.9 - y1 / 2, 0.9 + vin / 2, 0.9 - vin / 2]
    if drop_bit:
        columns[0][(time >= 80 * PERIOD) & (time < 81 * PERIOD)] = 0.9
    with open(os.path.join(os.path.dirname(path), "run.log"), "w") as handle:
        handle.write("Total analysis time (seconds) = 612.5\n")
    with open(path, "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for row in zip(time, *columns):
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")


def post(bench, path, extra_env=None):
    env = dict(os.environ, SIGNOFF_VDD=str(VDD), SIGNOFF_DIR=os.path.dirname(path))
    env.update(extra_env or {})
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "mod_post.py"), bench, "--record", path],
                            capture_output=True, text=True, env=env)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures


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
