# Average supply power
import numpy as np


def average_power(time, current, volts, start, stop):
    """Mean power in W drawn from a supply of `volts` over [start, stop].

    current is the current out of the supply's positive terminal into the circuit.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if time.size < 2 or time.size != current.size:
        raise ValueError("power needs matching time and current arrays")
    if not np.all(np.isfinite(current)):
        raise ValueError("current holds nan or inf")
    if not start < stop:
        raise ValueError("the window must have a positive length")
    if start < time[0] or stop > time[-1]:
        raise ValueError("the window lies outside the simulated time")

    # integrate on the simulator's own points, with the window's edges added
    inside = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[inside], [stop]])
    values = np.interp(grid, time, current)
    charge = np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(grid))
    return volts * charge / (stop - start)
