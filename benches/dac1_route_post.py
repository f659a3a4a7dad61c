# dac1_route figures from its transient, one cycle a pattern
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.edges import crossings, first_after  # noqa: E402
from measure.route import PATTERNS, check_patterns, logic_bits, route_check  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402


def charge(time, current, start, stop):
    """Integral of current from start to stop, trapezoidal on the simulator's points."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, current)
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"dac1_route: reading {folder}/route.txt")
    time, vectors = read_wrdata(os.path.join(folder, "route.txt"))

    def wave(name):
        for key in (f"v({name})", name):
            if key in vectors:
                return vectors[key]
        raise ValueError(f"route.txt has no {name}")

    def at(name, instant):
        return float(np.interp(instant, time, wave(name)))

    vdd = float(np.median(wave("vdda")))
    p1_falls = crossings(time, wave("p1"), vdd / 2, False)
    p2_rises = crossings(time, wave("p2"), vdd / 2, True)
    p2_falls = crossings(time, wave("p2"), vdd / 2, False)
    cycles = []
    for p1_fall in p1_falls:
        # phase 2 of the same cycle, sampled 2 ns before it ends; a missing edge raises
        p2_rise = first_after(p2_rises, p1_fall)
        p2_fall = first_after(p2_falls, p2_rise)
        late = p2_fall - 2e-9
        plates = [at(f"xdac.xunit{unit}.bp", late) - at(f"xdac.xunit{unit}.bn", late) for unit in range(8)]
        sample = p1_fall - 0.5e-9
        sampled = [at(f"xdac.xunit{unit}.bp", sample) - at(f"xdac.xunit{unit}.bn", sample) for unit in range(8)]
        zero = logic_bits([at("zero", sample)], vdd)[0]
        cycles.append({
            "thermometer": logic_bits([at(f"t{bit}", late) for bit in range(7)], vdd),
            "select": logic_bits([at(f"sel{bit}", late) for bit in range(12)], vdd),
            "zero": zero,
            "sampled": sampled,
            "plates": plates,
            "reference": at("refp", late) - at("refn", late),
            "input": 0.0 if zero else at("inp", sample) - at("inn", sample),
            "charge": charge(time, vectors["i(vtopp)"] - vectors["i(vtopn)"], p1_fall, p2_fall - 1e-9),
        })
        print(f"dac1_route: cycle {len(cycles)}, zero {zero}, sampled {sampled[0]:+.3f} V, plates {' '.join(f'{value:+.3f}' for value in plates)} V")

    # the record must carry every pattern, in order
    print(f"route_cycles = {len(cycles)}")
    check_patterns(cycles, PATTERNS)
    figures = route_check(cycles)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
