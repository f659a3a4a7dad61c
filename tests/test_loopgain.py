import numpy as np
import pytest

from measure.loopgain import held_gain_db, loop_figures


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


def held_states(first, second):
    return {"phase 2, y1 p": (1, 0.9801, complex(first, -2.0)), "phase 1, y1 n": (-1, -0.9799, complex(second, 1.5))}


def test_held_gain_takes_the_smaller():
    # 2000 and 3000 are 66.02 and 69.54 dB; the smaller must win in either order
    assert held_gain_db(0.98, held_states(2000, 3000)) == pytest.approx(66.02, abs=0.01)
    assert held_gain_db(0.98, held_states(3000, 2000)) == pytest.approx(66.02, abs=0.01)


def test_held_gain_off_level_fails():
    # an output held at zero or at the other sign did not reach the peak
    states = held_states(2000, 3000)
    states["phase 2, y1 p"] = (1, 0.0, complex(2000, 0))
    with pytest.raises(ValueError):
        held_gain_db(0.98, states)
    states["phase 2, y1 p"] = (1, -0.98, complex(2000, 0))
    with pytest.raises(ValueError):
        held_gain_db(0.98, states)


def test_held_gain_garbled_fails():
    for gain in (complex(-2000, 0), complex(np.nan, 0), complex(10, 200)):
        states = held_states(2000, 3000)
        states["phase 1, y1 n"] = (-1, -0.98, gain)
        with pytest.raises(ValueError):
            held_gain_db(0.98, states)
    with pytest.raises(ValueError):
        held_gain_db(0.98, {})
    with pytest.raises(ValueError):
        held_gain_db(float("nan"), held_states(2000, 3000))
