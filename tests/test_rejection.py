# Tests of the supply rejection arithmetic
import math

import numpy as np
import pytest

from measure.rejection import band_frequencies, band_transfer, rejection_db, step_cycle, worst

RATE = 2.56e6


def integrate(levels, lasting, moving):
    """Output sampled once a cycle of a stage that moves by lasting * level + moving * (change of level)."""
    levels = np.asarray(levels, dtype=float)
    changes = lasting * levels + moving * np.diff(levels, prepend=levels[0])
    return np.cumsum(changes)


def stepped(cycles, start, size):
    levels = np.zeros(cycles)
    levels[start:] = size
    return levels


def test_input_path_is_flat():
    print("input moves the output by half of itself each cycle")
    output = integrate(stepped(12, 5, 0.05), 0.5, 0.0)
    transfer = band_transfer(output, 5, 12, 0.05, RATE, band_frequencies())
    assert transfer == pytest.approx(np.full(transfer.size, 0.5))


def test_lasting_path_gives_its_ratio():
    print("a supply path of 1e-3 against an input path of 0.5")
    frequencies = band_frequencies()
    signal = band_transfer(integrate(stepped(12, 5, 0.05), 0.5, 0.0), 5, 12, 0.05, RATE, frequencies)
    supply = band_transfer(integrate(stepped(12, 5, 0.02), 1e-3, 0.0), 5, 12, 0.02, RATE, frequencies)
    assert rejection_db(signal, supply) == pytest.approx(20 * math.log10(500))


def test_sign_of_the_path_does_not_matter():
    print("a negative supply path rejects as well as a positive one")
    frequencies = band_frequencies()
    signal = band_transfer(integrate(stepped(12, 5, 0.05), 0.5, 0.0), 5, 12, 0.05, RATE, frequencies)
    plus = band_transfer(integrate(stepped(12, 5, 0.02), 1e-3, 0.0), 5, 12, 0.02, RATE, frequencies)
    minus = band_transfer(integrate(stepped(12, 5, -0.02), -1e-3, 0.0), 5, 12, -0.02, RATE, frequencies)
    assert rejection_db(signal, minus) == pytest.approx(rejection_db(signal, plus))


def test_moving_path_grows_with_frequency():
    print("a path that sees only the change of the supply, worst at 20 kHz")
    frequencies = band_frequencies()
    signal = band_transfer(integrate(stepped(12, 5, 0.05), 0.5, 0.0), 5, 12, 0.05, RATE, frequencies)
    supply = band_transfer(integrate(stepped(12, 5, 0.05), 0.0, 0.02), 5, 12, 0.05, RATE, frequencies)
    assert supply[-1] == pytest.approx(0.02 * 2 * math.sin(math.pi * 20e3 / RATE))
    assert supply[0] < supply[-1] / 500
    expected = -20 * math.log10(0.02 * 2 * math.sin(math.pi * 20e3 / RATE) / 0.5)
    assert rejection_db(signal, supply) == pytest.approx(expected)


def test_level_before_the_step_is_removed():
    print("a steady drift before the step is not counted")
    output = integrate(stepped(12, 5, 0.02), 1e-3, 0.0) + 3e-3 * np.arange(12)
    transfer = band_transfer(output, 5, 12, 0.02, RATE, band_frequencies())
    assert transfer == pytest.approx(np.full(transfer.size, 1e-3))


def test_step_cycle_finds_the_ramp():
    print("the ramp reaches 97 % of its size in the cycle it starts")
    levels = np.array([1.8] * 6 + [1.8485] + [1.85] * 4)
    assert step_cycle(levels) == 6


def test_worst_in_both_orders():
    print("the lower rejection wins in either order")
    assert worst({"vdda": 55.0, "vssa": 70.0}) == ("vdda", 55.0)
    assert worst({"vssa": 70.0, "vdda": 55.0}) == ("vdda", 55.0)


@pytest.mark.parametrize("call", [
    lambda: step_cycle([1.8] * 10),
    lambda: step_cycle([1.8, float("nan"), 1.85]),
    lambda: band_transfer(np.zeros(12), 1, 12, 0.05, RATE, band_frequencies()),
    lambda: band_transfer(np.zeros(12), 5, 12, 0.0, RATE, band_frequencies()),
    lambda: band_transfer([0.0] * 5 + [float("nan")] * 7, 5, 12, 0.05, RATE, band_frequencies()),
    lambda: rejection_db(np.zeros(3), np.ones(3)),
    lambda: rejection_db(np.ones(3), np.zeros(3)),
    lambda: rejection_db(np.ones(3), np.ones(2)),
    lambda: worst({}),
    lambda: worst({"vdda": float("nan"), "vssa": 70.0}),
])
def test_bad_input_fails(call):
    print("missing or garbled input")
    with pytest.raises(ValueError):
        call()
