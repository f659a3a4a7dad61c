# Flash decisions and integ1 charge in a whole-modulator record
import numpy as np

from measure.bitstream import sample_at
from measure.edges import crossings

THRESHOLDS = np.array([-3, -2, -1, 0, 1, 2, 3]) / 7


def decisions(time, lclk, plates, bits, vdd, read_delay):
    """Each flash decision with the input that it was taken on.

    The input is the differential sampling-plate voltage at the instant that
    lclk crosses vdd/2 going up; the decision is read read_delay later. bits
    holds the waveforms of t0 to t6, lowest threshold first. Returns arrays of
    shape (edges, 7): the plate voltage less each threshold, and the bits.
    """
    if len(bits) != len(THRESHOLDS):
        raise ValueError(f"{len(THRESHOLDS)} bit waveforms needed, {len(bits)} given")
    if not vdd > 0 or not read_delay > 0:
        raise ValueError("supply and read delay must be positive")
    edges = crossings(time, lclk, vdd / 2, rising=True)
    edges = edges[edges + read_delay <= time[-1]]
    if edges.size == 0:
        raise ValueError("no latch clock edge in the record")

    # decide every bit from its level, none may sit between the rails
    inputs = sample_at(time, plates, edges)
    margins = inputs[:, None] - THRESHOLDS[None, :]
    decided = np.empty(margins.shape, dtype=bool)
    for index, waveform in enumerate(bits):
        level = sample_at(time, waveform, edges + read_delay) / vdd
        if np.any((level > 0.3) & (level < 0.7)):
            raise ValueError(f"bit {index} has no logic level after a decision")
        decided[:, index] = level >= 0.7
    return margins, decided


def wrong_decisions(margins, decided, guard):
    """Decisions that disagree with their input by more than guard volts."""
    margins = np.asarray(margins, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    if margins.shape != decided.shape:
        raise ValueError("margins and decisions differ in shape")
    if not guard >= 0:
        raise ValueError("guard must not be negative")
    wrong = (decided != (margins > 0)) & (np.abs(margins) > guard)
    return np.argwhere(wrong)


def overlap(margins, decided):
    """Worst overlap of each comparator's ones and zeros, in V of its input.

    A comparator that decides by its input, with any fixed offset, has every
    one above every zero, so the overlap is zero. Returns, per comparator,
    the highest input decided 0 less the lowest input decided 1, or zero.
    """
    margins = np.asarray(margins, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    if margins.shape != decided.shape or margins.ndim != 2:
        raise ValueError("margins and decisions must be matching tables")
    result = np.zeros(margins.shape[1])
    for index in range(margins.shape[1]):
        ones = margins[decided[:, index], index]
        zeros = margins[~decided[:, index], index]
        if ones.size and zeros.size:
            result[index] = max(zeros.max() - ones.min(), 0.0)
    return result


def phase1_drift(time, y1p, y1n, sump, sumn, starts, ends):
    """Change of the differential voltage across the integrating capacitors of integ1.

    In phase 1 the summing nodes float, so the voltage across each Cint1
    (y1p - sumn and y1n - sump) must hold. Returns the change of their
    difference between each start and end instant.
    """
    starts = np.asarray(starts, dtype=float)
    ends = np.asarray(ends, dtype=float)
    if starts.shape != ends.shape or starts.size == 0:
        raise ValueError("phase 1 needs matching start and end instants")
    if np.any(ends <= starts):
        raise ValueError("phase 1 must end after it starts")
    across = np.asarray(y1p, dtype=float) - np.asarray(sumn, dtype=float)
    across -= np.asarray(y1n, dtype=float) - np.asarray(sump, dtype=float)
    return sample_at(time, across, ends) - sample_at(time, across, starts)
