#!/usr/bin/env python3
# ======================================================================
# crossings_table.py  crossing figures as one row by corner table
# ======================================================================
"""Usage: python3 benches/crossings_table.py CONFIG VALUES_CSV

Prints a Markdown table with one line for each row of CONFIG and each of
its `at` points, and one column for each corner, from the values.csv that
`signoff run` or `signoff sim` leaves in its spec folder. A row that gave
no figure at a corner reads "none". signoff writes no value at all for a
row whose bench failed at any corner, so such a row reads "none" at every
corner and its other runs' figures are in their run.log. The verdict stays
signoff's.
"""

import csv
import itertools
import sys
import tomllib
from pathlib import Path

COLUMNS = ["row", "where", "value", "unit", "netlist"]


class TableError(RuntimeError):
    pass


def points(at):
    """The `at` texts of a row as signoff writes them after the corner, in the row's order."""
    if not at:
        return [""]
    lists = [value if isinstance(value, list) else [value] for value in at.values()]
    return [" ".join(f"{key}={value}" for key, value in zip(at, combination))
            for combination in itertools.product(*lists)]


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"≥ {low:g}"
    if high is not None:
        return f"≤ {high:g}"
    raise TableError(f"row {row.get('name')} has no limit")


def read_config(path):
    """Corner names and rows of a configuration, in its order."""
    try:
        config = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise TableError(f"{path}: {error}") from None
    corners = [corner["name"] for corner in config.get("corner", [])]
    rows = config.get("spec", [])
    if not corners or not rows:
        raise TableError(f"{path}: no corners or no rows")
    return corners, rows


def read_values(path, corners, rows):
    """{(row, point): {corner: value}} from a values.csv, each line checked against the configuration."""
    try:
        with open(path, newline="") as file:
            lines = list(csv.reader(file))
    except OSError as error:
        raise TableError(f"{path}: {error}") from None
    if not lines or lines[0] != COLUMNS:
        raise TableError(f"{path}: not a values.csv of signoff (header {lines[0] if lines else 'missing'})")
    known = {(row["name"], point) for row in rows for point in points(row.get("at"))}
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(COLUMNS):
            raise TableError(f"{path}:{number}: {len(line)} fields")
        name, where = line[0], line[1]
        corner, _, point = where.partition(" ")
        if corner not in corners:
            raise TableError(f"{path}:{number}: corner {corner!r} is not in the configuration")
        if (name, point) not in known:
            raise TableError(f"{path}:{number}: row {name!r} at {point!r} is not in the configuration")
        try:
            value = float(line[2])
        except ValueError:
            raise TableError(f"{path}:{number}: value {line[2]!r} is not a number") from None
        cell = values.setdefault((name, point), {})
        if corner in cell:
            raise TableError(f"{path}:{number}: row {name} at {where} appears twice")
        cell[corner] = value
    return values


def table(corners, rows, values):
    lines = ["| Row | At | Limit | Unit | " + " | ".join(corners) + " |",
             "|---|---|---|---|" + "---|" * len(corners)]
    for row in rows:
        for point in points(row.get("at")):
            found = values.get((row["name"], point), {})
            cells = [f"{found[corner]:.4g}" if corner in found else "none" for corner in corners]
            lines.append(f"| {row['name']} | {point} | {limit_text(row)} | {row.get('unit', '')} | "
                         + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[0], file=sys.stderr)
        return 2
    try:
        corners, rows = read_config(argv[1])
        print(table(corners, rows, read_values(argv[2], corners, rows)))
    except TableError as error:
        print(f"crossings_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
