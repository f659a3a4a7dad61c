import numpy as np
import pytest

from measure.thresholds import logic_levels, threshold


def test_threshold_known():
    print("threshold 3 mV above 1/7 V on 2 mV steps")
    levels = np.arange(-16, 17, 2) * 1e-3 + 1 / 7
    decisions = (levels > 1 / 7 + 0.003).astype(int)
    found, width = threshold(levels, decisions)
    assert found == pytest.approx(1 / 7 + 0.003, abs=1e-9)
    assert width == pytest.approx(0.002)


def test_threshold_within_a_step():
    print("thresholds anywhere in a step come back within half of it")
    levels = np.arange(-32, 33, 4) * 1e-3
    for true in (-0.0219, -0.0001, 0.0, 0.0031, 0.0299):
        found, width = threshold(levels, (levels > true).astype(int))
        assert abs(found - true) <= width / 2 + 1e-12


def test_threshold_sign_and_scale():
    print("thresholds on either side of zero")
    levels = np.arange(-0.05, 0.051, 0.01)
    assert threshold(levels, (levels > -0.017).astype(int))[0] == pytest.approx(-0.015, abs=1e-9)
    assert threshold(levels, (levels > 0.023).astype(int))[0] == pytest.approx(0.025, abs=1e-9)


def test_unequal_steps():
    print("a transition in the wide gap between two windows")
    levels = np.array([-0.008, -0.004, 0.0, 0.004, 0.008, 0.135, 0.139])
    found, width = threshold(levels, [0, 0, 0, 0, 0, 1, 1])
    assert found == pytest.approx(0.0715)
    assert width == pytest.approx(0.127)


def test_reversed_polarity_fails():
    print("an inverted comparator: 1 below its threshold, 0 above")
    levels = np.arange(-32, 33, 4) * 1e-3
    with pytest.raises(ValueError, match="falls"):
        threshold(levels, (levels < 0.002).astype(int))


def test_stuck_output_fails():
    print("outputs stuck at 0 and at 1")
    levels = np.arange(5) * 1.0
    with pytest.raises(ValueError, match="stays 1"):
        threshold(levels, [1, 1, 1, 1, 1])
    with pytest.raises(ValueError, match="stays 0"):
        threshold(levels, [0, 0, 0, 0, 0])


def test_more_than_one_transition_fails():
    print("a flip back to 0 above the threshold")
    levels = np.arange(10) * 1.0
    with pytest.raises(ValueError):
        threshold(levels, [0, 0, 0, 1, 0, 1, 1, 1, 1, 1])
    with pytest.raises(ValueError):
        threshold(levels, [0, 0, 0, 1, 1, 1, 1, 1, 1, 0])


def test_garbled_fails():
    print("unequal lengths, falling levels, non-logic decisions, nan")
    with pytest.raises(ValueError):
        threshold([0.0, 1.0, 2.0], [0, 1])
    with pytest.raises(ValueError):
        threshold([0.0, 2.0, 1.0], [0, 1, 1])
    with pytest.raises(ValueError):
        threshold([0.0, 1.0, 2.0], [0, 0.5, 1])
    with pytest.raises(ValueError):
        threshold([0.0, np.nan, 2.0], [0, 1, 1])
    with pytest.raises(ValueError):
        logic_levels([0.9], 1.8)
    with pytest.raises(ValueError):
        logic_levels([np.nan], 1.8)


def test_logic_levels():
    print("logic levels against the supply")
    assert list(logic_levels([0.05, 1.75, 1.6, 0.2], 1.8)) == [0, 1, 1, 0]
    assert list(logic_levels([0.05, 1.6], [1.71, 1.89])) == [0, 1]
