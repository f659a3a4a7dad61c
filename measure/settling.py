# Settling time of a step response
import numpy as np


def settling_time(time, signal, start, band, hold=None):
    """Time from start until signal stays within band of its own final value.

    band is a fraction of the step, the step being the final value (the last
    sample) less the value at start. The signal must then stay inside the
    band for at least hold seconds before the record ends; by default a
    quarter of the record after start. Raises ValueError when the data are
    garbled, there is no step, or the signal never settles.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 3:
        raise ValueError("time and signal must be equal one-dimensional arrays of three or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise ValueError("time or signal holds nan or inf")
    if not np.all(np.diff(time) > 0):
        raise ValueError("time must rise")
    if not time[0] <= start < time[-1]:
        raise ValueError(f"start {start} lies outside the record {time[0]} to {time[-1]}")
    if not 0 < band < 1:
        raise ValueError(f"band {band} must be a fraction of the step")
    if hold is None:
        hold = 0.25 * (time[-1] - start)

    # step from the value at start to the last sample
    initial = np.interp(start, time, signal)
    final = signal[-1]
    step = final - initial
    if abs(step) <= 1e-9 * max(abs(final), abs(initial), 1.0):
        raise ValueError("the signal makes no step")
    limit = band * abs(step)

    # last excursion outside the band, interpolated to the band edge
    after = time > start
    error = np.abs(signal[after] - final)
    times = time[after]
    outside = np.nonzero(error > limit)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= times.size:
        raise ValueError("the signal is outside the band at the end of the record")
    share = (error[last] - limit) / (error[last] - error[last + 1])
    settled = times[last] + share * (times[last + 1] - times[last])
    if time[-1] - settled < hold:
        raise ValueError(f"the signal settles only {(time[-1] - settled) * 1e9:.1f} ns before the end")
    return settled - start
