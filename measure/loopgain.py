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


def held_gain_db(target, states, tolerance=0.01):
    """Smallest gain in dB of op-amp states with their output held at +target or -target.

    states maps a name to (sign, held output, complex gain at a low frequency). Each held
    output must lie within tolerance * target of sign * target, and each gain must be finite,
    positive and nearly real, or the state did not reach the level it stands for.
    """
    if not np.isfinite(target) or target <= 0:
        raise ValueError(f"target {target} is not a positive level")
    if not states:
        raise ValueError("no held states")
    worst = None
    for name, (sign, held, gain) in states.items():
        if not np.isfinite(held) or abs(held - sign * target) > tolerance * target:
            raise ValueError(f"{name}: output held at {held} V, not at {sign * target} V")
        if not np.isfinite(gain) or gain.real <= 0 or abs(gain.imag) > gain.real:
            raise ValueError(f"{name}: gain {gain} is not a positive real number")
        gain_db = 20 * np.log10(abs(gain))
        if worst is None or gain_db < worst:
            worst = gain_db
    return worst
