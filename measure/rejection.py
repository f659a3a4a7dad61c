# Rejection of a disturbance by a switched-capacitor integrator
import math

import numpy as np

BAND_LOW = 20.0
BAND_HIGH = 20e3


def step_cycle(levels, threshold=0.5):
    """Index of the first cycle whose level has moved by more than threshold of the whole step.

    levels are one disturbance's values sampled once a cycle; the step is the last
    level less the first.
    """
    levels = np.asarray(levels, dtype=float)
    if levels.size < 3 or not np.all(np.isfinite(levels)):
        raise ValueError("a disturbance needs three or more finite samples")
    step = levels[-1] - levels[0]
    if step == 0:
        raise ValueError("the disturbance never moves")
    moved = np.nonzero(np.abs(levels - levels[0]) > threshold * abs(step))[0]
    return int(moved[0])


def band_transfer(outputs, start, stop, size, rate, frequencies):
    """Magnitude of the transfer from a disturbance to the output's change per cycle.

    outputs are the output sampled once a cycle at the same instant. The disturbance
    of the given size ramps during cycle start, and cycles up to stop (not included)
    see no other disturbance. The change per cycle in cycle start - 1 is the level
    before it, and the change in the last cycle is taken to last, so a path that only
    responds to the disturbance's movement gives one pulse and a path that responds
    to its level a lasting change per cycle.
    """
    outputs = np.asarray(outputs, dtype=float)
    if not np.all(np.isfinite(outputs)):
        raise ValueError("output holds nan or inf")
    if start < 2 or stop > outputs.size or stop - start < 2:
        raise ValueError(f"cycles {start} to {stop} leave no change before the step or none after it")
    if size == 0 or not math.isfinite(size):
        raise ValueError("the disturbance has no size")
    if not rate > 0:
        raise ValueError("the cycle rate must be positive")
    changes = np.diff(outputs[start - 2:stop])
    pulses = np.diff(changes) / size
    cycles = np.arange(pulses.size)
    frequencies = np.asarray(frequencies, dtype=float)
    phases = np.exp(-2j * np.pi * np.outer(frequencies, cycles) / rate)
    return np.abs(phases @ pulses)


def band_frequencies(count=61):
    """Frequencies over the signal band, evenly spaced on a log scale."""
    return np.logspace(math.log10(BAND_LOW), math.log10(BAND_HIGH), count)


def rejection_db(input_transfer, disturbance_transfer):
    """Least ratio over the band of the input's transfer to the disturbance's, in dB."""
    input_transfer = np.asarray(input_transfer, dtype=float)
    disturbance_transfer = np.asarray(disturbance_transfer, dtype=float)
    if input_transfer.shape != disturbance_transfer.shape or input_transfer.size == 0:
        raise ValueError("the two transfers need the same frequencies")
    if not np.all(input_transfer > 0):
        raise ValueError("the input does not reach the output")
    if not np.all(np.isfinite(disturbance_transfer)):
        raise ValueError("disturbance transfer holds nan or inf")
    worst = np.max(disturbance_transfer / input_transfer)
    if worst == 0:
        raise ValueError("the disturbance gives exactly nothing, which no simulation does")
    return -20 * math.log10(worst)


def worst(figures):
    """Name and value of the lowest of several rejections in dB."""
    if not figures:
        raise ValueError("no rejection to pick from")
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ValueError(f"rejection of {name} is not finite")
    name = min(figures, key=figures.get)
    return name, figures[name]
