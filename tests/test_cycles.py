import numpy as np
import pytest

from measure.cycles import sample, step_errors, worst


def test_sample_interpolates():
    time = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 2.0, 0.0])
    assert sample(time, values, [0.5, 1.5]) == pytest.approx([1.0, 1.0])
    assert sample(time, values, 1.0) == pytest.approx([2.0])


def test_sample_outside_fails():
    with pytest.raises(ValueError):
        sample([0.0, 1.0], [0.0, 1.0], [1.5])
    with pytest.raises(ValueError):
        sample([1.0, 0.0], [0.0, 1.0], [0.5])
    with pytest.raises(ValueError):
        sample([0.0, 1.0], [0.0, np.nan], [0.5])
    with pytest.raises(ValueError):
        sample([0.0, 1.0, 2.0], [0.0, 1.0], [0.5])


def test_ideal_steps_have_no_error():
    # y1 = -0.2 V, codes 1 7 0 4 2, vref 8/7 V
    codes = np.array([1, 7, 0, 4, 2])
    steps = -0.2 - (2 * codes - 7) / 7
    ends = np.concatenate([[0.0], np.cumsum(steps)])
    errors = step_errors(ends, np.full(5, -0.2), np.full(5, 8 / 7), codes)
    assert errors == pytest.approx(np.zeros(5), abs=1e-12)


def test_half_weight_dac_is_caught():
    # a DAC2 of half weight: the k = 0 step of 0.8 V reads 0.3 V short
    ends = np.array([0.0, -0.2 + 0.5])
    errors = step_errors(ends, [-0.2], [8 / 7], [0])
    assert errors[0] == pytest.approx(-0.5, abs=1e-12)


def test_swapped_dac_sign_is_caught():
    # k = 7 with the DAC sign swapped gives +0.8 V instead of -1.2 V
    errors = step_errors([0.0, 0.8], [-0.2], [8 / 7], [7])
    assert errors[0] == pytest.approx(2.0)


def test_worst_in_both_orders():
    assert worst([0.001, -0.003]) == pytest.approx(0.003)
    assert worst([-0.003, 0.001]) == pytest.approx(0.003)


def test_garbled_steps_fail():
    with pytest.raises(ValueError):
        step_errors([0.0, 1.0], [0.1, 0.2], [1.0], [3])
    with pytest.raises(ValueError):
        step_errors([0.0, 1.0], [0.1], [1.0], [8])
    with pytest.raises(ValueError):
        step_errors([0.0, 1.0], [0.1], [1.0], [2.5])
    with pytest.raises(ValueError):
        worst([])
    with pytest.raises(ValueError):
        worst([np.nan])
