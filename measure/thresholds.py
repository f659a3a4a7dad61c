# Comparator thresholds from stepped inputs
import numpy as np


def threshold(levels, decisions):
    """Input level where a comparator's decisions turn from 0 to 1 along a rising staircase.

    levels are the inputs at each decision, rising but not necessarily in
    equal steps, and decisions the 0 or 1 outcomes. Every decision below the
    threshold must be 0 and every one above it 1, with exactly one
    transition. Returns the midpoint of the last 0 and the first 1, and the
    width of that step. Raises ValueError for an output that is stuck,
    inverted or turns more than once.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if levels.size < 2 or levels.shape != decisions.shape or levels.ndim != 1:
        raise ValueError("need two or more levels with one decision each")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(decisions))):
        raise ValueError("levels or decisions hold nan or inf")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels must rise")

    # zeros, then ones
    changes = np.diff(decisions)
    if np.all(decisions == 0):
        raise ValueError("the output stays 0 over the whole staircase")
    if np.all(decisions == 1):
        raise ValueError("the output stays 1 over the whole staircase")
    if np.any(changes < 0):
        falls = levels[1:][changes < 0]
        raise ValueError(f"the output falls from 1 to 0 at {falls[0]:.6g} as the input rises")
    first_one = int(np.argmax(decisions))
    below, above = levels[first_one - 1], levels[first_one]
    return float((below + above) / 2), float(above - below)


def logic_levels(voltages, supply):
    """Logic values of sampled outputs, failing on levels between the rails."""
    voltages = np.asarray(voltages, dtype=float)
    supply = np.asarray(supply, dtype=float)
    if not np.all(np.isfinite(voltages)) or not np.all(supply > 0):
        raise ValueError("outputs or supply unusable")
    ratio = voltages / supply
    if np.any((ratio > 0.2) & (ratio < 0.8)):
        raise ValueError("an output sits between the logic levels")
    return (ratio >= 0.5).astype(int)
