import numpy as np
import pytest

import model.loop
from model.loop import IdealLoop


def sqnr_db(errors):
    """SQNR of the ideal loop at -1 dBFS near 1 kHz with the flash thresholds moved by errors."""
    fs, n = 2.56e6, 1 << 15
    fin = round(1e3 * n / fs) * fs / n
    x = 10 ** (-1 / 20) * np.sin(2 * np.pi * fin * np.arange(n) / fs)
    thresholds = [(i - 3) / 7 + error for i, error in enumerate(errors)]
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(model.loop, "THRESHOLDS", thresholds)
        _, v, _ = IdealLoop().run(x)
    spectrum = np.abs(np.fft.rfft(v * np.hanning(n))) ** 2
    band = np.fft.rfftfreq(n, 1 / fs) <= 20e3
    peak = int(np.argmax(spectrum))
    signal = spectrum[peak - 2:peak + 3].sum()
    noise = spectrum[band][3:].sum() - signal
    return 10 * np.log10(signal / noise)


def test_threshold_errors_of_16_mv():
    print("thresholds 16 mV off, alternating and at random")
    assert sqnr_db(0.016 * (-1.0) ** np.arange(7)) > 90
    draws = np.random.default_rng(1).normal(0, 0.016, (4, 7))
    for errors in draws:
        print(f"errors {np.round(errors * 1e3, 1)} mV")
        assert sqnr_db(errors) > 90


def test_thresholds_reach_the_loop():
    print("thresholds 70 mV off, alternating, cost more than 5 dB")
    assert sqnr_db(np.zeros(7)) == pytest.approx(93.5, abs=0.5)
    assert sqnr_db(0.07 * (-1.0) ** np.arange(7)) < 88.5
