import os
import sys

import numpy as np
import pytest

from measure.meancode import mean_code_error
from model.loop import IdealLoop

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))

from mod_post import DC_AVERAGE, DC_SETTLE  # noqa: E402

INPUTS = [-0.6, 0.05, 0.85]


@pytest.mark.parametrize("vin", INPUTS)
def test_ideal_loop_settled_within_1mv(vin):
    _, levels, _ = IdealLoop().run(np.full(DC_SETTLE + DC_AVERAGE, vin))
    error_mv = 10 * mean_code_error(levels, vin, settle=DC_SETTLE, average=DC_AVERAGE)
    assert abs(error_mv) <= 1.0


def test_settle_count_reaches_the_steady_error():
    # worst boxcar error over the input range, after each settle count
    inputs = np.linspace(-0.9, 0.9, 37)
    runs = [(vin, IdealLoop().run(np.full(96 + DC_AVERAGE, vin))[1]) for vin in inputs]

    def worst_mv(settle):
        return max(abs(10 * mean_code_error(levels, vin, settle, DC_AVERAGE)) for vin, levels in runs)

    steady = max(worst_mv(settle) for settle in (32, 64, 96))
    assert worst_mv(DC_SETTLE) <= steady
    # from reset, the first cycle alone is still far off
    assert worst_mv(0) > 2 * steady


def test_removing_the_settling_brings_back_the_large_error():
    errors = []
    for vin in INPUTS:
        _, levels, _ = IdealLoop().run(np.full(160, vin))
        errors.append(abs(mean_code_error(levels, vin, settle=0, average=128)))
    assert max(errors) > 0.5


def test_known_window_and_sign():
    # 10 cycles of junk, then alternating levels with mean 0.1
    levels = np.concatenate([np.full(10, 5.0), np.tile([0.3, -0.1], 64)])
    assert mean_code_error(levels, 0.0, settle=10, average=128) == pytest.approx(10.0)
    assert mean_code_error(levels, 0.2, settle=10, average=128) == pytest.approx(-10.0)


def test_short_record_fails():
    with pytest.raises(ValueError):
        mean_code_error(np.zeros(100), 0.0, settle=32, average=128)
    with pytest.raises(ValueError):
        mean_code_error(np.zeros(200), 0.0, settle=32, average=0)
