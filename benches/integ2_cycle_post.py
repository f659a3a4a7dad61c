# integ2 step errors from the cycle run
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.cycles import sample, step_errors, worst  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402

PERIOD = 390.625e-9
CYCLES = 8
RESET_CYCLES = 3
# instants within a cycle, from its start
PHASE1_END = 184e-9
DECISION = 120e-9 + 195.3e-9
PHASE2_END = 380e-9
SETTLE_WINDOW = 20e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    time, data = read_wrdata(folder / "integ2_cycle")
    starts = np.arange(RESET_CYCLES - 1, CYCLES) * PERIOD

    # y2 at the end of every integrating phase, from the last reset cycle on
    ends = sample(time, data["y2"], starts + PHASE2_END)
    before = sample(time, data["y2"], starts + PHASE2_END - SETTLE_WINDOW)

    # y1 as sampled, the reference and the code of every later cycle
    y1 = sample(time, data["y1"], starts[1:] + PHASE1_END)
    vref = sample(time, data["vref"], starts[1:] + PHASE2_END)
    supply = sample(time, data["supply"], starts[1:] + PHASE2_END)
    codes = np.round(sample(time, data["tsum"], starts[1:] + DECISION) / supply)

    errors = step_errors(ends, y1, vref, codes)
    drift = np.abs(ends[1:] - before[1:])
    for cycle, (code, end, error, moved) in enumerate(zip(codes, ends[1:], errors, drift), start=RESET_CYCLES):
        print(f"cycle {cycle}: k {int(code)}, y2 {end * 1e3:.1f} mV, "
              f"step error {error * 1e3:.2f} mV, last 20 ns {moved * 1e3:.3f} mV", flush=True)
    print(f"y2_step_err_mv = {worst(errors) * 1e3:.3f}")
    print(f"y2_settle_mv = {worst(drift) * 1e3:.3f}")


if __name__ == "__main__":
    main()
