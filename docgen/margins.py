#!/usr/bin/env python3
"""Margin-movement table: every margin at ss and at ss with every wire load doubled, from one signoff build."""

import argparse
import csv
import json
import re
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import link, strobe  # noqa: E402
from model.pulse import ModelError  # noqa: E402

POINTS = ("ss", "ss_wire_scale_2.0")
WHERE = {"ss": "ss", "ss_wire_scale_2.0": "ss wire_scale=2.0"}
FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")
FAILED_LINE = re.compile(r"^(\w+) bench failed: (.*)$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


class BuildError(RuntimeError):
    """A file of the build that is there but cannot be read: the table is not written."""


@dataclass
class Row:
    label: str
    unit: str
    bench: str
    figure: str
    origin: str        # model or schematic
    digits: int = 2


ROWS = [
    Row("Bit errors in 127 bits of PRBS7, both neighbours switching", "", "lane", "errors", "schematic", 0),
    Row("BUF_IN upper eye edge above the trip point", "mV", "lane", "buf_in_high_margin_mv", "schematic", 1),
    Row("BUF_IN lower eye edge below the trip point", "mV", "lane", "buf_in_low_margin_mv", "schematic", 1),
    Row("BUF_OUT eye width", "UI", "lane", "eye_width_ui", "schematic", 3),
    Row("ck from the early BUF_OUT eye edge", "ps", "lane", "even_early_ps", "schematic", 1),
    Row("ck_b from the early BUF_OUT eye edge", "ps", "lane", "odd_early_ps", "schematic", 1),
    Row("Trained timing margin at an estimated 1e-15", "UI", "model", "margin_ui", "model", 3),
    Row("Trained voltage margin above the trip point", "mV", "model", "margin_high_mv", "model", 1),
    Row("Trained voltage margin below the trip point", "mV", "model", "margin_low_mv", "model", 1),
    Row("Driver pull-up code from calibration", "", "model", "pu_code", "schematic", 0),
    Row("Driver pull-down code from calibration", "", "model", "pd_code", "schematic", 0),
    Row("Trained delay code", "", "model", "delay_code", "model", 0),
    Row("Trained duty trim (dtrim)", "", "model", "dtrim", "model", 0),
    Row("Largest strobe delay step", "ps", "delayline", "step_max_ps", "schematic", 2),
    Row("Strobe delay range", "ps", "delayline", "range_ps", "schematic", 1),
    Row("Delay-line duty error at the samplers, worst code", "ps", "delayline", "duty_error_ps", "schematic", 2),
    Row("Duty error plus edge skew at the samplers", "ps", "delayline", "clk_error_ps", "schematic", 2),
    Row("Merge duty error after the trim search", "ps", "strobe", "duty_error_ps", "schematic", 2),
    Row("ck to ck_b spacing minus 62.5 ps, after trim", "ps", "strobe", "spacing_error_ps", "schematic", 2),
    Row("Driver pull-up resistance at mid-swing", "ohm", "driver", "pullup_ohm", "schematic", 2),
    Row("Driver pull-down resistance at mid-swing", "ohm", "driver", "pulldown_ohm", "schematic", 2),
    Row("Energy per bit at this corner", "pJ/bit", "lane", "energy_pj_per_bit", "schematic", 4),
]


@dataclass
class Figure:
    value: float = None
    reason: str = ""

    @property
    def missing(self):
        return self.value is None


# Reading the build

def read_figures(log_path):
    """Figures printed as NAME = NUMBER in a bench's command.log, and the bench's failure line if any."""
    figures, failure = {}, None
    for line in log_path.read_text(errors="replace").splitlines():
        failed = FAILED_LINE.match(line.strip())
        if failed:
            failure = failed.group(2).strip()
            continue
        found = FIGURE_LINE.match(line.strip())
        if found:
            try:
                figures[found.group(1)] = float(found.group(2))
            except ValueError:
                raise BuildError(f"{log_path}: '{line.strip()}' is not a number") from None
    return figures, failure


class Build:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.spec = self.folder / "spec"
        report = self.folder / "report.json"
        if not report.is_file():
            raise BuildError(f"{report} is missing, so the run cannot be named")
        try:
            self.verdict = json.loads(report.read_text())["verdict"]
        except (json.JSONDecodeError, KeyError, TypeError) as error:
            raise BuildError(f"{report}: not a signoff report ({error})") from None
        self.date = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc)
        # Named from its build folder on, so that no machine path lands in the page
        parts = self.folder.resolve().parts
        self.name = "/".join(parts[parts.index("build"):]) if "build" in parts else self.folder.name
        self.values = self.read_values()
        self.cache = {}

    def read_values(self):
        path = self.spec / "values.csv"
        if not path.is_file():
            raise BuildError(f"{path} is missing")
        with path.open(newline="") as handle:
            rows = list(csv.reader(handle))
        if not rows or rows[0] != VALUES_HEADER:
            raise BuildError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
        values = {}
        for line, row in enumerate(rows[1:], start=2):
            if len(row) != len(VALUES_HEADER):
                raise BuildError(f"{path}:{line}: {len(row)} fields")
            try:
                values[row[0], row[1]] = (float(row[2]) if row[2] else None, row[4])
            except ValueError:
                raise BuildError(f"{path}:{line}: '{row[2]}' is not a number") from None
        return values

    def bench(self, bench, point):
        """(figures, reason) of BENCH at POINT; figures is None when the bench gave none."""
        key = (bench, point)
        if key in self.cache:
            return self.cache[key]
        folder = self.spec / bench / point
        log = folder / "command.log"
        if not folder.is_dir():
            result = None, f"not run: signoff ran no {bench} point at {WHERE[point]}, since no row asks for one there"
        elif not log.is_file():
            result = None, f"the {bench} run at {WHERE[point]} left no command.log"
        else:
            figures, failure = read_figures(log)
            if bench == "lane":
                figures = self.lane_figures(folder, failure) or figures
            if failure:
                result = None, f"the {bench} bench stopped: {failure}"
            else:
                result = figures, ""
        self.cache[key] = result
        return result

    def lane_figures(self, folder, failure):
        path = folder / "lane.json"
        if not path.is_file():
            if failure:
                return None
            raise BuildError(f"{path} is missing although the lane bench finished")
        try:
            figures = json.loads(path.read_text())["figures"]
            return {name: float(value) for name, value in figures.items()}
        except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
            raise BuildError(f"{path}: not a lane result ({error})") from None

    def figure(self, row, point):
        figures, reason = self.bench(row.bench, point)
        if figures is None:
            return Figure(reason=reason)
        if row.figure not in figures:
            return Figure(reason=f"the {row.bench} bench printed no {row.figure} at {WHERE[point]}")
        return Figure(figures[row.figure])

    def link_parameters(self, point):
        """The model's parameters at POINT, or None when the model chain stopped before writing them."""
        path = self.spec / "model" / point / "link_parameters.json"
        if not path.is_file():
            return None
        try:
            return link.load(path)
        except ModelError as error:
            raise BuildError(str(error)) from None

    def check_values(self, limits):
        """Every figure of values.csv that a row of the table shows must be the figure the bench printed."""
        for (name, where), (value, _) in self.values.items():
            figure = limits.get(name)
            point = next((p for p, text in WHERE.items() if text == where), None)
            if figure is None or point is None or value is None:
                continue
            bench, _, key = figure.partition(".")
            figures, _ = self.bench(bench, point)
            if figures is None or key not in figures:
                continue
            if abs(figures[key] - value) > 1e-4 * max(1.0, abs(value)):
                raise BuildError(f"values.csv gives {name} at {where} as {value}, the {bench} bench printed {figures[key]}")


