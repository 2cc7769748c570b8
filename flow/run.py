#!/usr/bin/env python3
"""Flow bench: brolane_logic through the stock OpenROAD flow on ASAP7, timed at slow and fast."""

import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
THREADS = 2
STEPS = ("synth", "floorplan", "place", "cts", "route")
CORNERS = ("slow", "fast")

# An endpoint line of report_checks -format end: endpoint, required, actual, slack, verdict
ENDPOINT = re.compile(r"^\S+.*\s(-?\d+(?:\.\d+)?)\s+\((MET|VIOLATED)\)\s*$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)")
UNCONSTRAINED = re.compile(r"^Warning: There (?:is|are) (\d+) unconstrained endpoints?", re.MULTILINE)


class FlowError(RuntimeError):
    pass


def cpu_seconds():
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


def prepare(workdir):
    """Copy the RTL and the flow's own files into a fresh run folder."""
    if workdir.exists():
        shutil.rmtree(workdir)
    (workdir / "rtl").mkdir(parents=True)
    (workdir / "flow").mkdir()
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise FlowError("no RTL in rtl/")
    for path in sources:
        shutil.copy2(path, workdir / "rtl")
    for name in ("config.mk", "brolane.sdc", "post_cts.tcl", "report.tcl"):
        shutil.copy2(HERE / name, workdir / "flow")


def make(workdir, target, log_name, extra=()):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError("FLOW_HOME is not set or holds no Makefile")
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={workdir}/flow/config.mk",
               f"WORK_HOME={workdir}", f"NUM_CORES={THREADS}", *extra, target]
    with open(workdir / log_name, "w") as log:
        result = subprocess.run(command, cwd=workdir, stdout=log, stderr=subprocess.STDOUT,
                                env={**os.environ, "BROLANE_SDC": str(workdir / "flow" / "brolane.sdc")})
    if result.returncode != 0:
        tail = (workdir / log_name).read_text(errors="replace").strip().splitlines()[-3:]
        raise FlowError(f"make {target} failed: {' / '.join(tail)}")


def worst_slack(report):
    """Smallest slack over the endpoint lines of a report_checks -format end report."""
    if not report.is_file():
        raise FlowError(f"{report.name} was not written")
    slacks = [float(m.group(1)) for line in report.read_text().splitlines()
              if (m := ENDPOINT.match(line.strip()))]
    if not slacks:
        raise FlowError(f"{report.name} holds no endpoint")
    return min(slacks)


def route_violations(log):
    """Violations after the detailed router's last iteration."""
    if not log.is_file():
        raise FlowError(f"{log.name} was not written")
    counts = VIOLATIONS.findall(log.read_text(errors="replace"))
    if not counts:
        raise FlowError(f"{log.name} reports no violation count")
    return int(counts[-1])


def unconstrained_endpoints(report):
    """Endpoints that check_setup finds unconstrained; its report is empty when there are none."""
    if not report.is_file():
        raise FlowError(f"{report.name} was not written")
    text = report.read_text()
    if "check_setup finished" not in text:
        raise FlowError(f"{report.name} is not complete")
    found = UNCONSTRAINED.search(text)
    return int(found.group(1)) if found else 0


def body(workdir):
    prepare(workdir)
    for step in STEPS:
        make(workdir, step, f"make_{step}.log")
    make(workdir, "run", "make_report.log",
         extra=[f"RUN_SCRIPT={workdir}/flow/report.tcl", "RUN_LOG_NAME_STEM=brolane_report"])

    base = "asap7/brolane/base"
    reports = workdir / "reports" / base
    figures = {}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ps"] = worst_slack(reports / f"brolane_setup_{corner}.rpt")
        figures[f"hold_slack_{corner}_ps"] = worst_slack(reports / f"brolane_hold_{corner}.rpt")
    figures["route_violations"] = route_violations(workdir / "logs" / base / "5_2_route.log")
    figures["unconstrained_endpoints"] = unconstrained_endpoints(reports / "brolane_unconstrained.rpt")
    return figures


def main():
    wall = time.time()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve() / "run"
    try:
        figures = body(workdir)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        print(f"flow: {cpu_seconds():.0f} CPU s, {time.time() - wall:.0f} s wall", flush=True)
        print(f"flow bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"flow: {cpu_seconds():.0f} CPU s, {time.time() - wall:.0f} s wall")


if __name__ == "__main__":
    main()
