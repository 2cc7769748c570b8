#!/usr/bin/env python3
"""Bathtub of the link model at each corner, from the model bench's run folders of one signoff build."""

import argparse
import json
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "docgen"))
from margins import BuildError, read_figures  # noqa: E402
from model import link, margin, strobe  # noqa: E402
from model.pulse import ModelError  # noqa: E402

CORNERS = ("tt", "ss", "ff", "skew_vdd_high", "skew_vdd_low")
FLOOR = 1e-40


def corner_curve(folder, corner):
    """Sampling instants against the eye centre (UI), their error rates, and the trained samplers' instants."""
    run = folder / "spec" / "model" / corner
    log = run / "command.log"
    if not log.is_file():
        raise BuildError(f"{run}: the model bench left no command.log")
    figures, failure = read_figures(log)
    if failure:
        raise BuildError(f"{run}: the model bench stopped: {failure}")
    if "delay_code" not in figures or "dtrim" not in figures:
        raise BuildError(f"{log}: no trained delay code and dtrim")
    params = link.load(run / "link_parameters.json")
    codes = (int(figures["delay_code"]), int(figures["dtrim"]))
    result = link.evaluate(params, codes=codes)
    ui = params.ui
    centre = result.eye.centre
    times = centre + np.linspace(-0.75, 0.75, 601) * ui
    rates = margin.bathtub(result.raw_eye, times, params.jitter, params.noise)
    marks = {}
    for sampler in strobe.SAMPLERS:
        offset = strobe.offset(params.path, sampler, *codes, result.centre, ui)
        marks[sampler] = (offset / ui, float(margin.bathtub(result.raw_eye, [centre + offset], params.jitter, params.noise)[0]))
    return (times - centre) / ui, rates, marks, result, codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("build", help="a signoff build folder, such as build/signoff/brolane")
    parser.add_argument("output", nargs="?", default=str(ROOT / "doc" / "bathtub.png"))
    args = parser.parse_args(argv)
    folder = Path(args.build)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    try:
        report = folder / "report.json"
        verdict = json.loads(report.read_text())["verdict"]
        date = datetime.fromtimestamp(report.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
        curves = {corner: corner_curve(folder, corner) for corner in CORNERS}
    except (BuildError, ModelError, OSError, KeyError, ValueError) as error:
        print(f"bathtub: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(7.5, 4.2), dpi=100)
    for corner, (phase, rates, marks, result, codes) in curves.items():
        line, = axes.semilogy(phase, np.maximum(rates, FLOOR), linewidth=1.0,
                              label=f"{corner}: code {codes[0]}, dtrim {codes[1]}, margin {result.margin_ui:.3f} UI")
        # The trained instants sit far below the floor, so they are drawn as ticks above it
        for sampler, style in (("even", "-"), ("odd", ":")):
            at, _ = marks[sampler]
            axes.semilogy([at, at], [FLOOR, 1e-32], style, color=line.get_color(), linewidth=1.5)
    axes.axhline(link.TARGET_ERROR_RATE, color="grey", linestyle="--", linewidth=0.8)
    axes.set_ylim(FLOOR, 1)
    axes.set_xlim(-0.6, 0.6)
    axes.set_xlabel("sampling instant against the eye centre (UI)")
    axes.set_ylabel("estimated error rate")
    axes.set_title(f"Link model bathtub, ticks at the trained even (solid) and odd (dotted) samplers\n"
                   f"signoff run signoff/brolane.toml, {date}, verdict {verdict}", fontsize=9)
    axes.legend(fontsize=7, loc="upper center", framealpha=0.9)
    axes.grid(True, which="major", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.output)
    print(f"bathtub: wrote {args.output} from {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
