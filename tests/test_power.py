import numpy as np
import pytest

from measure.power import average_power


def test_constant_current():
    time = np.array([0.0, 1e-6, 3e-6, 4e-6])
    assert average_power(time, np.full(4, 1e-3), 1.8, 0.5e-6, 3.5e-6) == pytest.approx(1.8e-3)


def test_pulse_current_on_uneven_steps():
    # 10 mA for the first quarter of the window, nothing after
    time = np.array([0.0, 1e-9, 1e-6, 1.000001e-6, 4e-6])
    current = np.array([10e-3, 10e-3, 10e-3, 0.0, 0.0])
    assert average_power(time, current, 1.0, 0.0, 4e-6) == pytest.approx(2.5e-3, rel=1e-4)


def test_window_and_garbled_input_fail():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        average_power(time, np.ones(11), 1.8, 0.0, 2e-6)
    with pytest.raises(ValueError):
        average_power(time, np.ones(11), 1.8, 0.5e-6, 0.5e-6)
    current = np.ones(11)
    current[4] = np.nan
    with pytest.raises(ValueError):
        average_power(time, current, 1.8, 0.0, 1e-6)
