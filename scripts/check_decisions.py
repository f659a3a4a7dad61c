#!/usr/bin/env python3
# Decision and charge check of a whole-modulator record
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from measure.decisions import decisions, overlap, phase1_drift, wrong_decisions  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402

PERIOD = 390.625e-9
RESET_CYCLES = 4
READ_DELAY = 30e-9
PHASE1_START = -2e-9
PHASE1_END = 195e-9
BITS = [f"v(t{index})" for index in range(7)]
NEEDED = BITS + ["v(xdut.lclk)", "v(xdut.xflash.byp)", "v(xdut.xflash.byn)", "v(xdut.y1p)", "v(xdut.y1n)",
                 "v(xdut.xinteg1.sp)", "v(xdut.xinteg1.sn)"]


def check(path, vdd, guard):
    """Figures of one record: decisions, wrong ones beyond guard, worst phase-1 drift."""
    time, vectors = read_wrdata(path)
    missing = [name for name in NEEDED if name not in vectors]
    if missing:
        raise ValueError(f"{path}: missing " + ", ".join(missing))

    # decisions after reset, against the sampling plates
    plates = vectors["v(xdut.xflash.byp)"] - vectors["v(xdut.xflash.byn)"]
    keep = time >= RESET_CYCLES * PERIOD
    margins, decided = decisions(time[keep], vectors["v(xdut.lclk)"][keep], plates[keep],
                                 [vectors[name][keep] for name in BITS], vdd, READ_DELAY)
    wrong = wrong_decisions(margins, decided, guard)

    # phase 1 of every cycle after reset that the record holds whole
    cycles = np.arange(RESET_CYCLES + 1, int((time[-1] - PHASE1_END) // PERIOD) + 1)
    drift = phase1_drift(time, vectors["v(xdut.y1p)"], vectors["v(xdut.y1n)"], vectors["v(xdut.xinteg1.sp)"],
                         vectors["v(xdut.xinteg1.sn)"], cycles * PERIOD + PHASE1_START, cycles * PERIOD + PHASE1_END)
    for cycle, comparator in wrong:
        print(f"  cycle {cycle}, comparator {comparator}: {1e3 * margins[cycle, comparator]:+.2f} mV decided "
              f"{int(decided[cycle, comparator])}")
    return {
        "decisions": margins.size,
        "wrong": len(wrong),
        "wrong_margin_mv": 1e3 * max((abs(margins[tuple(index)]) for index in wrong), default=0.0),
        "overlap_mv": 1e3 * float(overlap(margins, decided).max()),
        "drift_mv": 1e3 * float(np.abs(drift).max()),
        "codes": decided.sum(axis=1),
    }


def main():
    parser = argparse.ArgumentParser(description="decisions against the flash input, and integ1's charge in phase 1")
    parser.add_argument("records", nargs="+", help="wrdata files of the same stimulus")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--guard", type=float, default=16e-3, help="margin in V beyond which a decision must agree")
    args = parser.parse_args()

    reference = None
    for path in args.records:
        print(f"checking {path}")
        figures = check(path, args.vdd, args.guard)
        codes = figures.pop("codes")
        if reference is None:
            reference = codes
        else:
            common = min(codes.size, reference.size)
            changed = np.nonzero(codes[:common] != reference[:common])[0]
            first = int(changed[0]) if changed.size else "none"
            print(f"  codes that differ from the first record: {changed.size} of {common}, the first at {first}")
        for name, value in figures.items():
            print(f"  {name} = {value:.4g}")
        if figures["wrong"]:
            print(f"  {figures['wrong']} decisions disagree with their input by more than {1e3 * args.guard:g} mV")


if __name__ == "__main__":
    main()
