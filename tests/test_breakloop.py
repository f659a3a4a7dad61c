import numpy as np
import pytest

from measure.breakloop import double_injection
from measure.loopgain import loop_figures


def injections(freq, gain, beta, z_amp, z_net):
    # amplifier: source gain*v_in behind z_amp; network: z_net to ground, v_in = -beta*v_node
    # voltage run: v_net = v_amp + 1
    v_net = 1 / (1 - (-gain * beta - z_amp / z_net))
    v_amp = v_net - 1
    # current run: unit current into the joined node
    v_node = 1 / (1 / z_net + (1 + gain * beta) / z_amp)
    i_net = v_node / z_net
    i_amp = 1 - i_net
    return v_amp, v_net, i_amp, i_net


def test_loaded_loop_exact():
    # 60 dB, 1 kHz pole, beta 0.5, 1 Mohm output against a 1 pF network
    freq = np.logspace(3, 9, 601)
    s = 2j * np.pi * freq
    gain = 1000 / (1 + s / (2 * np.pi * 1e3))
    z_amp = 1e6 * np.ones_like(s)
    z_net = 1 / (s * 1e-12)
    ratio = double_injection(*injections(freq, gain, 0.5, z_amp, z_net))
    expected = gain * 0.5 * z_net / (z_net + z_amp)
    assert np.allclose(ratio, expected, rtol=1e-9)


def test_known_margin_through_loopgain():
    # two poles, the second at 100 MHz, with a stiff amplifier output
    freq = np.logspace(1, 10, 1801)
    s = 2j * np.pi * freq
    gain = 1e4 / ((1 + s / (2 * np.pi * 1e3)) * (1 + s / (2 * np.pi * 100e6)))
    ratio = double_injection(*injections(freq, gain, 1.0, 1e-3 * np.ones_like(s), 1e6 * np.ones_like(s)))
    figures = loop_figures(freq, ratio)
    assert figures["gain_db"] == pytest.approx(80, abs=0.1)
    assert figures["ugf_hz"] == pytest.approx(9.95e6, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(180 - 90 - np.degrees(np.arctan(9.95e6 / 100e6)), abs=0.5)


def test_swapped_current_sign_is_wrong():
    freq = np.logspace(3, 9, 61)
    s = 2j * np.pi * freq
    v_amp, v_net, i_amp, i_net = injections(freq, 100 / (1 + s / 1e4), 1.0, 1e3 * np.ones_like(s), 1e6 * np.ones_like(s))
    good = double_injection(v_amp, v_net, i_amp, i_net)
    swapped = double_injection(v_amp, v_net, -i_amp, i_net)
    assert not np.allclose(good, swapped, rtol=0.1)


def test_garbled_input_fails():
    with pytest.raises(ValueError):
        double_injection([1, 2], [1], [1, 2], [1, 2])
    with pytest.raises(ValueError):
        double_injection([1, np.nan], [1, 1], [1, 1], [1, 1])
    with pytest.raises(ValueError):
        double_injection([], [], [], [])
    with pytest.raises(ValueError):
        double_injection([1.0], [0.0], [1.0], [1.0])
