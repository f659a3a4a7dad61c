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
# instants within a cycle, from its start
DECISION = 42e-9
READ = 150e-9
# each deck's staircase: levels a threshold and the step of y2 between them, centred on every ideal threshold
STAIRCASES = {"flash_thresholds": (17, 4e-3), "flash_mismatch": (13, 8e-3)}


def targets(steps, step):
    """y2 at each decision as the deck sets it, for a nominal reference of 8/7 V."""
    offsets = (np.arange(steps) - (steps - 1) / 2) * step
    return np.concatenate([(line - 3) / 7 + offsets for line in range(7)])


def main(name="flash_thresholds"):
    steps, step = STAIRCASES[name]
    folder = Path(os.environ["SIGNOFF_DIR"])
    time, data = read_wrdata(folder / name)
    starts = np.arange(1, 7 * steps + 1) * PERIOD

    # y2 at each latch clock, which must be the deck's staircase
    levels = sample(time, data["y2"], starts + DECISION)
    supply = sample(time, data["supply"], starts + READ)
    vref = float(np.mean(sample(time, data["vref"], starts + DECISION)))
    miss = np.abs(levels - targets(steps, step))
    if np.max(miss) > step / 4:
        index = int(np.argmax(miss))
        sys.exit(f"error: y2 at decision {index + 1} is {levels[index] * 1e3:.2f} mV, "
                 f"off the staircase by {miss[index] * 1e3:.2f} mV")

    # each comparator over the whole staircase, 0 below its threshold and 1 above
    errors = []
    for line in range(7):
        outputs = logic_levels(sample(time, data[f"v(t{line})"], starts + READ), supply)
        try:
            found, width = threshold(levels, outputs)
        except ValueError as error:
            sys.exit(f"error: t{line}: {error}")
        ideal = (line - 3) / 8 * vref
        errors.append(found - ideal)
        print(f"t{line}: threshold {found * 1e3:.2f} mV within a step of {width * 1e3:.1f} mV, "
              f"ideal {ideal * 1e3:.2f} mV, error {(found - ideal) * 1e3:.2f} mV", flush=True)

    # average supply current over the stepped cycles
    window = (time >= starts[0]) & (time <= starts[-1] + PERIOD)
    t_win, i_win = time[window], data["current"][window]
    current = np.sum(0.5 * (i_win[1:] + i_win[:-1]) * np.diff(t_win)) / (t_win[-1] - t_win[0])
    for line, error in enumerate(errors):
        print(f"t{line}_err_mv = {error * 1e3:.3f}")
    print(f"thresh_err_mv = {worst(errors) * 1e3:.3f}")
    print(f"supply_ua = {current * 1e6:.3f}")


if __name__ == "__main__":
    main()
