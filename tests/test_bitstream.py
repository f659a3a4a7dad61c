import numpy as np
import pytest

from measure.bitstream import cycle_instants, levels_from_counts, sample_at, thermometer_counts


def square(time, period, high_from, high_to):
    phase = np.mod(time, period)
    return np.where((phase >= high_from) & (phase < high_to), 1.8, 0.0)


def test_sample_interpolates():
    assert sample_at([0, 1, 2], [0, 10, 0], [0.5, 1.5]) == pytest.approx([5, 5])


def test_cycle_instants():
    assert cycle_instants(100e-9, 30e-9, 2, 3) == pytest.approx([230e-9, 330e-9, 430e-9])


def test_counts_take_the_sampled_level():
    time = np.linspace(0, 1e-6, 10001)
    period = 100e-9
    bits = [np.full(time.size, 1.8), square(time, period, 50e-9, 100e-9), np.zeros(time.size)]
    counts = thermometer_counts(time, bits, cycle_instants(period, 75e-9, 0, 9), vdd=1.8)
    assert list(counts) == [2] * 9
    counts = thermometer_counts(time, bits, cycle_instants(period, 25e-9, 0, 9), vdd=1.8)
    assert list(counts) == [1] * 9


def test_undecided_level_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        thermometer_counts(time, [np.full(time.size, 0.9)], [0.5e-6], vdd=1.8)


def test_levels():
    assert levels_from_counts([0, 7, 4]) == pytest.approx([-1, 1, 1 / 7])
    with pytest.raises(ValueError):
        levels_from_counts([8])


def test_garbled_waveform_fails():
    with pytest.raises(ValueError):
        sample_at([0, 1], [0, np.nan], [0.5])
    with pytest.raises(ValueError):
        sample_at([0, 1], [0, 1], [2.0])
    with pytest.raises(ValueError):
        sample_at([1, 0], [0, 1], [0.5])
