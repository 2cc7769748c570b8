"""Write the datasheet's results table from a signoff build folder: datasheet_tables.py --build DIR --run NAME"""

import argparse
import csv
import math
import re
import sys
import tomllib
from fnmatch import fnmatch
from pathlib import Path

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
STATUS = re.compile(r"^(met|missed|not measured)(?: on the [a-z ]+?)?( \(stretch\))?$")
ABSENT = "–"

LEGEND = (
    "A figure is the value that signoff recorded for the row at that corner. A dash means that the "
    "row is not held at that corner, and 'no figure' that it is held there but the run printed no value. "
    "Condition names the settings a row adds to its corner. Netlist is what signoff simulated: schematic "
    "is the hand-written transistor netlists before layout (a row marked (model) is the link model built "
    "from them), and configured is a bench with no netlist (the logic bench, RTL in Icarus). Status is "
    "signoff's own verdict, with unmet rows marked pending where the project's pending list holds them. "
    "Stretch rows are printed and gate nothing."
)


class DatasheetError(RuntimeError):
    pass


# Configuration

def load_config(path, root):
    """Corner names in order and every [[spec]] row, each marked with the file it came from."""
    path, root = Path(path), Path(root)
    corners, specs = [], []

    def read(file, own):
        try:
            data = tomllib.loads(file.read_text())
        except FileNotFoundError:
            raise DatasheetError(f"configuration {file} does not exist") from None
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"configuration {file} is not readable TOML: {error}") from None
        includes = data.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            read(root / include, False)
        corners.extend(corner["name"] for corner in data.get("corner", []))
        for spec in data.get("spec", []):
            if "name" not in spec or "about" not in spec:
                raise DatasheetError(f"a [[spec]] in {file} has no name or no about")
            specs.append(dict(spec, own=own))

    read(path, True)
    if not corners:
        raise DatasheetError(f"{path} and its includes define no corner")
    names = [spec["name"] for spec in specs]
    if len(set(names)) != len(names):
        raise DatasheetError(f"{path} defines a [[spec]] name twice")
    return corners, specs


def read_pending(path):
    """Reasons of the pending rows by row pattern, from keys NAME:spec:ROW (ROW may hold *)."""
    reasons = {}
    for line in Path(path).read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            reasons[parts[2]] = reason.strip()
    return reasons


# Build folder

