#!/usr/bin/env python3
"""Results tables from a sign-off run"""

import argparse
import csv
import os
import re
import sys
import tomllib

CORNERS = ["tt", "slow", "fast", "cold"]
BEGIN = "<!-- results: written by doc/tables.py from {run}; do not edit by hand -->"
BEGIN_PATTERN = r"<!-- results: written by doc/tables\.py from .*?; do not edit by hand -->"
END = "<!-- end of results -->"

# sources of the command benches, whose netlist column says only "configured"
SOURCES = {
    "model": "model",
    "logic": "RTL in Icarus",
    "flow": "routed logic",
}


class TableError(Exception):
    pass


# Rows and limits

def load_rows(paths):
    """Every [[spec]] of the configurations, with their included files."""
    rows = {}

    def read(path, seen):
        if path in seen:
            return
        seen.add(path)
        if not os.path.exists(path):
            raise TableError(f"{path}: no configuration")
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        if "include" in config:
            read(config["include"], seen)
        for spec in config.get("spec", []):
            rows[spec["name"]] = spec

    for path in paths:
        read(path, set())
    return rows


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if low is not None:
        return f"at least {low:g}"
    if high is not None:
        return f"at most {high:g}"
    raise TableError(f"row {spec['name']} has no limit")


def badness(spec, value):
    """How close a value lies to failing its row, larger being worse."""
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return max(low - value, value - high)
    if high is not None:
        return value - high
    return low - value


def within(spec, value):
    return badness(spec, value) <= 0


# Run figures

def parse_where(text):
    """Corner, conditions and whether it was a mismatch sample."""
    words = text.replace(",", " ").split()
    if not words:
        raise TableError("empty corner in values.csv")
    corner = words[0]
    conditions = []
    sample = False
    for word in words[1:]:
        if word == "sample" or word.isdigit():
            sample = True
        elif "=" in word:
            name, value = word.split("=", 1)
            if name in ("vdd", "temp"):
                try:
                    value = f"{float(value):g} " + ("V" if name == "vdd" else "C")
                except ValueError:
                    raise TableError(f"{name} is not a number in corner '{text}'")
            else:
                value = f"{name} {value}"
            conditions.append(value)
        elif word in ("of", "samples", "mean", "sigma", "3sigma", "sigma/mean"):
            continue
        else:
            raise TableError(f"unknown word '{word}' in corner '{text}'")
    return corner, ", ".join(sorted(conditions)), sample


def load_values(path, rows):
    """Worst figure of each row at each corner, and the netlists behind it."""
    if not os.path.exists(path):
        raise TableError(f"{path}: no values.csv")
    figures = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected columns {reader.fieldnames}")
        for number, record in enumerate(reader, start=2):
            name = record["row"]
            if name not in rows:
                raise TableError(f"{path}:{number}: row {name} is in no configuration")
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise TableError(f"{path}:{number}: not a number in '{record['value']}'")
            corner, conditions, sample = parse_where(record["where"])
            key = (name, corner, conditions)
            entry = figures.setdefault(key, {"values": [], "netlist": record["netlist"], "unit": record["unit"]})
            entry["values"].append(value)
            entry["samples"] = entry.get("samples", 0) + sample
    if not figures:
        raise TableError(f"{path}: no figures")
    for (name, _, _), entry in figures.items():
        spec = rows[name]
        entry["worst"] = max(entry["values"], key=lambda value: badness(spec, value))
    return figures


def source(name, rows, netlist):
    bench = rows[name]["figure"].split(".")[0]
    if bench in SOURCES:
        return SOURCES[bench] + (" and extracted" if name == "model_agreement" else "")
    return {"configured": "extracted OTA", "layout": "extracted", "schematic": "schematic"}.get(netlist, netlist)


def number(value):
    magnitude = abs(value)
    if magnitude == 0:
        return "0"
    if magnitude >= 1000:
        return f"{value:.1f}"
    if magnitude >= 10:
        return f"{value:.2f}"
    return f"{value:.4g}"


# Tables

