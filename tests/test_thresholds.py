import numpy as np
import pytest

from measure.thresholds import logic_levels, threshold


def test_threshold_known():
    levels = np.arange(-16, 17, 2) * 1e-3 + 1 / 7
    decisions = (levels > 1 / 7 + 0.003).astype(int)
    # flips between +2 and +4 mV, so the estimate is +3 mV
    assert threshold(levels, decisions) == pytest.approx(1 / 7 + 0.003, abs=1e-9)


def test_threshold_sign_and_scale():
    levels = np.arange(-0.05, 0.051, 0.01)
    assert threshold(levels, (levels > -0.02).astype(int)) == pytest.approx(-0.025, abs=1e-9)
    assert threshold(levels, (levels > 0.02).astype(int)) == pytest.approx(0.015, abs=1e-9)


def test_noisy_edge_counts_zeros():
    levels = np.arange(10) * 1.0
    decisions = [0, 0, 0, 1, 0, 1, 1, 1, 1, 1]
    assert threshold(levels, decisions) == pytest.approx(3.5)


def test_no_crossing_fails():
    levels = np.arange(5) * 1.0
    with pytest.raises(ValueError):
        threshold(levels, [1, 1, 1, 1, 1])
    with pytest.raises(ValueError):
        threshold(levels, [0, 0, 0, 0, 0])


def test_garbled_fails():
    with pytest.raises(ValueError):
        threshold([0.0, 1.0, 2.0], [0, 1])
    with pytest.raises(ValueError):
        threshold([0.0, 2.0, 1.0], [0, 1, 1])
    with pytest.raises(ValueError):
        threshold([0.0, 1.0, 2.0], [0, 0.5, 1])
    with pytest.raises(ValueError):
        logic_levels([0.9], 1.8)


def test_logic_levels():
    assert list(logic_levels([0.05, 1.75, 1.6, 0.2], 1.8)) == [0, 1, 1, 0]
