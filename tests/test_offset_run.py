# Tests of the offset run's comparison
import os
import subprocess
import sys

import numpy as np
import pytest

from model.loop import IdealLoop, flash
from postscript import ROOT, figures_of
from records import garble

sys.path.insert(0, os.path.join(ROOT, "scripts"))
from offset_run import DC_AVERAGE, DC_SETTLE, corrected_input, ideal_shift  # noqa: E402

PERIOD = 390.625e-9
VDD = 1.8
RESET = 4
CYCLES = RESET + DC_SETTLE + DC_AVERAGE + 2
ONE_COUNT = 2 / (7 * DC_AVERAGE)


def write_run(out, vin, marker=False, printed_error=None, cycles=CYCLES):
    """An ideal-loop mod_dc run folder at vin: record, mod_post's log against 0.05 V, ngspice's log and the deck.

    Bits change 45 ns into each cycle and y1 200 ns into it, after that cycle's charge.
    """
    folder = out / "spec" / "mod_dc" / "tt_vin_dc_0.05"
    folder.mkdir(parents=True)
    loop = IdealLoop()
    time = np.arange(cycles * 40) * PERIOD / 40
    bits = np.zeros((7, time.size))
    y1 = np.zeros(time.size)
    levels = []
    for cycle in range(RESET, cycles):
        start = cycle * PERIOD
        t_bits = flash(loop.y2)
        _, level, _, _ = loop.step(vin)
        levels.append(level)
        bits[:, time >= start + 45e-9] = np.array(t_bits)[:, None] * VDD
        y1[time >= start + 200e-9] = loop.y1
    names = [f"v(t{i})" for i in range(6, -1, -1)] + ["v(xdut.y1p)", "v(xdut.y1n)"]
    columns = [bits[i] for i in range(6, -1, -1)] + [0.9 + y1 / 2, 0.9 - y1 / 2]
    with open(folder / "modulator.txt", "w") as handle:
        handle.write(" time " + " ".join(names) + "\n")
        for row in zip(time, *columns):
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")

    error = 100 * abs(np.mean(levels[DC_SETTLE:DC_SETTLE + DC_AVERAGE]) - 0.05)
    error = error if printed_error is None else printed_error
    (folder / "post.log").write_text(f"code_error_pct = {error:.6g}\ncycles = {DC_AVERAGE}\n")
    (folder / "run.log").write_text("Total analysis time (seconds) = 640.5\n")
    deck = "mod_dc\nxota vdda vssa sp sn y1p y1n\n"
    if marker:
        deck = "mod_dc\nvoffset_test inp_pin sp dc 2m\nxota vdda vssa inp_pin sn y1p y1n\n"
    (folder / "run.sp").write_text(deck)
    return folder


def write_noise(out, gain=1.0):
    """A noise run folder at tt whose post script printed the gain Ctop/Cs1."""
    folder = out / "spec" / "noise" / "tt"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text(f"vin_uvrms = 22.8\ntop_gain = {gain:.6g}\n")
    return out


def compare(original, patched, noise=None):
    if noise is None:
        noise = write_noise(original.parent / f"noise_{original.name}")
    result = subprocess.run([sys.executable, os.path.join(ROOT, "scripts", "offset_run.py"), str(original),
                             str(patched), str(noise), "--vin", "0.05", "--step", "2e-3"],
                            capture_output=True, text=True)
    print(result.stdout)
    return result.returncode, figures_of(result.stdout), result.stdout


def test_ideal_shift_is_one_count():
    print(f"0.05 V to 0.052 V moves the ideal loop's {DC_AVERAGE}-cycle sum by one count")
    assert ideal_shift(0.05, 2e-3) == pytest.approx(ONE_COUNT, abs=1e-12)
    assert ideal_shift(0.05, 0.0) == 0.0


def test_corrected_input_is_exact_in_the_ideal_loop():
    for vin in (0.05, -0.6, 0.85, 0.0123):
        print(f"mean code plus y1's change at {vin} V")
        _, levels, y1 = IdealLoop().run(np.full(DC_SETTLE + DC_AVERAGE, vin))
        assert corrected_input(levels, y1) == pytest.approx(vin, abs=1e-12)


def test_ideal_records_pass(tmp_path):
    print("the patched copy behaves as the ideal loop at 0.052 V")
    write_run(tmp_path / "original", 0.05)
    write_run(tmp_path / "patched", 0.052, marker=True)
    code, figures, text = compare(tmp_path / "original", tmp_path / "patched")
    assert code == 0
    assert "offset run: PASS" in text
    assert figures["shift_mv"] == pytest.approx(1e3 * ONE_COUNT, abs=1e-4)
    assert figures["ideal_shift_mv"] == pytest.approx(1e3 * ONE_COUNT, abs=1e-4)
    assert figures["difference_mv"] == pytest.approx(0, abs=1e-4)
    assert figures["corrected_shift_mv"] == pytest.approx(2.0, abs=1e-4)
    assert figures["gain"] == pytest.approx(1.0, abs=1e-4)


