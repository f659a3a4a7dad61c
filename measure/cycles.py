# Per-cycle samples of switched-capacitor waveforms
import numpy as np


def sample(time, values, instants):
    """Values of a waveform at given instants, by linear interpolation.

    Raises ValueError when an instant lies outside the simulated time or the
    waveform is not a rising time series of finite values.
    """
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    instants = np.atleast_1d(np.asarray(instants, dtype=float))
    if time.size < 2 or time.size != values.size:
        raise ValueError("waveform needs at least two points of equal length")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not fall")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(instants))):
        raise ValueError("waveform holds nan or inf")
    if instants.min() < time[0] or instants.max() > time[-1]:
        raise ValueError("an instant lies outside the simulated time")
    return np.interp(instants, time, values)


def step_errors(ends, y1, vref, codes):
    """Error of each integrator step against y1 - (2k - 7)/8 * vref.

    ends holds y2 at the end of every integrating phase, one more value than
    the cycles that y1, vref and codes describe, and the first value is the
    start. vref is refp - refn (8/7 V nominal), so each DAC2 unit weighs
    vref/8. Returns the steps' errors in volts.
    """
    ends = np.asarray(ends, dtype=float)
    y1, vref, codes = (np.asarray(x, dtype=float) for x in (y1, vref, codes))
    cycles = ends.size - 1
    if cycles < 1 or any(x.size != cycles for x in (y1, vref, codes)):
        raise ValueError("need one more end value than cycles, and one y1, vref and code per cycle")
    if np.any(codes < 0) or np.any(codes > 7) or np.any(codes != np.round(codes)):
        raise ValueError("codes must be whole numbers from 0 to 7")
    ideal = y1 - (2 * codes - 7) / 8 * vref
    return np.diff(ends) - ideal


def worst(errors):
    """Largest magnitude among the errors."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise ValueError("no finite errors to judge")
    return float(np.max(np.abs(errors)))
