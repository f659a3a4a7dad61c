# supply_rejection figures from the stepped transient
import os
import sys

import numpy as np

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from measure.edges import crossings  # noqa: E402
from measure.rejection import band_frequencies, band_transfer, rejection_db, step_cycle, worst  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402

SUPPLIES = ["vdda", "vddd", "vssa"]

# integ1 moves by Cs1/Cint1 = 0.5 of the input each cycle; outside these bounds the step missed it
INPUT_GAIN = (0.35, 0.65)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    print(f"supply_rejection: reading {folder}/rejection.txt")
    time, vectors = read_wrdata(os.path.join(folder, "rejection.txt"))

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

    # find each disturbance's cycle; it owns the cycles up to the next one
    starts = {name: step_cycle(values) for name, values in levels.items()}
    order = sorted(starts, key=starts.get)
    stops = {name: (starts[order[index + 1]] if index + 1 < len(order) else output.size)
             for index, name in enumerate(order)}
    for name in order:
        start, stop = starts[name], stops[name]
        if stop - start < 3:
            raise ValueError(f"{name} is followed by another disturbance within {stop - start} cycles")
        for other in order:
            if other == name:
                continue
            window = levels[other][start - 2:stop]
            whole = levels[other][-1] - levels[other][0]
            if np.ptp(window) > 0.02 * abs(whole):
                raise ValueError(f"{other} moves while {name} is measured")

    frequencies = band_frequencies()

    def transfer(name):
        start, stop = starts[name], stops[name]
        size = levels[name][stop - 1] - levels[name][start - 1]
        print(f"supply_rejection: {name} steps {size * 1e3:.2f} mV in cycle {start}, cycles {start} to {stop - 1}")
        return band_transfer(output, start, stop, size, rate, frequencies)

    input_transfer = transfer("input")
    gain = float(input_transfer[0])
    if not INPUT_GAIN[0] <= gain <= INPUT_GAIN[1]:
        raise ValueError(f"integ1 moved {gain:.3f} of the input step per cycle, outside {INPUT_GAIN}")
    print(f"input_gain = {gain:.6g}")

    figures = {}
    for name in SUPPLIES:
        supply_transfer = transfer(name)
        figures[name] = rejection_db(input_transfer, supply_transfer)
        print(f"{name}_db = {figures[name]:.6g}")

        # change of y1 per cycle in uV for each volt of the disturbance, at 20 Hz and at 20 kHz
        print(f"{name}_lasting_uv = {supply_transfer[0] * 1e6:.6g}")
        print(f"{name}_edge_uv = {supply_transfer[-1] * 1e6:.6g}")
    name, value = worst(figures)
    print(f"supply_rejection: worst supply {name}")
    print(f"rejection_db = {value:.6g}")


if __name__ == "__main__":
    main()
