#!/usr/bin/env python3
# =============================================================================
# results_table.py  README results table from signoff values
# =============================================================================

import argparse
import csv
import math
import os
import sys
import tomllib

CORNERS = ("tt", "ss_cold", "ff_hot", "ff_hot_rchigh")
BEGIN = "<!-- results table: written by tools/results_table.py, do not edit -->"
END = "<!-- end of results table -->"


class TableError(Exception):
    pass


# -----------------------------------------------------------------------------
# Reading
# -----------------------------------------------------------------------------

def read_rows(config):
    """Spec rows of a configuration and of every file it includes."""
    if not os.path.isfile(config):
        raise TableError(f"no configuration {config}")
    with open(config, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise TableError(f"{config}: {error}")
    rows = []
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        rows += read_rows(path)
    rows += data.get("spec", [])
    return rows


def read_drawn(config):
    """Cells of a configuration that are simulated from their layout."""
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    return sorted(cell["name"] for cell in data.get("cell", []) if cell.get("layout"))


def netlist_text(labels, drawn):
    """signoff labels a value 'schematic' while any block of its bench has no
    layout, so the drawn cells are named beside it."""
    if not labels:
        return "none"
    if drawn and labels <= {"schematic", "layout", "configured"}:
        return f"{', '.join(drawn)} extracted, other blocks schematic"
    return ", ".join(sorted(labels))


def read_values(path):
    """Values of signoff's values.csv, by row name."""
    if not os.path.isfile(path):
        raise TableError(f"no values file {path}")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        wanted = {"row", "where", "value", "unit", "netlist"}
        if reader.fieldnames is None or not wanted <= set(reader.fieldnames):
            raise TableError(f"{path}: header is not {', '.join(sorted(wanted))}")
        values = {}
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path} line {number}: unreadable value {record['value']!r}")
            if not math.isfinite(value) or not record["where"]:
                raise TableError(f"{path} line {number}: no usable value or place")
            values.setdefault(record["row"], []).append(
                (record["where"], value, record["netlist"]))
    return values


def read_pending(path):
    keys = set()
    if os.path.isfile(path):
        with open(path) as handle:
            keys = {line.split()[0] for line in handle if line.strip()}
    return keys


# -----------------------------------------------------------------------------
# Figures
# -----------------------------------------------------------------------------

def split_where(where):
    """Corner and qualifier of a place such as 'tt, 3sigma of 30 samples'."""
    corner, _, rest = where.replace(",", " ", 1).partition(" ")
    return corner, rest.strip()


def within(row, value):
    low, high = row.get("min"), row.get("max")
    return (low is None or value >= low) and (high is None or value <= high)


def worst(row, values):
    """The value that leaves the most margin unused: the lowest against a
    lone min, the highest against a lone max, the farthest from the middle
    of a band."""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        middle = (low + high) / 2
        return max(values, key=lambda value: abs(value - middle))
    if low is not None:
        return min(values)
    return max(values)


def number(value):
    """Four significant digits, whole numbers from 10000 up."""
    return f"{value:.0f}" if abs(value) >= 1e4 else f"{value:.4g}"


def cell(row, entries):
    """Text of one corner's cell from its (qualifier, value) entries."""
    if not entries:
        return ""
    values = [value for _, value in entries]
    if row.get("statistic") == "3sigma":
        samples = row.get("samples", "")
        return f"{number(max(abs(value) for value in values))} ({samples} samples)"
    qualifiers = sorted({qualifier for qualifier, _ in entries if qualifier})
    text = number(worst(row, values))
    if qualifiers and all(qualifier.startswith("sample ") for qualifier in qualifiers):
        return f"{text} (worst of {len(qualifiers)} samples)"
    return f"{text} ({', '.join(qualifiers)})" if qualifiers else text


def limit(row):
    unit = row.get("unit", "")
    return limit_text(row, unit).strip()


def limit_text(row, unit):
    low, high = row.get("min"), row.get("max")
    if row.get("statistic") == "3sigma":
        return f"{high:g} {unit}, abs(mean) + 3 sigma"
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    if low is not None:
        return f"at least {low:g} {unit}"
    return f"at most {high:g} {unit}"


def status(name, row, entries, pending):
    listed = {f"{name}:spec:{row['name']}", row["name"]} & pending
    stretch = " (stretch, gates nothing)" if row.get("stretch") else ""
    if not entries:
        return ("pending, not run" if listed else "not run") + stretch
    met = all(within(row, value) for _, value, _ in entries)
    return ("met" if met else "missed") + stretch + (", pending" if listed else "")


