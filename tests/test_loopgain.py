import numpy as np
import pytest

from measure.loopgain import loop_figures


def two_pole(freq, dc_gain, p1, p2):
    s = 1j * freq
    return dc_gain / ((1 + s / p1) * (1 + s / p2))


def test_two_pole_known_margin():
    # dc 1000, poles 1 kHz and 10 MHz: crossover near 1 MHz, margin about 84 deg
    freq = np.logspace(0, 9, 901)
    figures = loop_figures(freq, two_pole(freq, 1000, 1e3, 10e6))
    exact_ugf = 0.99508e6
    assert figures["gain_db"] == pytest.approx(60, abs=0.01)
    assert figures["ugf_hz"] == pytest.approx(exact_ugf, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(180 - 90 - np.degrees(np.arctan(exact_ugf / 10e6)), abs=0.2)


def test_second_pole_at_crossover_gives_45():
    # with p2 placed at the crossover the margin is close to 45 deg
    freq = np.logspace(0, 9, 2001)
    figures = loop_figures(freq, two_pole(freq, 1e4, 100, 0.7071e6))
    assert figures["pm_deg"] == pytest.approx(45, abs=1.5)


def test_sign_swapped_fails():
    freq = np.logspace(0, 9, 101)
    with pytest.raises(ValueError):
        loop_figures(freq, -two_pole(freq, 1000, 1e3, 10e6))


def test_never_crosses_fails():
    freq = np.logspace(0, 3, 31)
    with pytest.raises(ValueError):
        loop_figures(freq, two_pole(freq, 1000, 1e3, 10e6))


def test_garbled_input_fails():
    freq = np.logspace(0, 9, 101)
    loop = two_pole(freq, 1000, 1e3, 10e6)
    loop[50] = np.nan
    with pytest.raises(ValueError):
        loop_figures(freq, loop)
    with pytest.raises(ValueError):
        loop_figures(freq[::-1], loop)
