# ngspice wrdata reader
import re

import numpy as np


def read_wrdata(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns the scale and a dict of vectors. A name that appears twice in a
    row is a complex vector (real, imaginary).
    """
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if len(header) < 2:
        raise ValueError(f"{path}: no vector names in the first line")
    if not rows:
        raise ValueError(f"{path}: no data rows")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: unparsed data row ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(header):
        raise ValueError(f"{path}: {len(header)} names but rows of other lengths")

    # pair repeated names into complex vectors
    vectors = {}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            vectors[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            vectors[name] = data[:, column]
            column += 1
    return data[:, 0], vectors


def log_figure(path, name):
    """The number on a line "name = number" of a log, such as ngspice's rusage report or a post script's output."""
    with open(path) as handle:
        match = re.search(rf"^{re.escape(name)}\s*=\s*([0-9.eE+-]+)\s*$", handle.read(), re.M)
    if match is None:
        raise ValueError(f"{path}: no number for {name}")
    return float(match.group(1))


def analysis_seconds(path):
    """CPU seconds of a run's analyses, from the rusage report in its ngspice log."""
    return log_figure(path, "Total analysis time (seconds)")


def run_effort(path):
    """Newton iterations of a run's transients and its MOSFET count, from its ngspice log.

    The iterations come from the rusage report, the count from the body resistor list's echo.
    """
    iterations = log_figure(path, "Transient iterations")
    with open(path) as handle:
        mosfets = re.search(r"^body resistors off in ([0-9]+) MOSFETs", handle.read(), re.M)
    if mosfets is None:
        raise ValueError(f"{path}: no MOSFET count")
    return int(iterations), int(mosfets.group(1))
