#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results_table.py : README results table from a sign-off run
# ------------------------------------------------------------------------------
"""Prints a Markdown table of every row of a configuration, with the range
of values that a `signoff run` printed for it, the corners, the view and
whether every value met the row's limit. Rows with no value are printed as
not measured.

usage: results_table.py CONFIG RUN_FOLDER
"""

import csv
import pathlib
import sys
import tomllib

VIEWS = {"layout": "extracted"}


def rows_of(config):
    """Every [[spec]] row of CONFIG and the files it includes, in file order."""
    path = pathlib.Path(config)
    data = tomllib.loads(path.read_text())
    rows = []
    if "include" in data:
        rows += rows_of(data["include"])
    return rows + data.get("spec", [])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']} to {row['max']}{unit}"
    if "min" in row:
        return f"at least {row['min']}{unit}"
    if "max" in row:
        return f"at most {row['max']}{unit}"
    return "printed"


def values_of(run):
    path = pathlib.Path(run) / "spec" / "values.csv"
    if not path.exists():
        raise SystemExit(f"results_table: {path} is missing")
    found = {}
    with path.open() as table:
        for record in csv.DictReader(table):
            found.setdefault(record["row"], []).append(record)
    return found


def number(text):
    return f"{float(text):.4g}"


def line(row, records):
    name = row["name"] + (" (stretch)" if row.get("stretch") else "")
    if not records:
        return f"| {name} | {limit_text(row)} | not measured | | | open |"
    values = [float(record["value"]) for record in records]
    low, high = min(values), max(values)
    met = all(row.get("min", -float("inf")) <= value <= row.get("max", float("inf")) for value in values)
    corners = []
    for record in records:
        corner = record["where"].split()[0]
        if corner not in corners:
            corners.append(corner)
    views = sorted({VIEWS.get(record["netlist"], record["netlist"]) for record in records})
    figure = number(low) if low == high else f"{number(low)} to {number(high)}"
    return f"| {name} | {limit_text(row)} | {figure} | {', '.join(corners)} | {', '.join(views)} | {'met' if met else 'unmet'} |"


def main(config, run):
    found = values_of(run)
    print("| Row | Limit | Figure | Corners | View | Status |")
    print("|---|---|---|---|---|---|")
    for row in rows_of(config):
        print(line(row, found.get(row["name"], [])))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
