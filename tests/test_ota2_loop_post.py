import os

import numpy as np
import pytest

from postscript import run_post
from records import garble, write_wrdata

FREQ = np.logspace(4, np.log10(3e9), 111)
GAIN_FREQ = np.logspace(-2, 0, 11)
# amplifier output against network input impedance at the break
RATIO = 1e-3


def two_pole(dc_gain, second_pole_hz, freq=FREQ):
    s = 2j * np.pi * freq
    return dc_gain / ((1 + s / (2 * np.pi * 1e5)) * (1 + s / (2 * np.pi * second_pole_hz)))


def margin_deg(dc_gain, second_pole_hz):
    """Phase margin of two_pole, from its crossover on a fine grid."""
    freq = np.logspace(4, 10, 200001)
    loop = two_pole(dc_gain, second_pole_hz, freq)
    cross = np.nonzero(np.abs(loop) < 1)[0][0]
    return 180 + np.degrees(np.angle(loop[cross]))


def write_injections(folder, mode, phase, loop):
    # Middlebrook's two ratios for a return ratio T and impedance ratio r: T(1 + r) + r and T(1 + 1/r) + 1/r
    voltage = loop * (1 + RATIO) + RATIO
    current = loop * (1 + 1 / RATIO) + 1 / RATIO
    ones = np.ones(FREQ.size, dtype=complex)
    write_wrdata(os.path.join(folder, f"{mode}volt{phase}"), "frequency", FREQ, {"vota": -voltage, "vnet": ones})
    write_wrdata(os.path.join(folder, f"{mode}curr{phase}"), "frequency", FREQ, {"iota": current, "inet": ones})


def write_records(folder, dm_poles=(20e6, 60e6), cm_poles=(100e6, 100e6), gains=(1000, 1000),
                  tails=((0.8, 0.15), (0.8, 0.15)), ib=10e-6):
    for phase in (1, 2):
        write_injections(folder, "dm", phase, two_pole(300, dm_poles[phase - 1]))
        write_injections(folder, "cm", phase, two_pole(300, cm_poles[phase - 1]))
        vin = np.full(GAIN_FREQ.size, -1.0 + 0j)
        write_wrdata(os.path.join(folder, f"gain{phase}"), "frequency", GAIN_FREQ,
                     {"vout": gains[phase - 1] * vin, "vin": vin})
        vds, vdsat = tails[phase - 1]
        write_wrdata(os.path.join(folder, f"tail{phase}"), "v(vdda)", [1.8],
                     {"vds": [vds], "vdsat": [vdsat], "ib": [ib]})


def test_known_margins(tmp_path):
    print("two-pole loops of 300 with second poles at 20 and 60 MHz")
    write_records(tmp_path)
    code, figures = run_post("ota2_loop_post.py", tmp_path)
    assert code == 0
    assert figures["pm_phi1_deg"] == pytest.approx(margin_deg(300, 20e6), abs=0.2)
    assert figures["pm_phi2_deg"] == pytest.approx(margin_deg(300, 60e6), abs=0.2)
    assert figures["pm_deg"] == pytest.approx(figures["pm_phi1_deg"])
    assert figures["cm_pm_deg"] == pytest.approx(margin_deg(300, 100e6), abs=0.2)


def test_lower_margin_of_either_phase(tmp_path):
    print("the phase with the lower second pole sets pm_deg, in both orders")
    write_records(tmp_path, dm_poles=(20e6, 60e6), cm_poles=(30e6, 100e6))
    first = run_post("ota2_loop_post.py", tmp_path)[1]
    write_records(tmp_path, dm_poles=(60e6, 20e6), cm_poles=(100e6, 30e6))
    second = run_post("ota2_loop_post.py", tmp_path)[1]
    assert first["pm_deg"] == pytest.approx(margin_deg(300, 20e6), abs=0.2)
    assert second["pm_deg"] == pytest.approx(first["pm_deg"], abs=0.01)
    assert second["pm_deg"] == pytest.approx(second["pm_phi2_deg"])
    assert first["cm_pm_deg"] == pytest.approx(margin_deg(300, 30e6), abs=0.2)
    assert second["cm_pm_deg"] == pytest.approx(first["cm_pm_deg"], abs=0.01)
    assert margin_deg(300, 100e6) > first["cm_pm_deg"] + 10


def test_lower_gain_of_either_phase(tmp_path):
    print("gains of 1000 and 500 (60 and 53.98 dB), in both orders")
    for gains in ((1000, 500), (500, 1000)):
        write_records(tmp_path, gains=gains)
        code, figures = run_post("ota2_loop_post.py", tmp_path)
        assert code == 0
        assert figures["gain_db"] == pytest.approx(53.98, abs=0.01)


def test_tail_margin(tmp_path):
    print("tail margins of 300 and 100 mV, in both orders, and a tail out of saturation")
    for tails in (((0.5, 0.2), (0.4, 0.3)), ((0.4, 0.3), (0.5, 0.2))):
        write_records(tmp_path, tails=tails)
        code, figures = run_post("ota2_loop_post.py", tmp_path)
        assert code == 0
        assert figures["tail_margin_mv"] == pytest.approx(100.0, abs=0.01)
    write_records(tmp_path, tails=((0.5, 0.2), (0.2, 0.25)))
    assert run_post("ota2_loop_post.py", tmp_path)[1]["tail_margin_mv"] == pytest.approx(-50.0, abs=0.01)


def test_missing_record_fails(tmp_path):
    print("each record missing in turn, and no folder")
    write_records(tmp_path)
    assert run_post("ota2_loop_post.py", tmp_path / "absent")[0] != 0
    for name in ("tail2", "gain1", "dmcurr2", "cmvolt1"):
        os.rename(tmp_path / name, tmp_path / "kept")
        assert run_post("ota2_loop_post.py", tmp_path)[0] != 0
        os.rename(tmp_path / "kept", tmp_path / name)
    assert run_post("ota2_loop_post.py", tmp_path)[0] == 0


def test_garbled_record_fails(tmp_path):
    print("a garbled number, a short run and unequal frequencies")
    write_records(tmp_path)
    garble(tmp_path / "dmvolt1", 20)
    assert run_post("ota2_loop_post.py", tmp_path)[0] != 0
    write_records(tmp_path)
    garble(tmp_path / "tail1", 1)
    assert run_post("ota2_loop_post.py", tmp_path)[0] != 0
    write_records(tmp_path)
    lines = (tmp_path / "cmcurr2").read_text().splitlines()
    (tmp_path / "cmcurr2").write_text("\n".join(lines[:60]) + "\n")
    assert run_post("ota2_loop_post.py", tmp_path)[0] != 0
