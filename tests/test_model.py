import numpy as np
import pytest

from model.loop import IdealLoop, flash
from model.randomizer import FEEDBACK, MODE_CALIBRATE, MODE_OFF, MODE_ON, Randomizer, butterfly, lfsr_next


def polynomial_mod(value, modulus):
    degree = modulus.bit_length() - 1
    while value.bit_length() - 1 >= degree:
        value ^= modulus << (value.bit_length() - 1 - degree)
    return value


def power_of_x(exponent, modulus):
    result, base = 1, 2
    while exponent:
        if exponent & 1:
            result = polynomial_mod(_multiply(result, base), modulus)
        base = polynomial_mod(_multiply(base, base), modulus)
        exponent >>= 1
    return result


def _multiply(a, b):
    product = 0
    while b:
        if b & 1:
            product ^= a
        a <<= 1
        b >>= 1
    return product


def test_register_has_full_period():
    # the step multiplies by x modulo x^24 + the constant, so the period is the order of x
    modulus = (1 << 24) | FEEDBACK
    period = (1 << 24) - 1
    assert power_of_x(period, modulus) == 1
    for prime in (3, 5, 7, 13, 17, 241):
        assert power_of_x(period // prime, modulus) != 1


def test_step_is_shift_and_fold():
    assert lfsr_next(0x000001) == 0x000002
    assert lfsr_next(0x800000) == FEEDBACK
    assert lfsr_next(0x800001) == FEEDBACK ^ 0x000002


def test_modes():
    randomizer = Randomizer()
    randomizer.clock(MODE_OFF)
    assert randomizer.select(MODE_OFF) == 0
    start = randomizer.state
    for _ in range(127):
        randomizer.clock(MODE_CALIBRATE)
    assert randomizer.state == start
    randomizer.clock(MODE_CALIBRATE)
    assert randomizer.state == lfsr_next(start)
    randomizer.clock(MODE_ON)
    assert randomizer.state == lfsr_next(lfsr_next(start))


def test_butterfly_stages():
    lines = list(range(8))
    assert butterfly(lines, 0) == lines
    assert butterfly(lines, 0b0000_0000_0001) == [1, 0, 2, 3, 4, 5, 6, 7]
    assert butterfly(lines, 0b0000_0001_0000) == [2, 1, 0, 3, 4, 5, 6, 7]
    assert butterfly(lines, 0b0001_0000_0000) == [4, 1, 2, 3, 0, 5, 6, 7]
    assert butterfly(lines, 0b1000_0000_0000) == [0, 1, 2, 7, 4, 5, 6, 3]
    # stage 0 acts first: swap (0,1), then (0,2)
    assert butterfly(lines, 0b0000_0001_0001) == [2, 0, 1, 3, 4, 5, 6, 7]


def test_flash_thresholds():
    assert sum(flash(0.0 + 1e-9)) == 4
    assert sum(flash(-1e-9)) == 3
    assert sum(flash(3 / 7 + 1e-9)) == 7
    assert sum(flash(-3 / 7 - 1e-9)) == 0


def test_ideal_loop_sqnr():
    # -1 dBFS at a bin near 1 kHz: the plan's 93.7 dB
    fs, n = 2.56e6, 1 << 15
    fin = round(1e3 * n / fs) * fs / n
    x = 10 ** (-1 / 20) * np.sin(2 * np.pi * fin * np.arange(n) / fs)
    _, v, y1 = IdealLoop().run(x)
    spectrum = np.abs(np.fft.rfft(v * np.hanning(n))) ** 2
    band = np.fft.rfftfreq(n, 1 / fs) <= 20e3
    peak = int(np.argmax(spectrum))
    signal = spectrum[peak - 2:peak + 3].sum()
    noise = spectrum[band][3:].sum() - signal
    assert 10 * np.log10(signal / noise) == pytest.approx(93.7, abs=1.0)
    assert np.abs(y1).max() == pytest.approx(1.03, abs=0.03)


def test_mismatch_is_shaped_only_with_randomizer():
    # unequal units: randomizer off leaves harmonics that on removes
    weights = 1 + 0.002 * np.array([1, -1, 2, -2, 0.5, -0.5, 1.5, -1.5])
    fs, n = 2.56e6, 1 << 14
    fin = 5 * fs / n
    x = 0.8 * np.sin(2 * np.pi * fin * np.arange(n) / fs)
    harmonic = {}
    for mode in (MODE_OFF, MODE_ON):
        _, v, _ = IdealLoop(weights=weights, mode=mode).run(x)
        spectrum = np.abs(np.fft.rfft(v * np.hanning(n))) ** 2
        harmonic[mode] = spectrum[15 - 1:15 + 2].sum() / spectrum[5 - 1:5 + 2].sum()
    assert harmonic[MODE_ON] < harmonic[MODE_OFF] / 10
