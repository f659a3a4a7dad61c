# Edge times of clock waveforms
import numpy as np


def crossings(time, wave, level, rising):
    """Times where wave crosses level, rising or falling, interpolated linearly."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.size < 2 or time.size != wave.size:
        raise ValueError("a waveform needs at least two points of equal length")
    if not np.all(np.isfinite(wave)):
        raise ValueError("waveform holds nan or inf")
    above = wave > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + share * (time[index + 1] - time[index])


def first_after(times, start):
    """The first time in times that is not before start."""
    later = times[times >= start]
    if later.size == 0:
        raise ValueError(f"no edge after {start * 1e9:.1f} ns")
    return later[0]


def phase_timing(time, waves, vdd):
    """Delays and gaps of the phase nets over one clock cycle.

    waves maps net names (phi1, p1, p1b, p1d, p1db, the same for phase 2,
    and lclk) to waveforms that start just before a rising edge of phi1 and
    cover a full cycle after it. Times are returned in ns.
    """
    needed = ["phi1", "phi2", "p1", "p1b", "p1d", "p1db", "p2", "p2b", "p2d", "p2db", "lclk"]
    missing = [name for name in needed if name not in waves]
    if missing:
        raise ValueError("missing waveforms: " + ", ".join(missing))
    if not vdd > 0:
        raise ValueError("supply must be positive")
    half = vdd / 2

    def edge(name, rising, start):
        return first_after(crossings(time, waves[name], half, rising), start)

    # anchor on the first phi1 rise and the phase 2 pulse after it
    phi1_rise = edge("phi1", True, time[0])
    p1_rise = edge("p1", True, phi1_rise)
    p1_fall = edge("p1", False, p1_rise)
    p2_rise = edge("p2", True, p1_fall)
    p2_fall = edge("p2", False, p2_rise)
    next_p1_rise = edge("p1", True, p2_fall)
    p1d_rise = edge("p1d", True, phi1_rise)
    p1d_fall = edge("p1d", False, p1d_rise)
    p2d_rise = edge("p2d", True, p1d_fall)
    p2d_fall = edge("p2d", False, p2d_rise)
    next_p1d_rise = edge("p1d", True, p2d_fall)
    lclk_rise = edge("lclk", True, phi1_rise)
    lclk_fall = edge("lclk", False, lclk_rise)

    # complements against their true phases
    skews = [
        edge("p1b", False, phi1_rise) - p1_rise,
        edge("p1b", True, p1_rise) - p1_fall,
        edge("p2b", False, p1_fall) - p2_rise,
        edge("p2b", True, p2_rise) - p2_fall,
        edge("p1db", False, phi1_rise) - p1d_rise,
        edge("p1db", True, p1d_rise) - p1d_fall,
        edge("p2db", False, p1d_fall) - p2d_rise,
        edge("p2db", True, p2d_rise) - p2d_fall,
    ]

    # slowest 10 to 90 % edge of the phase nets
    transitions = []
    for name in needed[2:10]:
        for rising in (True, False):
            start = edge(name, rising, phi1_rise)
            low = crossings(time, waves[name], 0.1 * vdd, rising)
            high = crossings(time, waves[name], 0.9 * vdd, rising)
            if rising:
                transitions.append(first_after(high, start) - low[low <= start][-1])
            else:
                transitions.append(first_after(low, start) - high[high <= start][-1])

    gaps = [
        p2_rise - p1_fall,
        next_p1_rise - p2_fall,
        p2d_rise - p1d_fall,
        next_p1d_rise - p2d_fall,
        p2_rise - p1d_fall,
        next_p1_rise - p2d_fall,
    ]
    bottom_fall = [p1d_fall - p1_fall, p2d_fall - p2_fall]
    bottom_rise = [p1d_rise - p1_rise, p2d_rise - p2_rise]

    return {
        "gap_min_ns": min(gaps) * 1e9,
        "bottom_delay_ns": min(bottom_fall) * 1e9,
        "bottom_delay_max_ns": max(bottom_fall) * 1e9,
        "bottom_rise_ns": min(bottom_rise) * 1e9,
        "lclk_delay_ns": (lclk_rise - phi1_rise) * 1e9,
        "lclk_high_ns": (lclk_fall - lclk_rise) * 1e9,
        "skew_max_ns": max(abs(value) for value in skews) * 1e9,
        "edge_max_ns": max(transitions) * 1e9,
    }


def all_edges(time, waves, level):
    """Every crossing of level by any of the waveforms, rising or falling, in time order."""
    if not waves:
        raise ValueError("no waveforms")
    return np.sort(np.concatenate([
        np.concatenate([crossings(time, wave, level, rising=True), crossings(time, wave, level, rising=False)])
        for wave in waves]))
