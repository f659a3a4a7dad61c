import numpy as np
import pytest

from measure.settling import settling_time


def exponential(tau, amplitude=1.0, stop=1e-6, points=20001):
    time = np.linspace(0, stop, points)
    return time, amplitude * (1 - np.exp(-time / tau))


def test_exponential_known_answer():
    # 0.05 % of a single pole is tau * ln(2000), 76.0 ns for tau = 10 ns
    time, signal = exponential(10e-9)
    assert settling_time(time, signal, 0.0, 5e-4) == pytest.approx(10e-9 * np.log(2000), rel=2e-3)


def test_falling_step_and_late_start():
    # a negative step from 100 ns gives the same time
    time, signal = exponential(10e-9, amplitude=-0.5)
    shifted = np.where(time < 100e-9, 0.0, np.interp(time - 100e-9, time, signal))
    assert settling_time(time, shifted, 100e-9, 5e-4) == pytest.approx(10e-9 * np.log(2000), rel=3e-3)


def test_ringing_step():
    # underdamped second order: the answer is the last envelope crossing found on a finer grid
    zeta, omega = 0.3, 2 * np.pi * 20e6
    def response(t):
        damped = omega * np.sqrt(1 - zeta**2)
        return 1 - np.exp(-zeta * omega * t) * (np.cos(damped * t) + zeta / np.sqrt(1 - zeta**2) * np.sin(damped * t))
    fine = np.linspace(0, 2e-6, 2000001)
    exact = fine[np.nonzero(np.abs(response(fine) - response(fine[-1])) > 5e-4)[0][-1]]
    time = np.linspace(0, 2e-6, 40001)
    found = settling_time(time, response(time), 0.0, 5e-4)
    assert found == pytest.approx(exact, abs=0.2e-9)
    # the envelope alone would be about 10 ns later than the last crossing
    assert found < np.log(1 / 5e-4) / (zeta * omega)


def test_never_settles():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(ValueError):
        settling_time(time, time * 1e6, 0.0, 5e-4)
    with pytest.raises(ValueError):
        settling_time(time, 1 + 0.01 * np.sin(2 * np.pi * 20e6 * time), 0.0, 5e-4)


def test_garbled_input():
    time, signal = exponential(10e-9, points=101)
    bad = signal.copy()
    bad[50] = np.nan
    with pytest.raises(ValueError):
        settling_time(time, bad, 0.0, 5e-4)
    with pytest.raises(ValueError):
        settling_time(time[::-1], signal, 0.0, 5e-4)
    with pytest.raises(ValueError):
        settling_time(time, signal[:-1], 0.0, 5e-4)
    with pytest.raises(ValueError):
        settling_time(time, signal, 2e-6, 5e-4)
    with pytest.raises(ValueError):
        settling_time(time, np.zeros_like(time), 0.0, 5e-4)