def lines_by_row(figures, rows):
    """One table line per row and condition, in the order of the configurations."""
    order = list(rows)
    keys = sorted({(name, conditions) for name, _, conditions in figures},
                  key=lambda key: (order.index(key[0]), key[1]))
    for name, conditions in keys:
        cells = {corner: entry for (row, corner, condition), entry in figures.items()
                 if row == name and condition == conditions}
        yield name, conditions, cells


def describe(name, conditions, rows):
    about = rows[name].get("about", name)
    label = about[0].upper() + about[1:]
    # a row of its own at a crossing names that crossing in its words already
    return f"{label} ({conditions})" if conditions and "at" not in rows[name] else label


def status(spec, values):
    if all(within(spec, value) for value in values):
        return "met"
    return "missed (stretch row)" if spec.get("stretch") else "missed"


def readme_table(figures, rows):
    lines = ["| Row | Limit | Worst | Corners run | Source | Status |", "|---|---|---|---|---|---|"]
    for name, conditions, cells in lines_by_row(figures, rows):
        spec = rows[name]
        corner, entry = max(cells.items(), key=lambda item: badness(spec, item[1]["worst"]))
        unit = entry["unit"]
        worst = f"{number(entry['worst'])} {unit}".strip() + (f" at {corner}" if len(cells) > 1 else "")
        samples = max(one.get("samples", 0) for one in cells.values())
        run = ", ".join(sorted(cells, key=lambda one: CORNERS.index(one) if one in CORNERS else 9))
        if samples:
            run += f" ({samples} samples)"
        values = [value for one in cells.values() for value in one["values"]]
        lines.append(f"| {describe(name, conditions, rows)} | {limit_text(spec)} {unit} | {worst} | {run} | "
                     f"{source(name, rows, entry['netlist'])} | {status(spec, values)} |")
    return lines


def datasheet_table(figures, rows):
    lines = ["| Row | Limit | tt | slow | fast | cold | Source |", "|---|---|---|---|---|---|---|"]
    for name, conditions, cells in lines_by_row(figures, rows):
        spec = rows[name]
        unit = next(iter(cells.values()))["unit"]
        row = [f"{describe(name, conditions, rows)}" + (f" ({unit})" if unit else ""), limit_text(spec)]
        for corner in CORNERS:
            row.append(number(cells[corner]["worst"]) if corner in cells else "")
        extra = sorted(set(cells) - set(CORNERS))
        if extra:
            raise TableError(f"row {name} ran at corners outside the table: {', '.join(extra)}")
        row.append(source(name, rows, next(iter(cells.values()))["netlist"]))
        lines.append("| " + " | ".join(row) + " |")
    return lines


def replace(path, lines, run):
    with open(path) as handle:
        text = handle.read()
    pattern = re.compile(BEGIN_PATTERN + r"\n.*?" + re.escape(END), re.DOTALL)
    if len(pattern.findall(text)) != 1:
        raise TableError(f"{path}: needs exactly one results block between its markers")
    block = "\n".join([BEGIN.format(run=run), *lines, END])
    with open(path, "w") as handle:
        handle.write(pattern.sub(lambda _: block, text))


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the results tables of the README and datasheet")
    parser.add_argument("--values", nargs="+", required=True, help="spec/values.csv of each sign-off configuration")
    parser.add_argument("--config", nargs="+", default=["signoff/intcia.toml", "signoff/ia_ota.toml"])
    parser.add_argument("--run", required=True, help="the run named above each table")
    parser.add_argument("--readme", default="README.md")
    parser.add_argument("--datasheet", default="doc/datasheet.md")
    args = parser.parse_args(argv)

    try:
        rows = load_rows(args.config)
        figures = {}
        for path in args.values:
            print(f"reading {path}", file=sys.stderr)
            figures.update(load_values(path, rows))
        replace(args.readme, readme_table(figures, rows), args.run)
        print(f"wrote the results table of {args.readme}", file=sys.stderr)
        replace(args.datasheet, datasheet_table(figures, rows), args.run)
        print(f"wrote the results table of {args.datasheet}", file=sys.stderr)
    except (TableError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
