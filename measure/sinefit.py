# Sine fit at a known frequency
import numpy as np


def fit_sine(samples, cycles_per_sample):
    """Least-squares fit of a cos + b sin + c at a known normalised frequency.

    Returns amplitude, phase in radians and offset.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.size < 8:
        raise ValueError("a sine fit needs at least eight samples")
    if not np.all(np.isfinite(samples)):
        raise ValueError("samples hold nan or inf")
    if not 0 < cycles_per_sample < 0.5:
        raise ValueError("frequency must lie between 0 and half the sample rate")
    if samples.size * cycles_per_sample < 1:
        raise ValueError("the record holds less than one period")

    angle = 2 * np.pi * cycles_per_sample * np.arange(samples.size)
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones(samples.size)])
    (a, b, c), *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return np.hypot(a, b), np.arctan2(-b, a), c


def amplitude_error_db(measured, reference):
    """Amplitude of a fit against a reference, in dB."""
    if measured <= 0 or reference <= 0:
        raise ValueError("amplitudes must be positive")
    return 20 * np.log10(measured / reference)
