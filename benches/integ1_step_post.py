# Settling of integ1 after the full-scale and small steps
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.settling import settling_time  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402

BAND = 5e-4

# step sizes that the deck sets up, 1 V and 50 mV on y1; outside them the charge transfer failed
LARGE_STEP_V = (0.95, 1.05)
SMALL_STEP_MV = (45.0, 55.0)


def settle(path):
    """Settling time, step and output common mode of one run, timed from the last rise of p2."""
    print(f"reading {path}")
    time, vectors = read_wrdata(path)
    y1 = vectors["v(y1p)"] - vectors["v(y1n)"]
    phase = vectors["v(p2)"]
    half = 0.5 * phase.max()
    rises = np.nonzero((phase[:-1] < half) & (phase[1:] >= half))[0]
    if rises.size == 0:
        raise ValueError(f"{path}: p2 never rises")
    k = rises[-1]
    start = time[k] + (half - phase[k]) / (phase[k + 1] - phase[k]) * (time[k + 1] - time[k])
    step = y1[-1] - np.interp(start, time, y1)
    common = np.interp(start, time, 0.5 * (vectors["v(y1p)"] + vectors["v(y1n)"]))
    return settling_time(time, y1, start, BAND), step, common


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    vdd = os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        raise RuntimeError("SIGNOFF_VDD is not set, the common-mode error needs vcm")
    large, large_step, common = settle(os.path.join(folder, "step_large.dat"))
    small, small_step, _ = settle(os.path.join(folder, "step_small.dat"))
    print(f"settle_ns = {large * 1e9:.2f}")
    print(f"settle_small_ns = {small * 1e9:.2f}")
    print(f"step_v = {large_step:.4f}")
    print(f"small_step_mv = {small_step * 1e3:.2f}")
    print(f"outcm_err_mv = {(common - 0.5 * float(vdd)) * 1e3:.2f}")

    # check the steps that were timed
    if not LARGE_STEP_V[0] <= large_step <= LARGE_STEP_V[1]:
        sys.exit(f"integ1_step: the full-scale step is {large_step:.4f} V, outside {LARGE_STEP_V} V")
    if not SMALL_STEP_MV[0] <= small_step * 1e3 <= SMALL_STEP_MV[1]:
        sys.exit(f"integ1_step: the small step is {small_step * 1e3:.2f} mV, outside {SMALL_STEP_MV} mV")


if __name__ == "__main__":
    main()
