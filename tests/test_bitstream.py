import numpy as np
import pytest

from measure.bitstream import cycle_instants, levels_from_counts, sample_at, stray_edges, thermometer_counts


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


def test_stray_edges_outside_the_window():
    period = 100e-9
    time = np.arange(0, 4 * period, 0.1e-9)
    phase = time % period
    cycle = (time // period).astype(int)
    # a decision 40 ns into every cycle that flips the line each cycle
    line = np.where((cycle + (phase >= 40e-9)) % 2 == 1, 1.8, 0.0)
    # another line with a pulse from 70 to 75 ns in cycle 2 and a rise 10 ns into cycle 3
    other = np.where(((cycle == 2) & (phase >= 70e-9) & (phase < 75e-9)) | ((cycle == 3) & (phase >= 10e-9)), 1.8, 0.0)
    starts = np.arange(4) * period
    assert list(stray_edges(time, [line], 1.8, starts, (30e-9, 60e-9), period)) == [0, 0, 0, 0]
    assert list(stray_edges(time, [line, other], 1.8, starts, (30e-9, 60e-9), period)) == [0, 0, 2, 1]
    assert list(stray_edges(time, [other, line], 1.8, starts, (30e-9, 60e-9), period)) == [0, 0, 2, 1]
    # the decision itself is stray when the window misses it
    assert list(stray_edges(time, [line], 1.8, starts, (45e-9, 60e-9), period)) == [1, 1, 1, 1]


def test_stray_edges_rejects_a_bad_window():
    time = np.arange(0, 100e-9, 1e-9)
    with pytest.raises(ValueError):
        stray_edges(time, [np.zeros(time.size)], 1.8, [0.0], (60e-9, 30e-9), 100e-9)
    with pytest.raises(ValueError):
        stray_edges(time, [], 1.8, [0.0], (30e-9, 60e-9), 100e-9)
