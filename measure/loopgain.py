# Loop gain figures from AC data
import numpy as np


def loop_figures(freq, loop):
    """DC gain, crossover and phase margin of a return ratio.

    loop is the complex return ratio T(f) of a negative-feedback loop, so it
    is positive and real at low frequency. Raises ValueError when the data
    can't give a phase margin.
    """
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.size < 3 or freq.size != loop.size:
        raise ValueError("loop gain needs at least three points of equal length")
    if not np.all(np.diff(freq) > 0):
        raise ValueError("frequencies must rise")
    if not np.all(np.isfinite(loop)):
        raise ValueError("loop gain holds nan or inf")

    magnitude = np.abs(loop)
    phase = np.degrees(np.unwrap(np.angle(loop)))
    # a return ratio starts near 0 degrees; near 180 the sign is swapped
    if abs(phase[0]) > 45:
        raise ValueError(f"phase at the lowest frequency is {phase[0]:.1f} deg, not a return ratio")
    if magnitude[0] <= 1:
        raise ValueError("loop gain is below one at the lowest frequency")

    # first crossing of unity gain, interpolated in log frequency
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0:
        raise ValueError("loop gain never falls below one")
    k = below[0]
    log_mag = np.log10(magnitude[k - 1:k + 1])
    share = log_mag[0] / (log_mag[0] - log_mag[1])
    log_f = np.log10(freq[k - 1]) + share * (np.log10(freq[k]) - np.log10(freq[k - 1]))
    phase_cross = phase[k - 1] + share * (phase[k] - phase[k - 1])

    return {
        "gain_db": 20 * np.log10(magnitude[0]),
        "ugf_hz": 10 ** log_f,
        "pm_deg": 180 + phase_cross,
    }
