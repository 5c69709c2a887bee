"""Datasheet result tables."""

import argparse
import csv
import math
import os
import sys
import tomllib

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold"]

# Markers of a generated table in a document
BEGIN = "<!-- table written by scripts/datasheet_table.py -->"
END = "<!-- end of table -->"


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


def read_limits(paths):
    """Limit text and description of every [[spec]] row in the configuration files, by row name."""
    limits = {}
    for path in paths:
        if not os.path.isfile(path):
            raise TableError(f"no such file: {path}")
        with open(path, "rb") as handle:
            try:
                config = tomllib.load(handle)
            except tomllib.TOMLDecodeError as error:
                raise TableError(f"{path}: {error}")
        for spec in config.get("spec", []):
            parts = []
            if "min" in spec:
                parts.append(f"at least {spec['min']:g}")
            if "max" in spec:
                parts.append(f"at most {spec['max']:g}")
            text = ", ".join(parts)
            if spec.get("stretch"):
                text += " (stretch)"
            limits[spec["name"]] = (text, spec.get("about", ""))
    return limits


def corner_of(where):
    """The corner that a 'where' field names, alone or ahead of a sample or condition."""
    for corner in CORNERS:
        if where == corner or where.startswith(corner + " ") or where.startswith(corner + "/") \
                or where.startswith(corner + ","):
            return corner
    return None


def number(value):
    """A figure to four significant digits, or whole when it is a count."""
    if value == int(value) and abs(value) < 1e9:
        return str(int(value))
    return f"{value:.4g}"


def spread(samples):
    """One figure, or the least and greatest of several."""
    low, high = min(samples), max(samples)
    if low == high:
        return number(low)
    return f"{number(low)} to {number(high)}"


def table(views, limits, rows, labels=None):
    """One line a row and view, in the order given, skipping views that lack the row.

    labels names the view of a row whose figure comes from another view than its run's, such as
    a model or RTL figure in a run of the extracted circuit.
    """
    labels = labels or {}
    lines = ["| Row | Figure | Limit | Unit | View | " + " | ".join(CORNERS) + " |",
             "|---|---|---|---|---|" + "---|" * len(CORNERS)]
    for row in rows:
        if row not in limits:
            raise TableError(f"row {row} has no limit in the configuration")
        found = False
        for label, (values, units) in views:
            if row not in values:
                continue
            found = True
            cells = [spread(values[row][corner]) if corner in values[row] else "" for corner in CORNERS]
            limit, about = limits[row]
            lines.append(f"| {row} | {about} | {limit} | {units[row]} | {labels.get(row, label)} | "
                         + " | ".join(cells) + " |")
        if not found:
            raise TableError(f"row {row} is in none of the runs")
    return "\n".join(lines)


def fill(path, text):
    """Put the table between the begin and end markers of a document, keeping the markers."""
    if not os.path.isfile(path):
        raise TableError(f"no such file: {path}")
    with open(path) as handle:
        document = handle.read()
    if document.count(BEGIN) != 1 or document.count(END) != 1 or document.index(BEGIN) > document.index(END):
        raise TableError(f"{path}: needs one '{BEGIN}' line and one '{END}' line after it")
    head, rest = document.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    with open(path, "w") as handle:
        handle.write(f"{head}{BEGIN}\n{text}\n{END}{tail}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print a datasheet table from signoff values.csv files")
    parser.add_argument("--view", action="append", required=True, metavar="LABEL=VALUES_CSV",
                        help="a run's values.csv under the label of its view, in column order")
    parser.add_argument("--limits", action="append", required=True, metavar="TOML",
                        help="configuration or limits file holding the rows")
    parser.add_argument("--into", metavar="DOCUMENT", help="write the table between the markers of a document")
    parser.add_argument("--label", action="append", default=[], metavar="ROW=LABEL",
                        help="the view of a row whose figure comes from another view than its run's")
    parser.add_argument("rows", nargs="+", help="rows to print, in order")
    args = parser.parse_args(argv)
    try:
        views = []
        for view in args.view:
            label, separator, path = view.partition("=")
            if not separator or not label or not path:
                raise TableError(f"view {view!r} is not LABEL=PATH")
            views.append((label, read_values(path)))
        labels = {}
        for pair in args.label:
            row, separator, label = pair.partition("=")
            if not separator or not row or not label:
                raise TableError(f"label {pair!r} is not ROW=LABEL")
            if row not in args.rows:
                raise TableError(f"label of row {row}, which is not printed")
            labels[row] = label
        text = table(views, read_limits(args.limits), args.rows, labels)
        if args.into:
            fill(args.into, text)
            print(f"table of {len(args.rows)} rows written into {args.into}")
        else:
            print(text)
    except TableError as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
