# Tests of the noise bench's post script
import math

import numpy as np
import pytest

from measure.noise import BOLTZMANN
from postscript import run_post

FREQ = np.logspace(1, 9, 81)
OSR = 64


def write_raw(path, vectors):
    names = ["frequency"] + list(vectors)
    columns = [FREQ] + [np.asarray(values, dtype=float) for values in vectors.values()]
    lines = ["Title: synthetic noise", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {FREQ.size}", "Variables:"]
    lines += [f"\t{index}\t{name}\tnone" for index, name in enumerate(names)]
    lines.append("Values:")
    for point in range(FREQ.size):
        lines.append(f" {point}\t" + "\n\t".join(f"{column[point]:.12e}" for column in columns))
    path.write_text("\n".join(lines) + "\n")


def write_records(folder, gain=2.0, device=1e-6, top_device=10e-9, resistor=1e-9, cs=(2e-12, 2e-12), ctop=None):
    """ota1's devices give device V/sqrt(Hz) at its input, gain to the output; the top plates see top_device.

    ctop is the top plates' whole capacitance in the integrating phase, Cs1 itself unless given.
    """
    flat = np.ones(FREQ.size)
    write_raw(folder / "noise_out.raw", {
        "onoise_spectrum": gain * device * math.sqrt(2) * flat,
        "inoise_spectrum": device * math.sqrt(2) * flat,
        "onoise.m.xdut.xinp.msky130_fd_pr__pfet_01v8_lvt": gain * device * flat,
        "onoise.m.xdut.xinn.msky130_fd_pr__pfet_01v8_lvt": gain * device * flat,
        "onoise.m.xnet.xt2p.msky130_fd_pr__nfet_01v8_lvt": 100 * gain * device * flat,
    })
    write_raw(folder / "noise_top.raw", {
        "onoise.m.xdut.xinp.msky130_fd_pr__pfet_01v8_lvt": top_device * flat,
        "onoise_r.xdut.xrza.rbody": resistor * flat,
    })
    (folder / "noise_cs.dat").write_text(f" frequency cs_p cs_n\n 1.0e+03 {cs[0]:.6e} {cs[1]:.6e}\n")
    ctop = cs if ctop is None else ctop
    (folder / "noise_ctop.dat").write_text(f" frequency ctop_p ctop_n\n 1.0e+03 {ctop[0]:.6e} {ctop[1]:.6e}\n")


@pytest.fixture(autouse=True)
def hot(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "85")


def run(folder):
    return run_post("noise_post.py", folder)


def test_known_answer(tmp_path):
    print("two input devices of 1 uV/sqrt(Hz) at a gain of 2: sqrt(2) x 141.35 uV in band")
    write_records(tmp_path)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["inband_uvrms"] == pytest.approx(math.sqrt(2) * 141.35, rel=1e-3)

    # devices outside ota1 are left out; the top plates' noise folds by the OSR
    wideband = 10e-9 * math.sqrt(FREQ[-1] - FREQ[0]) / math.sqrt(OSR)
    assert figures["wideband_uvrms"] == pytest.approx(wideband * 1e6, rel=0.02)
    ktc = math.sqrt(2 * 2 * BOLTZMANN * (85 + 273.15) / 2e-12 / OSR)
    assert figures["ktc_uvrms"] == pytest.approx(ktc * 1e6, rel=0.02)
    total = math.sqrt(ktc**2 + (math.sqrt(2) * 141.35e-6) ** 2 + wideband**2)
    assert figures["vin_uvrms"] == pytest.approx(total * 1e6, rel=0.01)
    assert figures["cs1_pf"] == pytest.approx(2.0)


def test_top_plate_parasitics_raise_every_term(tmp_path):
    print("top plates of 2.2 pF on a Cs1 of 2 pF: ota1's noise times 1.1, kT/C times sqrt(1.1)")
    write_records(tmp_path)
    bare = run(tmp_path)[1]
    write_records(tmp_path, ctop=(2.1e-12, 2.3e-12))
    code, loaded = run(tmp_path)
    assert code == 0
    assert loaded["top_gain"] == pytest.approx(1.1)
    assert loaded["ctop_pf"] == pytest.approx(2.2)
    assert loaded["inband_uvrms"] == pytest.approx(1.1 * bare["inband_uvrms"], rel=1e-3)
    assert loaded["wideband_uvrms"] == pytest.approx(1.1 * bare["wideband_uvrms"], rel=1e-3)
    assert loaded["ktc_uvrms"] == pytest.approx(math.sqrt(1.1) * bare["ktc_uvrms"], rel=1e-3)


def test_top_plates_below_cs1_or_far_above_fail(tmp_path):
    for ctop in ((1.9e-12, 1.9e-12), (3.2e-12, 3.2e-12)):
        print(f"top plates of {ctop[0] * 1e12:.1f} pF on a Cs1 of 2 pF")
        write_records(tmp_path, ctop=ctop)
        assert run(tmp_path)[0] != 0


def test_gain_divides_once(tmp_path):
    print("a gain of 4 gives the same input noise as a gain of 2, dividing by the gain, not its square")
    write_records(tmp_path, gain=4.0)
    assert run(tmp_path)[1]["inband_uvrms"] == pytest.approx(math.sqrt(2) * 141.35, rel=1e-3)


def test_capacitor_mean_in_both_orders(tmp_path):
    print("Cs1 is the mean of the two sides, whichever is larger")
    write_records(tmp_path, cs=(1.9e-12, 2.1e-12))
    first = run(tmp_path)[1]
    write_records(tmp_path, cs=(2.1e-12, 1.9e-12))
    second = run(tmp_path)[1]
    assert first["cs1_pf"] == pytest.approx(2.0)
    assert second["ktc_uvrms"] == pytest.approx(first["ktc_uvrms"])


def test_cold_capacitor_noise_is_lower(tmp_path, monkeypatch):
    print("kT/C follows the corner's temperature")
    write_records(tmp_path)
    hot = run(tmp_path)[1]["ktc_uvrms"]
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    cold = run(tmp_path)[1]["ktc_uvrms"]
    assert cold == pytest.approx(hot * math.sqrt((273.15 - 40) / (273.15 + 85)), rel=1e-3)


def test_silent_resistors_fail(tmp_path):
    print("poly resistors without noise fail the run")
    write_records(tmp_path, resistor=0.0)
    assert run(tmp_path)[0] != 0


def test_missing_or_garbled_records_fail(tmp_path, monkeypatch):
    print("a missing or garbled record, or no temperature, fails")
    write_records(tmp_path)
    (tmp_path / "noise_cs.dat").unlink()
    assert run(tmp_path)[0] != 0
    write_records(tmp_path)
    (tmp_path / "noise_ctop.dat").unlink()
    assert run(tmp_path)[0] != 0
    write_records(tmp_path)
    text = (tmp_path / "noise_out.raw").read_text().replace("Values:", "Values:\n garbled")
    (tmp_path / "noise_out.raw").write_text(text)
    assert run(tmp_path)[0] != 0
    assert run(tmp_path / "absent")[0] != 0
    write_records(tmp_path)
    monkeypatch.delenv("SIGNOFF_TEMP")
    assert run(tmp_path)[0] != 0
