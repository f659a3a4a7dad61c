# Flash sampling plates and decisions against y2
import numpy as np

from measure.decisions import THRESHOLDS
from measure.edges import all_edges, crossings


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


def output_timing(time, lines, level, phi1_edges, lclk_edges, span):
    """When the flash's outputs change in each cycle, from phi1's rise.

    lines holds the t waveforms, phi1_edges and lclk_edges one rising edge of
    each clock a cycle, and span how long after phi1 a cycle is searched (up
    to the next decision). Returns, a cycle each, the delay of the last t edge
    from phi1 (nan where no line changed) and the count of t edges before
    that cycle's latch clock, which a held code must not have.
    """
    phi1_edges = np.asarray(phi1_edges, dtype=float)
    lclk_edges = np.asarray(lclk_edges, dtype=float)
    if phi1_edges.shape != lclk_edges.shape or phi1_edges.size == 0:
        raise ValueError("one phi1 and one latch clock edge a cycle needed")
    if not span > 0 or np.any(lclk_edges <= phi1_edges) or np.any(lclk_edges >= phi1_edges + span):
        raise ValueError("each latch clock edge must fall within its cycle's span")
    edges = all_edges(time, lines, level)
    last, early = [], []
    for phi1, lclk in zip(phi1_edges, lclk_edges):
        inside = edges[(edges >= phi1) & (edges < phi1 + span)]
        last.append(inside[-1] - phi1 if inside.size else np.nan)
        early.append(int(np.count_nonzero(inside < lclk)))
    return np.array(last), np.array(early)
