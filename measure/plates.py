# Flash sampling plates and decisions against y2
import numpy as np

from measure.decisions import THRESHOLDS
from measure.edges import crossings


def cycle_edges(time, lclk, level, starts, window):
    """The instant lclk rises through level in each cycle, within window after its start.

    Raises ValueError when a cycle has no edge there or more than one.
    """
    if not level > 0 or not window > 0:
        raise ValueError("level and window must be positive")
    edges = crossings(time, lclk, level, rising=True)
    found = []
    for start in np.atleast_1d(np.asarray(starts, dtype=float)):
        inside = edges[(edges >= start) & (edges < start + window)]
        if inside.size != 1:
            raise ValueError(f"{inside.size} latch clock edges in the cycle from {start * 1e9:.1f} ns")
        found.append(inside[0])
    return np.array(found)


def level_check(levels, targets, tolerance):
    """Fail when a y2 level set by the bench lies more than tolerance from its target."""
    levels = np.asarray(levels, dtype=float)
    targets = np.asarray(targets, dtype=float)
    if levels.shape != targets.shape or levels.size == 0:
        raise ValueError("one level per target needed")
    if not np.all(np.isfinite(levels)):
        raise ValueError("levels hold nan or inf")
    miss = np.abs(levels - targets)
    if np.any(miss > tolerance):
        index = int(np.argmax(miss))
        raise ValueError(f"level {index} is {levels[index] * 1e3:.1f} mV, "
                         f"target {targets[index] * 1e3:.1f} mV")


def bit_levels(voltages, supply):
    """Logic values of sampled comparator outputs, failing on levels between the rails."""
    voltages = np.asarray(voltages, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if not np.all(np.isfinite(voltages)) or not np.all(supply > 0):
        raise ValueError("outputs or supply unusable")
    ratio = voltages / supply
    if np.any((ratio > 0.2) & (ratio < 0.8)):
        raise ValueError("an output sits between the logic levels")
    return ratio >= 0.5


def wrong_decisions(levels, decided, vref):
    """Decisions that disagree with the side of y2 against each ideal threshold.

    levels holds y2 once per decision, decided a table of bits (one row per
    decision, t0 to t6), and vref is refp - refn, so threshold i lies at
    (i - 3)/8 * vref. Returns the (decision, comparator) pairs that are wrong.
    """
    levels = np.asarray(levels, dtype=float)
    decided = np.asarray(decided, dtype=bool)
    if decided.shape != (levels.size, THRESHOLDS.size):
        raise ValueError("one row of seven bits per level needed")
    if not vref > 0:
        raise ValueError("vref must be positive")
    thresholds = (np.arange(THRESHOLDS.size) - 3) / 8 * vref
    above = levels[:, None] > thresholds[None, :]
    return np.argwhere(decided != above)