def read_values(path):
    """Figures by (row, where) from signoff's values.csv, each as (value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist, so the run left no figures")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path} does not start with the header {','.join(VALUES_HEADER)}")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path} line {number} has {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = (field.strip() for field in fields)
        if not row or not where or not netlist:
            raise DatasheetError(f"{path} line {number} has an empty row, place or netlist")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path} line {number}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: the value {text} is not finite")
        if (row, where) in values:
            raise DatasheetError(f"{path} line {number} repeats {row} at {where}")
        values[row, where] = (value, unit, netlist)
    if not values:
        raise DatasheetError(f"{path} holds no figures")
    return values


def split_row(line):
    return [cell.strip() for cell in line.strip().strip("|").split("|")]


def read_table(path):
    """Limit and verdict by row text from signoff's table.md."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} does not exist, so the run left no verdicts")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3 or split_row(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path} does not start with the header | {' | '.join(TABLE_HEADER)} |")
    rows = {}
    for line in lines[2:]:
        cells = split_row(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: a line has {len(cells)} cells, not {len(TABLE_HEADER)}: {line}")
        about, limit, status = cells[0], cells[1], cells[7]
        match = STATUS.match(status)
        if not match:
            raise DatasheetError(f"{path}: unknown status '{status}' for '{about}'")
        if about in rows:
            raise DatasheetError(f"{path} lists '{about}' twice")
        rows[about] = {"limit": limit, "verdict": match.group(1), "stretch": bool(match.group(2))}
    return rows


# Rows

def condition_text(settings):
    return ", ".join(f"{key}={value}" for key, value in settings.items())


def number_text(value):
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    return f"{value:.4g}"


def status_text(verdict, stretch, pending):
    if stretch:
        return {"met": "stretch, met", "missed": "stretch, missed", "not measured": "stretch, no figure"}[verdict]
    if verdict == "met":
        return "met"
    word = "unmet" if verdict == "missed" else "not measured"
    return f"{word} (pending)" if pending else f"{word}, not on the pending list"


def build_rows(corners, specs, values, table, pending):
    """One entry a [[spec]] row, with its text, limit, figures by corner, netlist and status."""
    by_name = {spec["name"]: spec for spec in specs}
    placed = {}
    for (name, where), figure in values.items():
        if name not in by_name:
            raise DatasheetError(f"values.csv holds row {name}, which the configuration does not define")
        corner, *settings = where.split()
        spec = by_name[name]
        if corner not in spec.get("corners", corners):
            raise DatasheetError(f"values.csv holds {name} at '{where}', outside the row's corners")
        for setting in settings:
            if "=" not in setting:
                raise DatasheetError(f"values.csv: '{where}' of {name} is not CORNER KEY=VALUE ...")
        if figure[1] != spec.get("unit", ""):
            raise DatasheetError(f"values.csv gives {name} at '{where}' in '{figure[1]}', "
                                 f"but the configuration's unit is '{spec.get('unit', '')}'")
        placed.setdefault(name, {}).setdefault(corner, []).append((" ".join(settings), figure))

    rows = []
    for spec in specs:
        name = spec["name"]
        if spec["about"] not in table:
            raise DatasheetError(f"table.md has no line for {name} ('{spec['about']}')")
        entry = table[spec["about"]]
        stretch = bool(spec.get("stretch", False))
        if entry["stretch"] != stretch:
            raise DatasheetError(f"table.md and the configuration disagree on whether {name} is a stretch row")
        figures = placed.get(name, {})
        if entry["verdict"] == "not measured" and figures:
            raise DatasheetError(f"table.md says {name} was not measured, but values.csv holds figures for it")
        if entry["verdict"] != "not measured" and not figures:
            raise DatasheetError(f"table.md gives {name} a verdict, but values.csv holds no figure for it")

        cells = {}
        for corner in corners:
            if corner not in spec.get("corners", corners):
                cells[corner] = ABSENT
            elif corner not in figures:
                cells[corner] = "no figure"
            elif len(figures[corner]) == 1:
                cells[corner] = number_text(figures[corner][0][1][0])
            else:
                cells[corner] = "; ".join(f"{number_text(figure[0])} ({settings})" for settings, figure in sorted(figures[corner]))
        netlists = sorted({figure[2] for places in figures.values() for _, figure in places})
        unit = spec.get("unit", "")
        rows.append({
            "name": name,
            "about": spec["about"],
            "limit": f"{entry['limit']} {unit}".strip(),
            "condition": condition_text(spec.get("at", {})),
            "cells": cells,
            "netlist": ", ".join(netlists),
            "status": status_text(entry["verdict"], stretch, any(fnmatch(name, pattern) for pattern in pending)),
            "stretch": stretch,
            "own": spec["own"],
            "verdict": entry["verdict"],
        })
    return rows


# Document

def markdown_table(rows, corners):
    lines = ["| Row | Limit | Condition | " + " | ".join(corners) + " | Netlist | Status |",
             "|---" * (len(corners) + 5) + "|"]
    for row in rows:
        cells = [row["about"], row["limit"], row["condition"]] + [row["cells"][corner] for corner in corners]
        cells += [row["netlist"], row["status"]]
        lines.append("| " + " | ".join(cell.replace("|", "/") for cell in cells) + " |")
    return lines


def render(rows, corners, run):
    sections = (
        ("Rows of the specification", [row for row in rows if not row["own"] and not row["stretch"]]),
        ("Stretch rows of the specification", [row for row in rows if not row["own"] and row["stretch"]]),
        ("Rows of our own", [row for row in rows if row["own"]]),
    )
    lines = ["# Results by corner", "",
             f"This file is generated by docgen/datasheet_tables.py from the {run}, "
             "out of that run's spec/values.csv and spec/table.md. Do not edit it by hand. "
             "Run `make datasheet BUILD=... RUN=\"...\"` on the next clean run instead.", "",
             LEGEND]
    for title, members in sections:
        if members:
            lines += ["", f"## {title}", ""] + markdown_table(members, corners)
    return "\n".join(lines) + "\n"


def generate(build, run, config, pending, root, out):
    if not run.strip():
        raise DatasheetError("the run's name is empty; pass --run \"clean CI run of commit X on DATE\"")
    corners, specs = load_config(config, root)
    values = read_values(Path(build) / "spec" / "values.csv")
    table = read_table(Path(build) / "spec" / "table.md")
    reasons = read_pending(pending)
    text = render(build_rows(corners, specs, values, table, reasons), corners, run.strip())
    Path(out).write_text(text)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description="results table of the datasheet from a signoff build folder")
    parser.add_argument("--build", required=True, help="signoff's build folder of the configuration, e.g. build/signoff/brolane")
    parser.add_argument("--run", required=True, help="the run's name, e.g. 'clean CI run of commit d516b64 on 2026-12-20'")
    parser.add_argument("--config", default="signoff/brolane.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--root", default=".", help="folder that the configuration's include paths are relative to")
    parser.add_argument("--out", default="doc/results.md")
    args = parser.parse_args(argv)
    try:
        generate(args.build, args.run, args.config, args.pending, args.root, args.out)
    except (DatasheetError, OSError) as error:
        print(f"datasheet_tables: {error}", file=sys.stderr)
        return 1
    print(f"datasheet_tables: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
