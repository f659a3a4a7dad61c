import numpy as np
import pytest

from measure.decisions import THRESHOLDS, decisions, overlap, phase1_drift, wrong_decisions

PERIOD = 100e-9
VDD = 1.8


def record(inputs, flip=None):
    """A latch clock rising 40 ns into each cycle, plates held per cycle, bits set 5 ns after the clock."""
    time = np.arange(0, len(inputs) * PERIOD, 0.1e-9)
    cycle = np.minimum((time // PERIOD).astype(int), len(inputs) - 1)
    phase = time - cycle * PERIOD
    lclk = np.where((phase >= 40e-9) & (phase < 80e-9), VDD, 0.0)
    plates = np.asarray(inputs)[cycle]
    bits = []
    for index, threshold in enumerate(THRESHOLDS):
        high = np.asarray(inputs) > threshold
        if flip is not None and flip[1] == index:
            high[flip[0]] = ~high[flip[0]]
        # a bit takes its new value 5 ns after the clock and keeps it until the next decision
        level = np.where(phase >= 45e-9, high[cycle], np.concatenate([[False], high])[cycle])
        bits.append(np.where(level, VDD, 0.0))
    return time, lclk, plates, bits


def test_decisions_read_plates_and_bits():
    inputs = [0.3, -0.05, 0.5, -0.5]
    margins, decided = decisions(*record(inputs), VDD, 20e-9)
    assert margins.shape == (4, 7)
    assert margins[0] == pytest.approx(0.3 - THRESHOLDS)
    assert margins[3] == pytest.approx(-0.5 - THRESHOLDS)
    assert list(decided.sum(axis=1)) == [6, 3, 7, 0]
    assert len(wrong_decisions(margins, decided, 3e-3)) == 0


def test_a_flipped_decision_is_found():
    inputs = [0.3, -0.05, 0.5, -0.5]
    # cycle 1, comparator 3 (threshold 0) sees -50 mV
    margins, decided = decisions(*record(inputs, flip=(1, 3)), VDD, 20e-9)
    wrong = wrong_decisions(margins, decided, 3e-3)
    assert [list(item) for item in wrong] == [[1, 3]]
    # a guard wider than the margin forgives it
    assert len(wrong_decisions(margins, decided, 60e-3)) == 0


def test_a_near_tie_is_forgiven():
    inputs = [0.001, 0.3]
    margins, decided = decisions(*record(inputs, flip=(0, 3)), VDD, 20e-9)
    assert len(wrong_decisions(margins, decided, 3e-3)) == 0
    assert len(wrong_decisions(margins, decided, 0.5e-3)) == 1


def test_reversed_bits_are_all_wrong():
    inputs = [0.3, -0.3]
    time, lclk, plates, bits = record(inputs)
    margins, decided = decisions(time, lclk, plates, [VDD - bit for bit in bits], VDD, 20e-9)
    assert len(wrong_decisions(margins, decided, 3e-3)) == 14


def test_garbled_inputs_fail():
    time, lclk, plates, bits = record([0.3, -0.3])
    with pytest.raises(ValueError):
        decisions(time, lclk, plates, bits[:6], VDD, 20e-9)
    with pytest.raises(ValueError):
        decisions(time, np.zeros(time.size), plates, bits, VDD, 20e-9)
    half = [np.full(time.size, VDD / 2)] + bits[1:]
    with pytest.raises(ValueError):
        decisions(time, lclk, plates, half, VDD, 20e-9)
    with pytest.raises(ValueError):
        wrong_decisions(np.zeros((2, 7)), np.zeros((2, 6), dtype=bool), 3e-3)


def test_overlap_ignores_an_offset_and_finds_a_random_latch():
    margins = np.array([[0.010, 0.3], [0.004, 0.2], [-0.002, 0.1], [-0.030, -0.1]])
    # the first comparator switches 3 mV above its threshold, the second by its input
    decided = np.array([[1, 1], [1, 1], [0, 1], [0, 0]], dtype=bool)
    assert overlap(margins, decided) == pytest.approx([0, 0])
    # a one taken at -30 mV and a zero at +10 mV overlap by 40 mV
    decided = np.array([[0, 1], [1, 1], [0, 1], [1, 0]], dtype=bool)
    assert overlap(margins, decided) == pytest.approx([0.040, 0])
    decided = np.array([[1, 1], [1, 0], [0, 1], [0, 0]], dtype=bool)
    assert overlap(margins, decided) == pytest.approx([0, 0.1])
    with pytest.raises(ValueError):
        overlap(margins, decided[:, :1])


def test_phase1_drift():
    time = np.linspace(0, 1e-6, 1001)
    y1p = 0.9 + 0.1 * np.sin(2e6 * np.pi * time)
    y1n = 1.8 - y1p
    # the p summing node follows y1p less a leak that grows 1 mV a microsecond, the n one is fixed
    sumn = y1p - 0.2 + 1e-3 * time / 1e-6
    sump = y1n + 0.2 + np.zeros(time.size)
    drift = phase1_drift(time, y1p, y1n, sump, sumn, [0.1e-6, 0.5e-6], [0.3e-6, 0.9e-6])
    assert drift == pytest.approx([-0.2e-3, -0.4e-3], abs=1e-9)
    # a leak on the n side shows with the opposite sign
    drift = phase1_drift(time, y1p, y1n, sump + 1e-3 * time / 1e-6, y1p - 0.2, [0.1e-6], [0.3e-6])
    assert drift == pytest.approx([0.2e-3], abs=1e-9)
    with pytest.raises(ValueError):
        phase1_drift(time, y1p, y1n, sump, sumn, [0.3e-6], [0.1e-6])
    with pytest.raises(ValueError):
        phase1_drift(time, y1p, y1n, sump, sumn, [], [])
