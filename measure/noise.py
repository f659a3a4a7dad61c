# Noise figures from ngspice .noise results
import re

import numpy as np

BOLTZMANN = 1.380649e-23


def read_raw(path):
    """Read an ASCII rawfile of one real plot into a dict of vectors."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    count = points = None
    names = []
    values = None
    for index, line in enumerate(lines):
        if line.startswith("Flags:") and "complex" in line:
            raise ValueError(f"{path}: complex plot, expected a noise plot")
        if line.startswith("No. Variables:"):
            count = int(line.split(":")[1])
        elif line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            names = [entry.split()[1] for entry in lines[index + 1:index + 1 + count]]
        elif line.startswith("Values:"):
            values = " ".join(lines[index + 1:]).split()
            break
    if count is None or points is None or len(names) != count or values is None:
        raise ValueError(f"{path}: not an ASCII rawfile")
    try:
        data = np.array(values, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed value ({error})") from None
    if data.size != points * (count + 1):
        raise ValueError(f"{path}: {data.size} values for {points} points of {count} vectors")
    data = data.reshape(points, count + 1)[:, 1:]
    return {name: data[:, column] for column, name in enumerate(names)}


def instance_density(vectors, instance):
    """Output noise density of every device inside one instance path.

    Sums the per-device totals that ngspice writes with a points-per-summary
    argument (onoise.m.PATH.MODEL for MOSFETs, onoise_r.PATH.rbody and
    .rhead for the kit's poly resistors).
    """
    prefix = re.escape(instance)
    pattern = re.compile(rf"^(onoise\.m\.{prefix}\.\S+\.m[a-z0-9_]+|onoise_r\.{prefix}\.\S+\.(rbody|rhead))$")
    power = None
    for name, density in vectors.items():
        if pattern.match(name):
            power = density**2 if power is None else power + density**2
    if power is None:
        raise ValueError(f"no device noise found under {instance}")
    return np.sqrt(power)


def _check(freq, density):
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise ValueError("frequency and density must be equal arrays of two or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise ValueError("frequency or density holds nan or inf")
    if freq[0] <= 0 or not np.all(np.diff(freq) > 0):
        raise ValueError("frequencies must be positive and rise")
    if np.any(density < 0):
        raise ValueError("a noise density is negative")
    return freq, density


def _power(f_low, f_high, p_low, p_high):
    # exact integral of a power law through two points of a power spectrum
    if p_low == 0 or p_high == 0:
        return 0.5 * (p_low + p_high) * (f_high - f_low)
    slope = np.log(p_high / p_low) / np.log(f_high / f_low)
    if abs(slope + 1) < 1e-9:
        return p_low * f_low * np.log(f_high / f_low)
    return p_low * f_low / (slope + 1) * ((f_high / f_low) ** (slope + 1) - 1)


def band_rms(freq, density, low=None, high=None):
    """RMS of a noise density (V/sqrt(Hz)) between two frequencies.

    Between points the power spectrum is taken as a power law, which is
    exact for white and 1/f segments. Without limits the whole record is used.
    """
    freq, density = _check(freq, density)
    low = freq[0] if low is None else low
    high = freq[-1] if high is None else high
    if not freq[0] <= low < high <= freq[-1] * (1 + 1e-12):
        raise ValueError(f"band {low} to {high} Hz lies outside the record {freq[0]} to {freq[-1]} Hz")
    high = min(high, freq[-1])
    power = density**2
    log_f = np.log(freq)

    # interpolate the band edges in log-log
    def at(f):
        positive = np.maximum(power, 1e-300)
        return float(np.exp(np.interp(np.log(f), log_f, np.log(positive))))

    inside = (freq > low) & (freq < high)
    grid = np.concatenate([[low], freq[inside], [high]])
    values = np.concatenate([[at(low)], power[inside], [at(high)]])
    total = sum(_power(grid[k], grid[k + 1], values[k], values[k + 1]) for k in range(grid.size - 1))
    return float(np.sqrt(total))


def ktc_rms(capacitance, temp_c, osr):
    """In-band kT/C of a differential two-phase sampler, sqrt(4kT/(C OSR))."""
    if not (capacitance > 0 and osr > 0 and temp_c > -273.15):
        raise ValueError("capacitance, OSR and absolute temperature must be positive")
    return float(np.sqrt(4 * BOLTZMANN * (temp_c + 273.15) / (capacitance * osr)))


def root_sum_square(*values):
    """Root sum square of independent noise figures."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise ValueError("noise figures must be finite and not negative")
    return float(np.sqrt(np.sum(values**2)))