def spec_figures(paths):
    """Row name to bench.figure from the configuration and its limits, read as plain TOML."""
    import tomllib

    figures = {}
    for path in paths:
        if not Path(path).is_file():
            continue
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                figures[spec["name"]] = spec["figure"]
    return figures


# Drift of the trained strobe code

@dataclass
class Drift:
    codes: dict              # point: (delay code, dtrim) or None
    delay_ps: float = None   # delay the code drift stands for, on the doubled-load delay table
    trim_ps: float = None
    kept: object = None      # model result at the doubled loads with the ss codes kept
    reason: str = ""


def code_drift(build):
    codes = {}
    for point in POINTS:
        figures, _ = build.bench("model", point)
        if figures and "delay_code" in figures and "dtrim" in figures:
            codes[point] = (int(figures["delay_code"]), int(figures["dtrim"]))
        else:
            codes[point] = None
    drift = Drift(codes)
    params = build.link_parameters(POINTS[1])
    if params is None:
        _, reason = build.bench("model", POINTS[1])
        drift.reason = reason or f"the model at {WHERE[POINTS[1]]} wrote no link parameters"
        return drift
    if codes[POINTS[0]] is None:
        drift.reason = build.bench("model", POINTS[0])[1] or "the model at ss printed no trained codes"
        return drift
    code, trim = codes[POINTS[0]]
    drift.kept = link.evaluate(params, codes=(code, trim))
    if codes[POINTS[1]] is not None:
        new_code, new_trim = codes[POINTS[1]]
        drift.delay_ps = float(params.path.delay[new_code] - params.path.delay[code]) * 1e12
        drift.trim_ps = float(params.path.trim[new_trim] - params.path.trim[trim]) * 1e12
    return drift


# Writing the table

def number(value, digits):
    return f"{value:.{digits}f}" if digits else f"{value:.0f}"


def cell(figure, digits):
    return number(figure.value, digits) if not figure.missing else f"missing ({figure.reason})"


def move(first, second, digits):
    if first.missing or second.missing:
        return "n/a"
    return f"{second.value - first.value:+.{digits}f}" if digits else f"{second.value - first.value:+.0f}"


def table(build):
    lines = ["| Margin | ss | ss, wire loads doubled | Move | From | Run |", "|---|---|---|---|---|---|"]
    for row in ROWS:
        first, second = (build.figure(row, point) for point in POINTS)
        label = f"{row.label} ({row.unit})" if row.unit else row.label
        runs = ", ".join(f"spec/{row.bench}/{point}" for point in POINTS)
        lines.append(f"| {label} | {cell(first, row.digits)} | {cell(second, row.digits)} | "
                     f"{move(first, second, row.digits)} | {row.origin} | {runs} |")
    return lines


