# flash thresholds from the stepped run
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.cycles import sample, worst  # noqa: E402
from measure.spicedata import read_wrdata  # noqa: E402
from measure.thresholds import logic_levels, threshold  # noqa: E402

PERIOD = 390.625e-9
STEPS = 17
# instants within a cycle, from its start
DECISION = 42e-9
READ = 150e-9


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    time, data = read_wrdata(folder / "flash_thresholds")
    starts = np.arange(1, 7 * STEPS + 1) * PERIOD

    # y2 at each latch clock and the outputs once the latches hold
    levels = sample(time, data["y2"], starts + DECISION)
    supply = sample(time, data["supply"], starts + READ)
    vref = float(np.mean(sample(time, data["vref"], starts + DECISION)))

    errors = []
    for line in range(7):
        block = slice(line * STEPS, (line + 1) * STEPS)
        outputs = sample(time, data[f"v(t{line})"], starts[block] + READ)
        found = threshold(levels[block], logic_levels(outputs, supply[block]))
        ideal = (line - 3) / 8 * vref
        errors.append(found - ideal)
        print(f"t{line}: threshold {found * 1e3:.2f} mV, ideal {ideal * 1e3:.2f} mV, "
              f"error {(found - ideal) * 1e3:.2f} mV", flush=True)

    # average supply current over the stepped cycles
    window = (time >= starts[0]) & (time <= starts[-1] + PERIOD)
    t_win, i_win = time[window], data["current"][window]
    current = np.sum(0.5 * (i_win[1:] + i_win[:-1]) * np.diff(t_win)) / (t_win[-1] - t_win[0])
    print(f"thresh_err_mv = {worst(errors) * 1e3:.3f}")
    print(f"supply_ua = {current * 1e6:.3f}")


if __name__ == "__main__":
    main()
