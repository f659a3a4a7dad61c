import os

import numpy as np
import pytest

from postscript import run_post
from records import write_wrdata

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


MARGINS = {"tail": 300.0, "pair_a": 120.0, "pair_b": 90.0, "sink_a": 200.0, "sink_b": 210.0,
           "cmsink_a": 80.0, "cmsink_b": 150.0}


def write_records(folder, phase1_pole, phase2_pole, peak_gains, peak_y1=(0.98, -0.98), cm_poles=(30e6, 30e6),
                  gains=(3000, 2000), margins=None):
    vectors = {}
    for name, pole in (("dm1", phase1_pole), ("dm2", phase2_pole), ("cm1", cm_poles[0]), ("cm2", cm_poles[1])):
        amp, net, current = injections(two_pole(1e4, pole), 0.5)
        vectors[f"{name}_amp"], vectors[f"{name}_net"], vectors[f"{name}_i"] = amp, net, current
    vectors["gain1"] = two_pole(gains[0], 100e6)
    vectors["gain2"] = two_pole(gains[1], 100e6)
    write_wrdata(os.path.join(folder, "ota1_loop.dat"), "frequency", FREQ, vectors)

    margins = MARGINS if margins is None else margins
    write_wrdata(os.path.join(folder, "ota1_margins.dat"), "frequency", [1.8],
                 {name: [value] for name, value in margins.items()})

    peak = {"peak_target": [0.98]}
    for (name, y1), gain in zip(zip(("2p", "1n"), peak_y1), peak_gains):
        peak[f"y1_{name}"] = [y1]
        peak[f"re_{name}"] = [gain]
        peak[f"im_{name}"] = [-1.0]
    write_wrdata(os.path.join(folder, "ota1_peak.dat"), "frequency", [10.0], peak)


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


def test_common_mode_margin_of_either_phase(tmp_path):
    print("the common-mode loop with the lower second pole sets cm_pm_deg, whichever phase it is")
    write_records(tmp_path, 60e6, 60e6, (4000, 3000), cm_poles=(20e6, 60e6))
    first = run_post("ota1_loop_post.py", tmp_path)[1]
    write_records(tmp_path, 60e6, 60e6, (4000, 3000), cm_poles=(60e6, 20e6))
    second = run_post("ota1_loop_post.py", tmp_path)[1]
    assert first["cm_pm_deg"] == pytest.approx(76.4, abs=0.3)
    assert second["cm_pm_deg"] == pytest.approx(76.4, abs=0.3)


def test_lower_gain_of_either_phase(tmp_path):
    print("the smaller of the two loads' gains is gain_db")
    write_records(tmp_path, 20e6, 60e6, (4000, 3000), gains=(3000, 2000))
    first = run_post("ota1_loop_post.py", tmp_path)[1]
    write_records(tmp_path, 20e6, 60e6, (4000, 3000), gains=(2000, 3000))
    second = run_post("ota1_loop_post.py", tmp_path)[1]
    assert first["gain_db"] == pytest.approx(66.02, abs=0.01)
    assert second["gain_db"] == pytest.approx(66.02, abs=0.01)


def test_worst_margins(tmp_path):
    print("each margin is the worse of the two sides, in either order")
    write_records(tmp_path, 20e6, 60e6, (4000, 3000))
    figures = run_post("ota1_loop_post.py", tmp_path)[1]
    assert figures["tail_margin_mv"] == pytest.approx(300.0)
    assert figures["pair_margin_mv"] == pytest.approx(90.0)
    assert figures["fold_sink_margin_mv"] == pytest.approx(200.0)
    assert figures["cm_sink_margin_mv"] == pytest.approx(80.0)
    assert figures["sink_margin_mv"] == pytest.approx(80.0)
    swapped = dict(MARGINS, pair_a=90.0, pair_b=120.0, cmsink_a=150.0, cmsink_b=80.0, sink_a=210.0, sink_b=200.0)
    write_records(tmp_path, 20e6, 60e6, (4000, 3000), margins=swapped)
    figures = run_post("ota1_loop_post.py", tmp_path)[1]
    assert figures["pair_margin_mv"] == pytest.approx(90.0)
    assert figures["sink_margin_mv"] == pytest.approx(80.0)
    assert figures["fold_sink_margin_mv"] == pytest.approx(200.0)


def test_missing_or_garbled_margins_fail(tmp_path):
    print("a margins record without a side, or with text in it, fails")
    partial = {name: value for name, value in MARGINS.items() if name != "pair_b"}
    write_records(tmp_path, 20e6, 60e6, (4000, 3000), margins=partial)
    assert run_post("ota1_loop_post.py", tmp_path)[0] != 0
    write_records(tmp_path, 20e6, 60e6, (4000, 3000))
    with open(tmp_path / "ota1_margins.dat", "a") as handle:
        handle.write("1.8 nan x\n")
    assert run_post("ota1_loop_post.py", tmp_path)[0] != 0
    write_records(tmp_path, 20e6, 60e6, (4000, 3000))
    os.remove(tmp_path / "ota1_margins.dat")
    assert run_post("ota1_loop_post.py", tmp_path)[0] != 0
