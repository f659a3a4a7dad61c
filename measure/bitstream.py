# Clocked samples of transient waveforms
import numpy as np

from measure.edges import all_edges


def sample_at(time, values, instants):
    """Values of a transient waveform at the given instants, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    instants = np.asarray(instants, dtype=float)
    if time.size < 2 or time.size != values.size:
        raise ValueError("waveform needs matching time and value arrays")
    if not np.all(np.diff(time) >= 0):
        raise ValueError("time must not fall")
    if instants.size and (instants.min() < time[0] or instants.max() > time[-1]):
        raise ValueError("an instant lies outside the simulated time")
    if not np.all(np.isfinite(values)):
        raise ValueError("waveform holds nan or inf")
    return np.interp(instants, time, values)


def cycle_instants(period, offset, first, count):
    """Instants offset into each of count cycles, starting with cycle number first."""
    if count <= 0:
        raise ValueError("no cycles to sample")
    return (first + np.arange(count)) * period + offset


def thermometer_counts(time, bits, instants, vdd):
    """Number of ones among the bit waveforms at each instant.

    A level between 30 % and 70 % of vdd is no logic level, so it raises.
    """
    total = np.zeros(len(instants), dtype=int)
    for index, waveform in enumerate(bits):
        level = sample_at(time, waveform, instants) / vdd
        undecided = (level > 0.3) & (level < 0.7)
        if np.any(undecided):
            cycle = int(np.argmax(undecided))
            raise ValueError(f"bit {index} has no logic level in sampled cycle {cycle}")
        total += (level >= 0.7).astype(int)
    return total


def levels_from_counts(counts, steps=7):
    """DAC level in V for each count of ones: (2k - 7)/7."""
    counts = np.asarray(counts)
    if np.any((counts < 0) | (counts > steps)):
        raise ValueError("count out of range")
    return (2 * counts - steps) / steps


def stray_edges(time, bits, vdd, starts, window, period):
    """Edges of the bit waveforms in each cycle that fall outside the decision window.

    starts holds the instant each cycle begins and window the (earliest, latest)
    offset into a cycle at which a decision may change a bit. Every crossing of
    half vdd from a cycle's start to the next (or to the record's end) outside
    that window is counted, a cycle each.
    """
    early, late = window
    if not 0 <= early < late < period:
        raise ValueError("the window must lie inside the cycle")
    edges = all_edges(time, bits, vdd / 2)
    counts = []
    for start in np.asarray(starts, dtype=float):
        offset = edges[(edges >= start) & (edges < start + period)] - start
        counts.append(int(np.count_nonzero((offset < early) | (offset > late))))
    return np.array(counts)
