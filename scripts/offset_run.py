#!/usr/bin/env python3
# Input shift of the offset run against the noise bench's gain
import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from measure.meancode import FULL_SCALE, mean_code_error  # noqa: E402
from measure.spicedata import analysis_seconds, log_figure, read_wrdata  # noqa: E402
from mod_post import DC_AVERAGE, DC_SETTLE, bitstream, run_cycles  # noqa: E402
from model.loop import A1, IdealLoop  # noqa: E402

# The y1-corrected input is exact to well under 1 uV, so 50 uV tells a gain of 1.1 from one.
TOLERANCE_MV = 0.05


def mean_code(levels, vin):
    """Mean DAC level in V over mod_dc's averaged cycles."""
    return vin + mean_code_error(levels, vin, DC_SETTLE, DC_AVERAGE) / 100 * FULL_SCALE


def ideal_shift(vin, step):
    """Shift of the ideal loop's mean code in V when the input moves from vin to vin + step."""
    cycles = DC_SETTLE + DC_AVERAGE
    means = []
    for value in (vin, vin + step):
        _, levels, _ = IdealLoop().run(np.full(cycles, value))
        means.append(mean_code(levels, value))
    return means[1] - means[0]


def corrected_input(levels, y1, a1=A1):
    """Input in V from the mean code and y1's change over the averaged cycles.

    In the loop y1 moves by a1 (x - v) each cycle, so the mean code misses x by y1's change over
    a1 times the cycles averaged, whatever the bitstream.
    """
    if DC_SETTLE < 1:
        raise ValueError("the averaged cycles need y1 of the cycle before them")
    last = DC_SETTLE + DC_AVERAGE - 1
    window = np.asarray(levels[DC_SETTLE:last + 1], dtype=float)
    return window.mean() + (y1[last] - y1[DC_SETTLE - 1]) / (a1 * DC_AVERAGE)


def run_folder(out):
    """The one mod_dc run folder under a signoff sim output folder."""
    folders = sorted(path.parent for path in Path(out).glob("spec/mod_dc/*/modulator.txt"))
    if len(folders) != 1:
        raise ValueError(f"{out}: {len(folders)} mod_dc records, one needed")
    return folders[0]


def read_run(out, vin, vdd):
    """Mean code, y1-corrected input and CPU seconds of one mod_dc run."""
    folder = run_folder(out)
    path = folder / "modulator.txt"
    print(f"reading {path}")
    time, vectors = read_wrdata(path)
    count = run_cycles(time, DC_SETTLE + DC_AVERAGE)
    levels, y1 = bitstream(time, vectors, vdd, count)
    mean = mean_code(levels, vin)

    # the same figure as mod_post's, which must have finished
    printed = log_figure(folder / "post.log", "code_error_pct")
    error = abs(100 * (mean - vin) / FULL_SCALE)
    if abs(printed - error) > 1e-4:
        raise ValueError(f"{folder}: mod_post printed a code error of {printed} %, the record gives {error:.6g} %")
    return {"mean": mean, "corrected": corrected_input(levels, y1), "cpu_s": analysis_seconds(folder / "run.log"),
            "deck": (folder / "run.sp").read_text()}


def noise_gain(out):
    """Gain from ota1's input to the modulator's input (Ctop/Cs1) that the noise bench printed at tt."""
    path = Path(out) / "spec" / "noise" / "tt" / "post.log"
    return log_figure(path, "top_gain")


def compare(original, patched, vin, step, gain, tolerance):
    """Figures of the two runs in mV, and whether the input moved by the source times the noise bench's gain."""
    shift = patched["mean"] - original["mean"]
    corrected = patched["corrected"] - original["corrected"]
    expected = step * gain
    difference = corrected - expected
    return {
        "shift_mv": 1e3 * shift,
        "ideal_shift_mv": 1e3 * ideal_shift(vin, step),
        "corrected_shift_mv": 1e3 * corrected,
        "expected_shift_mv": 1e3 * expected,
        "difference_mv": 1e3 * difference,
        "gain": corrected / step,
        "passed": bool(abs(difference) <= tolerance),
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("original", help="signoff sim output folder of mod_dc in the project")
    parser.add_argument("patched", help="signoff sim output folder of mod_dc in the patched copy")
    parser.add_argument("noise", help="signoff sim output folder of noise at tt in the project")
    parser.add_argument("--vin", type=float, default=0.05, help="mod_dc's input in V")
    parser.add_argument("--step", type=float, default=2e-3, help="the patch's source in V")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply of the runs' corner in V")
    parser.add_argument("--marker", default="voffset_test", help="a word that only the patched deck holds")
    args = parser.parse_args()

    try:
        original = read_run(args.original, args.vin, args.vdd)
        patched = read_run(args.patched, args.vin, args.vdd)
        gain = noise_gain(args.noise)
    # mod_post's helpers exit on a short record
    except (OSError, ValueError, SystemExit) as error:
        print(f"offset run: {error}")
        print("offset run: FAIL (no comparison)")
        sys.exit(1)

    # the patch must have reached the patched deck and only that one
    present = [args.marker in run["deck"] for run in (original, patched)]
    if present != [False, True]:
        print(f"offset run: {args.marker} in the original deck {present[0]}, in the patched deck {present[1]}")
        print("offset run: FAIL (the patch did not reach the patched run alone)")
        sys.exit(1)

    figures = compare(original, patched, args.vin, args.step, gain, TOLERANCE_MV * 1e-3)
    print(f"mean code {1e3 * original['mean']:+.4f} mV in the project, {1e3 * patched['mean']:+.4f} mV in the copy "
          f"at {1e3 * args.vin:.1f} mV in")
    print(f"CPU {original['cpu_s']:.0f} s and {patched['cpu_s']:.0f} s")
    for name in ("shift_mv", "ideal_shift_mv", "corrected_shift_mv", "expected_shift_mv", "difference_mv", "gain"):
        print(f"{name} = {figures[name]:.5f}")
    print(f"noise_gain = {gain:.5f}")

    # A 128-cycle mean moves in whole steps, so the verdict takes the input corrected by y1.
    print(f"a {DC_AVERAGE}-cycle mean moves in steps of {2e3 / (7 * DC_AVERAGE):.3f} mV; the mean code moved by "
          f"{figures['shift_mv']:.3f} mV, the ideal loop's by {figures['ideal_shift_mv']:.3f} mV")
    verdict = "PASS" if figures["passed"] else "FAIL"
    print(f"offset run: {verdict} (input moved {figures['corrected_shift_mv']:.4f} mV against "
          f"{figures['expected_shift_mv']:.4f} mV, the source times the noise bench's gain of {gain:.4f}, "
          f"within {TOLERANCE_MV} mV needed)")
    sys.exit(0 if figures["passed"] else 1)


if __name__ == "__main__":
    main()
