import os

import numpy as np
import pytest

from postscript import run_post

FREQ = np.logspace(1, 9, 161)


def injections(gain, beta):
    # stiff amplifier (1 ohm) against a 1 Mohm network, as in test_breakloop
    v_net = 1 / (1 + gain * beta + 1e-6)
    v_amp = v_net - 1
    v_node = 1 / (1e-6 + (1 + gain * beta))
    i_net = v_node * 1e-6
    return v_amp, v_net, 1 - i_net


def two_pole(dc_gain, second_pole_hz):
    s = 2j * np.pi * FREQ
    return dc_gain / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * second_pole_hz)))


def write_wrdata(path, scale, vectors):
    names, columns = ["frequency"], [scale]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values)
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def write_records(folder, phase1_pole, phase2_pole, peak_gains, peak_y1=(0.98, -0.98)):
    vectors = {}
    for name, pole in (("dm1", phase1_pole), ("dm2", phase2_pole), ("cm1", 30e6), ("cm2", 30e6)):
        amp, net, current = injections(two_pole(1e4, pole), 0.5)
        vectors[f"{name}_amp"], vectors[f"{name}_net"], vectors[f"{name}_i"] = amp, net, current
    vectors["gain1"] = two_pole(3000, 100e6)
    vectors["gain2"] = two_pole(2000, 100e6)
    write_wrdata(os.path.join(folder, "ota1_loop.dat"), FREQ, vectors)

    peak = {"peak_target": [0.98]}
    for (name, y1), gain in zip(zip(("2p", "1n"), peak_y1), peak_gains):
        peak[f"y1_{name}"] = [y1]
        peak[f"re_{name}"] = [gain]
        peak[f"im_{name}"] = [-1.0]
    write_wrdata(os.path.join(folder, "ota1_peak.dat"), [10.0], peak)


def test_known_gains(tmp_path):
    # 2000 is 66.02 dB; the smaller of the two held gains is 1500, 63.52 dB
    write_records(tmp_path, 20e6, 60e6, (4000, 1500))
    code, figures = run_post("ota1_loop_post.py", tmp_path)
    assert code == 0
    assert figures["gain_db"] == pytest.approx(66.02, abs=0.01)
    assert figures["gain_peak_db"] == pytest.approx(63.52, abs=0.01)
    write_records(tmp_path, 20e6, 60e6, (1500, 4000))
    assert run_post("ota1_loop_post.py", tmp_path)[1]["gain_peak_db"] == pytest.approx(63.52, abs=0.01)


def test_lower_margin_of_either_phase(tmp_path):
    # the phase with the lower second pole sets pm_deg, whichever phase it is
    write_records(tmp_path, 20e6, 60e6, (4000, 3000))
    first = run_post("ota1_loop_post.py", tmp_path)[1]
    write_records(tmp_path, 60e6, 20e6, (4000, 3000))
    second = run_post("ota1_loop_post.py", tmp_path)[1]
    assert first["pm_deg"] == pytest.approx(first["pm_phi1_deg"])
    assert second["pm_deg"] == pytest.approx(second["pm_phi2_deg"])
    assert first["pm_deg"] == pytest.approx(second["pm_deg"], abs=0.01)
    # loop 5000 with poles at 1 kHz and 20 MHz: crossover 4.85 MHz, margin 90 - atan(4.85 / 20)
    assert first["pm_deg"] == pytest.approx(76.4, abs=0.3)
    assert first["pm_phi2_deg"] > first["pm_phi1_deg"] + 5


def test_peak_not_reached_fails(tmp_path):
    write_records(tmp_path, 20e6, 60e6, (4000, 3000), peak_y1=(0.98, 0.0))
    assert run_post("ota1_loop_post.py", tmp_path)[0] != 0
    write_records(tmp_path, 20e6, 60e6, (4000, -3000))
    assert run_post("ota1_loop_post.py", tmp_path)[0] != 0


def test_missing_record_fails(tmp_path):
    write_records(tmp_path, 20e6, 60e6, (4000, 3000))
    os.remove(tmp_path / "ota1_peak.dat")
    assert run_post("ota1_loop_post.py", tmp_path)[0] != 0
    assert run_post("ota1_loop_post.py", tmp_path / "absent")[0] != 0