def drift_text(build, drift):
    ss_codes, wire_codes = drift.codes[POINTS[0]], drift.codes[POINTS[1]]
    lines = ["| Strobe code | ss | ss, wire loads doubled | Move | From | Run |", "|---|---|---|---|---|---|"]
    for index, name in enumerate(("delay code", "dtrim")):
        first = Figure(ss_codes[index]) if ss_codes else Figure(reason="the model at ss printed no trained codes")
        second = Figure(wire_codes[index]) if wire_codes else Figure(reason=drift.reason or "the model printed no trained codes")
        lines.append(f"| {name} | {cell(first, 0)} | {cell(second, 0)} | {move(first, second, 0)} | model | "
                     f"spec/model/ss, spec/model/ss_wire_scale_2.0 |")
    for name, value in (("delay the code drift stands for (ps)", drift.delay_ps),
                        ("trim shift the dtrim drift stands for (ps)", drift.trim_ps)):
        shown = f"{value:+.2f}" if value is not None else f"missing ({drift.reason or 'no trained code at one of the points'})"
        lines.append(f"| {name} | | {shown} | | model | spec/model/ss_wire_scale_2.0 |")
    room = []
    for point in POINTS:
        figures, reason = build.bench("model", point)
        names = [f"{sampler}_{side}_ps" for sampler in ("even", "odd") for side in ("left", "right")]
        if figures is None or not all(name in figures for name in names):
            room.append(f"missing ({reason or 'the model printed no trained margins in ps'})")
        else:
            early = min(figures["even_left_ps"], figures["odd_left_ps"])
            late = min(figures["even_right_ps"], figures["odd_right_ps"])
            room.append(f"{early:.2f} early, {late:.2f} late")
    lines.append(f"| strobe shift the trained codes take before a sampler leaves the 1e-15 eye (ps) | {room[0]} | "
                 f"{room[1]} | | model | spec/model/ss, spec/model/ss_wire_scale_2.0 |")
    if drift.kept is not None:
        kept = (f"{drift.kept.margin_ui:.3f} UI, {drift.kept.margin_high * 1e3:.1f} mV above and "
                f"{drift.kept.margin_low * 1e3:.1f} mV below the trip point")
    else:
        kept = f"missing ({drift.reason})"
    lines.append(f"| margins with the ss codes kept | | {kept} | | model | spec/model/ss_wire_scale_2.0 |")
    return lines


def document(build, drift):
    date = build.date.strftime("%Y-%m-%d %H:%M UTC")
    out = [
        "# Margins with every wire load doubled",
        "",
        f"This page is generated by docgen/margins.py (`make margins`) from the build of "
        f"`signoff run signoff/brolane.toml` in {build.name}, whose report.json was written on {date} "
        f"with the verdict {build.verdict}. "
        "Edit the generator, not the page.",
        "",
        "Nothing analog is drawn on ASAP7, so the stand-in for layout is the slow corner with every local "
        "wire load doubled (wire_scale 2, 0.30 fF a net). The table sets each margin there beside the same "
        "margin at plain ss from the same run. Transistor figures come from the schematic, trained margins "
        "and codes from the link model, and the driver codes from the logic's calibration on transistor "
        "measurements. A figure that a run did not give is shown as missing with the reason the run gave.",
        "",
        *table(build),
        "",
        "## Drift of the trained strobe code",
        "",
        "The strobe is trained at bring-up. The sequencer runs reset, ZQ calibration, training, word "
        "alignment and the PRBS check when the start bit of the control register is written, and a start "
        "is ignored while a sequence runs. Once the link is up, the tracking mode (RETRAIN) walks the code out "
        "from where it is at a set interval, and keeps it inside the window that holds it. A wire-doubled "
        "condition is not a drift that a retrain could follow, though: it stands for layout, so the code "
        "that training finds there is the one that counts, and a code kept from plain ss sees whatever the "
        "doubled loads do to the strobe path. Below, the shift "
        "row gives how far the strobe may move against the data, either way, before one sampler leaves the "
        "eye at an estimated 1e-15, and the last row gives the model's margins at the doubled loads with the "
        "ss codes kept.",
        "",
        *drift_text(build, drift),
        "",
    ]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="a signoff build folder, such as build/signoff/brolane")
    parser.add_argument("output", nargs="?", default=str(ROOT / "doc" / "margins.md"))
    parser.add_argument("--config", nargs="*", default=[str(ROOT / "signoff" / "brolane.toml"),
                                                         str(ROOT / "signoff" / "brolane.limits.toml")])
    args = parser.parse_args(argv)
    try:
        build = Build(args.build)
        build.check_values(spec_figures(args.config))
        text = document(build, code_drift(build))
    except (BuildError, OSError) as error:
        print(f"margins: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    missing = text.count("missing (")
    print(f"margins: wrote {args.output} from {args.build}, {missing} figures missing")
    return 0


if __name__ == "__main__":
    sys.exit(main())