def table(runs, pending):
    """Markdown rows for (configuration name, spec rows, values, drawn cells)
    runs."""
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Bench | Netlist | Status |",
             "|---|---|" + "---|" * len(CORNERS) + "---|---|---|"]
    for name, rows, values, drawn in runs:
        for row in rows:
            entries = values.get(row["name"], [])
            unknown = {split_where(where)[0] for where, _, _ in entries} - set(CORNERS)
            if unknown:
                raise TableError(f"{row['name']}: values at corners with no column: "
                                 f"{', '.join(sorted(unknown))}")
            cells = []
            for corner in CORNERS:
                here = [(split_where(where)[1], value) for where, value, _ in entries
                        if split_where(where)[0] == corner]
                cells.append(cell(row, here))
            netlists = source(row, netlist_text({netlist for _, _, netlist in entries}, drawn))
            title = row["name"] if name == "mirrorchop" else f"{name}: {row['name']}"
            bench = row.get("figure", "").partition(".")[0]
            lines.append(f"| {title} | {limit(row)} | " + " | ".join(cells)
                         + f" | {bench} | {netlists} | {status(name, row, entries, pending)} |")
    return lines


def source(row, netlists):
    """Where a row's figure comes from, in the datasheet's words."""
    bench = row.get("figure", "").partition(".")[0]
    if bench == "model":
        return f"model, block runs with {netlists}"
    if bench == "sequencer":
        return "RTL in Verilator and Icarus"
    if bench == "flow":
        return "layout routed by OpenROAD"
    return netlists


def datasheet(runs):
    """Minimum, typical (tt) and maximum of every row over its corners."""
    lines = ["| Parameter | Conditions | Min | Typ | Max | Unit | Limit | Source | Bench |",
             "|---|---|---|---|---|---|---|---|---|"]
    for name, rows, values, drawn in runs:
        for row in rows:
            entries = values.get(row["name"], [])
            title = row["name"] if name == "mirrorchop" else f"{name}: {row['name']}"
            about = row.get("about", "").replace("|", "\\|")
            if not entries:
                lines.append(f"| {title} | {about} | | | | {row.get('unit', '')} | {limit(row)} "
                             f"| not run | {row.get('figure', '').partition('.')[0]} |")
                continue
            numbers = [value for _, value, _ in entries]
            typical = [value for where, value, _ in entries if split_where(where)[0] == "tt"]
            if row.get("statistic") == "3sigma":
                low, typ, high = "", "", number(max(abs(value) for value in numbers))
            else:
                low, high = number(min(numbers)), number(max(numbers))
                typ = number(typical[0]) if len(typical) == 1 else ""
            netlists = netlist_text({netlist for _, _, netlist in entries}, drawn)
            lines.append(f"| {title} | {about} | {low} | {typ} | {high} "
                         f"| {row.get('unit', '')} | {limit(row)} | {source(row, netlists)} "
                         f"| {row.get('figure', '').partition('.')[0]} |")
    return lines


# -----------------------------------------------------------------------------
# README
# -----------------------------------------------------------------------------

def replace(text, lines, run):
    if text.count(BEGIN) != 1 or text.count(END) != 1:
        raise TableError("the file must hold the table markers once each")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    body = "\n".join([BEGIN, f"Generated from the values of {run}.", "", *lines, END])
    return head + body + tail


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", nargs="+", metavar="CONFIG=VALUES",
                        help="a configuration and the values.csv of its run")
    parser.add_argument("--run", required=True, help="the run that made the values")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--readme", help="rewrite this file's table in place")
    parser.add_argument("--datasheet", help="rewrite this file's characteristics table in place")
    args = parser.parse_args(argv)
    try:
        runs = []
        for pair in args.runs:
            config, separator, values = pair.partition("=")
            if not separator:
                raise TableError(f"{pair} is not CONFIG=VALUES")
            name = os.path.splitext(os.path.basename(config))[0]
            runs.append((name, read_rows(config), read_values(values), read_drawn(config)))
        lines = table(runs, read_pending(args.pending))
        if args.datasheet:
            with open(args.datasheet) as handle:
                text = replace(handle.read(), datasheet(runs), args.run)
            with open(args.datasheet, "w") as handle:
                handle.write(text)
        if args.readme:
            with open(args.readme) as handle:
                text = replace(handle.read(), lines, args.run)
            with open(args.readme, "w") as handle:
                handle.write(text)
        else:
            print("\n".join(lines))
    except TableError as error:
        print(f"results_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
