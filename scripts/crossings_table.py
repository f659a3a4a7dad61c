#!/usr/bin/env python3
"""Crossings table"""
import csv
import sys
import tomllib
from pathlib import Path


def load_rows(config):
    """Collect every row's limits from a configuration and the files it includes."""
    rows = {}
    data = tomllib.loads(Path(config).read_text())
    includes = data.get("include", [])
    for name in [includes] if isinstance(includes, str) else includes:
        rows.update(load_rows(name))
    for row in data.get("spec", []):
        rows[row["name"]] = {"min": row.get("min"), "max": row.get("max"), "unit": row.get("unit", ""),
                             "at": bool(row.get("at"))}
    return rows


def read_values(paths):
    values = {}
    for path in paths:
        with open(path, newline="") as handle:
            for record in csv.DictReader(handle):
                values[(record["row"], record["where"])] = float(record["value"])
    if not values:
        raise SystemExit("no figures in " + ", ".join(map(str, paths)))
    return values


def limit_text(limits):
    parts = []
    if limits["min"] is not None:
        parts.append(f"at least {limits['min']}")
    if limits["max"] is not None:
        parts.append(f"at most {limits['max']}")
    return " and ".join(parts)


def outside(value, limits):
    return ((limits["min"] is not None and value < limits["min"])
            or (limits["max"] is not None and value > limits["max"]))


def table(values, rows, corners):
    lines = ["| Row | Limit | Unit | " + " | ".join(corners) + " |",
             "|---|---|---|" + "---|" * len(corners)]
    misses = []
    own = []
    for name in sorted({row for row, _ in values}):
        limits = rows.get(name)
        if limits is None:
            raise SystemExit(f"row {name} has no limits in the configuration")
        # skip rows that run at their own temperature, supply or parameters
        if limits["at"]:
            own.append(name)
            continue
        cells = []
        for corner in corners:
            value = values.get((name, corner))
            if value is None:
                cells.append("not run")
                continue
            text = f"{value:.4g}"
            if outside(value, limits):
                text += " (outside)"
                misses.append(f"{name} at {corner}: {value:.4g} {limits['unit']} ({limit_text(limits)})")
            cells.append(text)
        lines.append(f"| {name} | {limit_text(limits)} | {limits['unit']} | " + " | ".join(cells) + " |")
    if own:
        lines.append("")
        lines.append("Rows that set their own conditions (" + ", ".join(own) + ") are left out, because each crossing "
                     "sets the temperature and supply itself.")
    return lines, misses


def main():
    if len(sys.argv) < 5:
        raise SystemExit("usage: crossings_table.py CONFIG HEADER CORNERS VALUES.csv ...")
    config, header, corners = sys.argv[1], sys.argv[2], sys.argv[3].split(",")
    print(f"crossings_table: reading {len(sys.argv) - 4} value files", file=sys.stderr)
    lines, misses = table(read_values(sys.argv[4:]), load_rows(config), corners)
    print(Path(header).read_text().rstrip() + "\n")
    print("\n".join(lines))
    print("\nFigures outside their row:\n")
    print("\n".join(f"- {miss}" for miss in misses) if misses else "None.")


if __name__ == "__main__":
    main()
