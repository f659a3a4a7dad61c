# Ideal second-order 3-bit loop
import numpy as np

from model.randomizer import MODE_ON, Randomizer, butterfly, thermometer_lines

A1 = 0.5
C1 = 1.0
A2 = 1.0
LEVELS = 7
UNITS = 8
THRESHOLDS = [(i - 3) / LEVELS for i in range(LEVELS)]


def flash(y2):
    """Thermometer bits t0..t6: t_i is one when y2 lies above (i - 3)/7 V."""
    return [int(y2 > threshold) for threshold in THRESHOLDS]


def dac_level(count):
    """Feedback level in V for k ones out of seven."""
    return (2 * count - LEVELS) / LEVELS


class IdealLoop:
    """Both integrators delay: y1 += a1 (x - v), y2 += c1 y1 - a2 v, v from y2's flash.

    DAC1 is eight units of relative weight w_j that sample the input and feed back
    +/-8/7 V or nothing, routed through the randomizer and butterfly as in the circuit.
    """

    def __init__(self, weights=None, mode=MODE_ON, a1=A1, c1=C1, a2=A2):
        self.weights = np.ones(UNITS) if weights is None else np.asarray(weights, dtype=float)
        self.mode = mode
        self.a1, self.c1, self.a2 = a1, c1, a2
        self.randomizer = Randomizer()
        self.y1 = 0.0
        self.y2 = 0.0

    def step(self, x):
        """One clock cycle: returns (k, v, y1 after phase 2, units' drive)."""
        self.randomizer.clock(self.mode)
        bits = flash(self.y2)
        count = sum(bits)
        drive = np.array(butterfly(thermometer_lines(bits), self.randomizer.select(self.mode)))

        # integ1 moves (a1/8) sum_j w_j (x - (8/7) d_j); integ2 takes the y1 sampled in phase 1
        charge = self.weights * (x - UNITS / LEVELS * drive)
        y1_sampled = self.y1
        self.y1 += self.a1 / UNITS * charge.sum()
        self.y2 += self.c1 * y1_sampled - self.a2 * dac_level(count)
        return count, dac_level(count), self.y1, drive

    def run(self, inputs):
        """Run a sequence of inputs; returns arrays of counts, levels and y1."""
        counts, levels, y1 = [], [], []
        for x in inputs:
            count, level, y1_now, _ = self.step(x)
            counts.append(count)
            levels.append(level)
            y1.append(y1_now)
        return np.array(counts), np.array(levels), np.array(y1)
