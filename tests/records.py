"""Synthetic ngspice records for the post-script tests"""
import numpy as np


def write_wrdata(path, scale_name, scale, vectors):
    """Write vectors as wrdata with wr_singlescale and wr_vecnames; a complex vector takes two columns."""
    names, columns = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in vectors.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            columns += [values.real, values.imag]
        else:
            names.append(name)
            columns.append(values.astype(float))
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in rows:
            handle.write(" " + " ".join(f"{value:.12e}" for value in row) + "\n")


def garble(path, line=10):
    """Replace one number of a record by a word, as a broken write would leave it."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    words = lines[line].split()
    words[1] = "x" + words[1]
    lines[line] = " ".join(words)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
