"""Datasheet result tables."""

import argparse
import csv
import math
import os
import sys

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]


class TableError(Exception):
    pass


def read_values(path):
    """Rows of a signoff values.csv as {row: {corner: [values]}}, with the unit of each row."""
    if not os.path.isfile(path):
        raise TableError(f"no such file: {path}")
    values = {}
    units = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise TableError(f"{path}: not a values table (row, where, value, unit)")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: value {record['value']!r} is not a number")
            if not math.isfinite(value):
                raise TableError(f"{path}:{number}: value is not finite")
            corner = corner_of(record["where"])
            if corner is None:
                raise TableError(f"{path}:{number}: no corner in {record['where']!r}")
            values.setdefault(record["row"], {}).setdefault(corner, []).append(value)
            units[record["row"]] = record["unit"] or ""
    if not values:
        raise TableError(f"{path}: no rows")
    return values, units


def corner_of(where):
    """The corner that a 'where' field names, alone or ahead of a sample or condition."""
    for corner in CORNERS:
        if where == corner or where.startswith(corner + " ") or where.startswith(corner + "/") \
                or where.startswith(corner + ","):
            return corner
    return None


def spread(samples):
    """One figure, or the least and greatest of several."""
    low, high = min(samples), max(samples)
    if low == high:
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g}"


def table(values, units, rows):
    lines = ["| Row | Unit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for row in rows:
        if row not in values:
            raise TableError(f"row {row} is not in the run")
        cells = [spread(values[row][corner]) if corner in values[row] else "" for corner in CORNERS]
        lines.append(f"| {row} | {units[row]} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a datasheet table from a signoff values.csv")
    parser.add_argument("values", help="values.csv of a signoff run or sim")
    parser.add_argument("rows", nargs="+", help="rows to print, in order")
    args = parser.parse_args(argv)
    try:
        values, units = read_values(args.values)
        print(table(values, units, args.rows))
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
