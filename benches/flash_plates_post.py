# flash plates and decisions on integ2's output
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.cycles import sample, worst  # noqa: E402
from measure.plates import bit_levels, cycle_edges, level_check, output_timing, wrong_decisions  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402

PERIOD = 390.625e-9
# y2 levels in the order the deck sets them, from the end of cycle 3
TARGETS = [0.69, -0.69] + [edge + side for edge in np.arange(-3, 4) / 7 for side in (-0.02, 0.02)]
FIRST_DECISION = 4
# instants within a cycle, from its start
LCLK_WINDOW = 100e-9
HELD = 175e-9
READ_DELAY = 100e-9
# The plates are read as lclk starts to rise, before the latches' tails conduct, so that the
# kick-back of the decision itself (part of the threshold error) is not counted twice.
EDGE_START = 0.1
# phi1 rises 2.5 ns into each cycle; the outputs are timed at half supply from there to
# just before the next phi1, over the whole of phase 2 where the code is read
PHI1_WINDOW = 20e-9
OUTPUT_SPAN = PERIOD - 2e-9
# y2 must land within this of each target, so that each level stays 12 mV or more from its threshold
TOLERANCE = 8e-3


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    time, data = read_wrdata(folder / "flash_plates")
    starts = (FIRST_DECISION + np.arange(len(TARGETS))) * PERIOD
    supply = sample(time, data["supply"], starts + HELD)
    edges = cycle_edges(time, data["v(lclk)"], EDGE_START * float(np.mean(supply)), starts, LCLK_WINDOW)

    # y2 as ota2 holds it late in phase 1, and the plates at the latch clock
    held = sample(time, data["y2"], starts + HELD)
    at_clock = sample(time, data["y2"], edges)
    plates = sample(time, data["plates"], edges)
    vref = float(np.mean(sample(time, data["vref"], edges)))
    level_check(held, TARGETS, TOLERANCE)

    # decisions once the latches hold
    decided = np.column_stack([
        bit_levels(sample(time, data[f"v(q{line})"], edges + READ_DELAY), supply)
        for line in range(7)
    ])
    wrong = wrong_decisions(held, decided, vref)
    errors = plates - held
    for index, (level, clock, plate, row) in enumerate(zip(held, at_clock, plates, decided)):
        bits = "".join(str(int(bit)) for bit in row[::-1])
        print(f"level {index + 1}: y2 {level * 1e3:.1f} mV, at lclk {clock * 1e3:.1f} mV, "
              f"plates {plate * 1e3:.1f} mV, error {(plate - level) * 1e3:.2f} mV, t6..t0 {bits}", flush=True)
    for index, line in wrong:
        print(f"wrong decision: level {index + 1}, t{line}", flush=True)

    # when the code changes: after the latch clock, and not again until the next one
    half = 0.5 * float(np.mean(supply))
    phi1 = cycle_edges(time, data["v(phi1)"], half, starts, PHI1_WINDOW)
    lclk = cycle_edges(time, data["v(lclk)"], half, starts, LCLK_WINDOW)
    if time[-1] < phi1[-1] + OUTPUT_SPAN:
        sys.exit(f"error: the record ends at {time[-1] * 1e9:.1f} ns, before the last cycle's code is timed")
    # An edge is early when it comes before lclk starts to rise (the level at which the plates are
    # read): at ff_cold the latches decide about 0.2 ns before lclk reaches half supply.
    last, early = output_timing(time, [data[f"v(q{line})"] for line in range(7)], half, phi1, edges, OUTPUT_SPAN)
    if np.all(np.isnan(last)):
        sys.exit("error: no t line changed in any cycle")
    for index, (delay, count) in enumerate(zip(last, early)):
        if count:
            print(f"level {index + 1}: {count} t edges before the latch clock", flush=True)

    print(f"plate_err_mv = {worst(errors) * 1e3:.3f}")
    print(f"wrong_decisions = {len(wrong)}")
    print(f"lclk_delay_ns = {np.max(lclk - phi1) * 1e9:.3f}")
    print(f"t_delay_ns = {np.nanmax(last) * 1e9:.3f}")
    print(f"t_after_lclk_ns = {np.nanmax(last - (lclk - phi1)) * 1e9:.3f}")
    print(f"t_early_edges = {int(np.sum(early))}")


if __name__ == "__main__":
    main()
