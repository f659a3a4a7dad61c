# supply_rejection figures from the stepped transient
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.edges import crossings  # noqa: E402
from measure.rejection import band_frequencies, band_transfer, rejection_db, step_cycle, worst  # noqa: E402
from measure.spicedata import analysis_seconds, read_wrdata  # noqa: E402

SUPPLIES = ["vdda", "vddd", "vssa"]

# integ1 moves by Cs1/Cint1 = 0.5 of the input each cycle; outside these bounds the step missed it
INPUT_GAIN = (0.35, 0.65)

# cycles a disturbance owns, one more than band_transfer needs
LEAST_CYCLES = 3

# the floor must lie this far below the row's 60 dB
ROW_DB = 60.0
FLOOR_MARGIN_DB = 20.0

# integ2 is held in reset, so y2 must stay near vcm
Y2_DIFFERENCE = 0.05
Y2_COMMON = 0.2


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"supply_rejection: reading {folder}/rejection.txt")
    time, vectors = read_wrdata(os.path.join(folder, "rejection.txt"))
    cpu = analysis_seconds(os.path.join(folder, "run.log"))

    def wave(name):
        key = f"v({name})"
        if key not in vectors:
            raise ValueError(f"rejection.txt has no {key}")
        return vectors[key]

    # sample every cycle 2 ns before phase 2 ends
    clock_high = float(np.median(wave("vddd")))
    ends = crossings(time, wave("p2"), clock_high / 2, False)
    if ends.size < 8:
        raise ValueError(f"only {ends.size} ends of phase 2")
    instants = ends - 2e-9
    rate = 1 / float(np.median(np.diff(ends)))
    output = np.interp(instants, time, wave("y1p") - wave("y1n"))
    levels = {name: np.interp(instants, time, wave(name)) for name in SUPPLIES}
    levels["input"] = np.interp(instants, time, wave("inp") - wave("inn"))

    # first sample after integ1's reset is released
    releases = crossings(time, wave("rst"), clock_high / 2, False)
    if releases.size != 1:
        raise ValueError(f"rst falls {releases.size} times, not once")
    released = int(np.searchsorted(ends, releases[0]))
    print(f"supply_rejection: reset released before cycle {released}")

    # find each disturbance's cycle; it owns the cycles up to the next one
    starts = {name: step_cycle(values) for name, values in levels.items()}
    order = sorted(starts, key=starts.get)
    stops = {name: (starts[order[index + 1]] if index + 1 < len(order) else output.size)
             for index, name in enumerate(order)}
    for name in order:
        start, stop = starts[name], stops[name]
        if stop - start < LEAST_CYCLES:
            raise ValueError(f"{name} is followed by another disturbance within {stop - start} cycles")
        for other in order:
            if other == name:
                continue
            window = levels[other][start - 2:stop]
            whole = levels[other][-1] - levels[other][0]
            if np.ptp(window) > 0.02 * abs(whole):
                raise ValueError(f"{other} moves while {name} is measured")

    # quiet window of as many cycles just before the first disturbance
    cycles = stops[order[0]] - starts[order[0]]
    quiet = starts[order[0]] - cycles
    if quiet - 2 < released:
        raise ValueError(f"no room for {cycles} quiet cycles between the reset and cycle {starts[order[0]]}")
    print(f"supply_rejection: no disturbance in cycles {quiet - 2} to {quiet + cycles - 1}")

    # check that y2 stays at vcm
    y2p = np.interp(instants, time, wave("y2p"))[released:]
    y2n = np.interp(instants, time, wave("y2n"))[released:]
    difference = float(np.max(np.abs(y2p - y2n)))
    common = float(np.max(np.abs(0.5 * (y2p + y2n) - clock_high / 2)))
    print(f"supply_rejection: y2 within {difference * 1e3:.1f} mV differential, {common * 1e3:.1f} mV of vcm")
    if difference > Y2_DIFFERENCE or common > Y2_COMMON:
        raise ValueError("y2 leaves vcm, so integ2 is not held in reset")

    frequencies = band_frequencies()

    def transfer(name):
        start, stop = starts[name], stops[name]
        size = levels[name][stop - 1] - levels[name][start - 1]
        print(f"supply_rejection: {name} steps {size * 1e3:.2f} mV in cycle {start}, cycles {start} to {stop - 1}")
        return band_transfer(output, start, stop, size, rate, frequencies), size

    input_transfer, _ = transfer("input")
    gain = float(input_transfer[0])
    if not INPUT_GAIN[0] <= gain <= INPUT_GAIN[1]:
        raise ValueError(f"integ1 moved {gain:.3f} of the input step per cycle, outside {INPUT_GAIN}")
    print(f"input_gain = {gain:.6g}")

    # rejection of each supply; the uV figures are y1's change per cycle for the step applied,
    # lasting and at 20 kHz
    figures = {}
    sizes = []
    for name in SUPPLIES:
        supply_transfer, size = transfer(name)
        sizes.append(abs(size))
        figures[name] = rejection_db(input_transfer, supply_transfer)
        print(f"{name}_db = {figures[name]:.6g}")
        print(f"{name}_step_lasting_uv = {supply_transfer[0] * abs(size) * 1e6:.6g}")
        print(f"{name}_step_edge_uv = {supply_transfer[-1] * abs(size) * 1e6:.6g}")
    name, value = worst(figures)
    print(f"supply_rejection: worst supply {name}")
    print(f"rejection_db = {value:.6g}")

    # floor: the same figure over the quiet window, as if the smallest supply step came there
    size = min(sizes)
    floor_transfer = band_transfer(output, quiet, quiet + cycles, size, rate, frequencies)
    floor = rejection_db(input_transfer, floor_transfer)
    print(f"floor_step_lasting_uv = {floor_transfer[0] * size * 1e6:.6g}")
    print(f"floor_step_edge_uv = {floor_transfer[-1] * size * 1e6:.6g}")
    print(f"floor_db = {floor:.6g}")
    print(f"cpu_s = {cpu:.6g}")
    if floor < ROW_DB + FLOOR_MARGIN_DB:
        sys.exit(f"supply_rejection: the floor of {floor:.1f} dB with no disturbance lies within "
                 f"{FLOOR_MARGIN_DB:.0f} dB of the {ROW_DB:.0f} dB row, so the simulator's own wander "
                 "would read as rejection")


if __name__ == "__main__":
    main()
