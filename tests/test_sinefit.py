import numpy as np
import pytest

from measure.sinefit import amplitude_error_db, fit_sine


def test_known_sine():
    n = np.arange(256)
    samples = 0.5 * np.sin(2 * np.pi * n / 128 + 0.3) + 0.02
    amplitude, _, offset = fit_sine(samples, 1 / 128)
    assert amplitude == pytest.approx(0.5, rel=1e-9)
    assert offset == pytest.approx(0.02, abs=1e-9)


def test_noise_and_quantisation_average_out():
    generator = np.random.default_rng(1)
    n = np.arange(4096)
    samples = np.round(7 * (0.5 * np.sin(2 * np.pi * 5 * n / 4096) + 0.05 * generator.standard_normal(4096))) / 7
    amplitude, _, _ = fit_sine(samples, 5 / 4096)
    assert amplitude == pytest.approx(0.5, rel=0.01)


def test_wrong_frequency_reads_low():
    n = np.arange(256)
    samples = 0.5 * np.sin(2 * np.pi * n / 128)
    amplitude, _, _ = fit_sine(samples, 2 / 128)
    assert amplitude < 0.1


def test_amplitude_error_sign_and_size():
    assert amplitude_error_db(1.0, 0.5) == pytest.approx(6.0206, abs=1e-3)
    assert amplitude_error_db(0.5, 1.0) == pytest.approx(-6.0206, abs=1e-3)
    with pytest.raises(ValueError):
        amplitude_error_db(0.0, 1.0)


def test_garbled_input_fails():
    samples = np.sin(np.arange(64) / 10.0)
    samples[3] = np.nan
    with pytest.raises(ValueError):
        fit_sine(samples, 0.01)
    with pytest.raises(ValueError):
        fit_sine(np.ones(4), 0.1)
    with pytest.raises(ValueError):
        fit_sine(np.ones(64), 0.6)
