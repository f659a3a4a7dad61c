# Comparator thresholds from stepped inputs
import numpy as np


def threshold(levels, decisions):
    """Input level where decisions turn from 0 to 1 along a rising staircase.

    levels are the inputs at each decision, rising in equal steps, and
    decisions the 0 or 1 outcomes. The threshold lies half a step above the
    last of the zeros counted, which tolerates a noisy flip near the edge.
    Raises ValueError when the staircase does not cross the threshold.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=float)
    if levels.size < 2 or levels.size != decisions.size:
        raise ValueError("need two or more levels with one decision each")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(decisions))):
        raise ValueError("levels or decisions hold nan or inf")
    if not np.all(np.isin(decisions, (0, 1))):
        raise ValueError("decisions must be 0 or 1")
    steps = np.diff(levels)
    if np.any(steps <= 0):
        raise ValueError("levels must rise")
    zeros = int(np.sum(decisions == 0))
    if zeros == 0 or zeros == decisions.size:
        raise ValueError("the staircase does not cross the threshold")
    step = float(np.mean(steps))
    return float(levels[0] + (zeros - 0.5) * step)


def logic_levels(voltages, supply):
    """Logic values of sampled outputs, failing on levels between the rails."""
    voltages = np.asarray(voltages, dtype=float)
    ratio = voltages / supply
    if np.any((ratio > 0.2) & (ratio < 0.8)):
        raise ValueError("an output sits between the logic levels")
    return (ratio >= 0.5).astype(int)