def test_gain_of_the_noise_bench_is_judged(tmp_path):
    print("an input moved by 2 mV against a noise bench that refers by 1.1 fails")
    write_run(tmp_path / "original", 0.05)
    write_run(tmp_path / "patched", 0.052, marker=True)
    noise = write_noise(tmp_path / "noise", gain=1.1)
    code, figures, text = compare(tmp_path / "original", tmp_path / "patched", noise)
    assert code == 1
    assert "offset run: FAIL" in text
    assert figures["difference_mv"] == pytest.approx(-0.2, abs=1e-4)

    print("an input moved by 2.2 mV against the same gain passes, whatever the mean code did")
    write_run(tmp_path / "gain" / "original", 0.05)
    write_run(tmp_path / "gain" / "patched", 0.0522, marker=True)
    code, figures, text = compare(tmp_path / "gain" / "original", tmp_path / "gain" / "patched", noise)
    assert code == 0
    assert figures["expected_shift_mv"] == pytest.approx(2.2, abs=1e-6)
    assert figures["gain"] == pytest.approx(1.1, abs=1e-4)


def test_missing_noise_run_fails(tmp_path):
    print("no noise run, or one that printed no gain")
    write_run(tmp_path / "original", 0.05)
    write_run(tmp_path / "patched", 0.052, marker=True)
    code, figures, text = compare(tmp_path / "original", tmp_path / "patched", tmp_path / "absent")
    assert code == 1
    assert "shift_mv" not in figures
    noise = write_noise(tmp_path / "noise")
    (noise / "spec" / "noise" / "tt" / "post.log").write_text("vin_uvrms = 22.8\n")
    assert compare(tmp_path / "original", tmp_path / "patched", noise)[0] == 1


def test_no_shift_or_wrong_sign_fails(tmp_path):
    for vin, shift in ((0.05, 0.0), (0.048, -1e3 * ONE_COUNT), (0.051, 0.0)):
        print(f"the patched copy reads as {vin} V")
        out = tmp_path / str(vin)
        write_run(out / "original", 0.05)
        write_run(out / "patched", vin, marker=True)
        code, figures, text = compare(out / "original", out / "patched")
        assert code == 1
        assert "offset run: FAIL" in text
        assert figures["shift_mv"] == pytest.approx(shift, abs=1e-4)


def test_patch_must_reach_the_copy_alone(tmp_path):
    print("the patched deck lacks the source")
    write_run(tmp_path / "original", 0.05)
    write_run(tmp_path / "patched", 0.052)
    code, _, text = compare(tmp_path / "original", tmp_path / "patched")
    assert code == 1
    assert "offset run: FAIL" in text
    print("both decks hold it")
    write_run(tmp_path / "both" / "original", 0.05, marker=True)
    write_run(tmp_path / "both" / "patched", 0.052, marker=True)
    assert compare(tmp_path / "both" / "original", tmp_path / "both" / "patched")[0] == 1


def test_missing_or_garbled_record_fails(tmp_path):
    print("no patched run")
    write_run(tmp_path / "original", 0.05)
    code, figures, text = compare(tmp_path / "original", tmp_path / "patched")
    assert code == 1
    assert "FAIL" in text
    assert "shift_mv" not in figures

    print("a record 20 cycles short")
    write_run(tmp_path / "short", 0.052, marker=True, cycles=CYCLES - 20)
    code, figures, text = compare(tmp_path / "original", tmp_path / "short")
    assert code == 1
    assert "offset run: FAIL" in text
    assert "shift_mv" not in figures

    print("a garbled record")
    folder = write_run(tmp_path / "patched", 0.052, marker=True)
    garble(folder / "modulator.txt", line=200)
    code, figures, _ = compare(tmp_path / "original", tmp_path / "patched")
    assert code == 1
    assert "shift_mv" not in figures


def test_post_figure_must_match(tmp_path):
    print("mod_post printed another code error than the record gives")
    write_run(tmp_path / "original", 0.05, printed_error=0.3)
    write_run(tmp_path / "patched", 0.052, marker=True)
    code, figures, _ = compare(tmp_path / "original", tmp_path / "patched")
    assert code == 1
    assert "shift_mv" not in figures

    print("mod_post printed nothing")
    write_run(tmp_path / "again" / "original", 0.05)
    folder = write_run(tmp_path / "again" / "patched", 0.052, marker=True)
    (folder / "post.log").write_text("Traceback (most recent call last):\n")
    assert compare(tmp_path / "again" / "original", tmp_path / "again" / "patched")[0] == 1
