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
# Detailed routing needs about an hour of CPU at this size, and signoff starts the flow about
# 11 to 17 minutes into CI, behind the lane and the block benches, so it gets six threads
THREADS = 6
STEPS = ("synth", "floorplan", "place", "cts", "grt")
CORNERS = ("slow", "fast")
# After detailed routing the clean block's slow setup slack came out 29.2 ps above its estimate
# with global-route parasitics (+26.4 to +55.6 ps, clean CI run of ecca9b8 and the same settings
# rerun), so an estimate is taken as at most 50 ps below what routing gives
GRT_ERROR_PS = 50
FLOW_FILES = ("config.mk", "brolane.sdc", "post_cts.tcl", "grt_check.tcl", "report.tcl")

# An endpoint line of report_checks -format end: endpoint, required, actual, slack, verdict
ENDPOINT = re.compile(r"^\S.*\s(-?\d+(?:\.\d+)?)\s+\((MET|VIOLATED)\)$")
GROUP = re.compile(r"^(max_delay/setup|min_delay/hold) group .+$")
VIOLATIONS = re.compile(r"Number of violations = (\d+)\.?$", re.MULTILINE)
CHECK_WARNING = re.compile(r"^Warning: There (?:is|are) (\d+) (.+?)\.$")
CHECKS_DONE = "check_setup finished"


class FlowError(RuntimeError):
    pass


def cpu_seconds():
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path.name} was not written")
    return path.read_text(errors="replace")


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
    for name in FLOW_FILES:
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
    """Smallest slack of a report_checks -format end report, one endpoint line per path group."""
    text = read_text(report)
    slacks = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("Endpoint") and line.endswith("Slack"):
            continue
        if not line or set(line) == {"-"} or line.startswith("Required") or GROUP.match(line):
            continue
        found = ENDPOINT.match(line)
        if not found:
            raise FlowError(f"{report.name}: unreadable line '{line}'")
        slacks.append(float(found.group(1)))
    if not slacks:
        raise FlowError(f"{report.name} holds no endpoint")
    return min(slacks)


def route_violations(log):
    """Violations after the detailed router's last iteration."""
    text = read_text(log)
    counts = VIOLATIONS.findall(text)
    if not counts:
        raise FlowError(f"{log.name} reports no violation count")
    return int(counts[-1])


def unconstrained_endpoints(report):
    """Endpoints that check_setup finds unconstrained. Any other finding of check_setup (a
    missing input delay, a register with no clock or several, a loop) stops the bench, because
    the slacks mean little until it is mended."""
    lines = read_text(report).splitlines()
    if CHECKS_DONE not in lines:
        raise FlowError(f"{report.name} is not complete")
    unconstrained = 0
    findings = []
    for line in lines[:lines.index(CHECKS_DONE)]:
        if not line.strip() or line.startswith("  "):
            continue
        found = CHECK_WARNING.match(line)
        if not found:
            raise FlowError(f"{report.name}: unreadable line '{line}'")
        if found.group(2) == "unconstrained endpoints" or found.group(2) == "unconstrained endpoint":
            unconstrained = int(found.group(1))
        else:
            findings.append(line)
    if findings:
        raise FlowError(f"check_setup: {' / '.join(findings)}")
    return unconstrained


def placed_instances(report):
    """All instances of the placed block, taps and ties included."""
    text = read_text(report)
    found = re.match(r"instances (\d+)$", text.splitlines()[0] if text else "")
    if not found:
        raise FlowError(f"{report.name} gives no instance count")
    return int(found.group(1))


def beyond_error(slack):
    """A setup estimate after global routing that routing cannot bring to zero."""
    return slack < -GRT_ERROR_PS


def missed_after_grt(estimates):
    """Corners whose setup estimate after global routing lies beyond the estimate's error."""
    return [f"{corner} {slack:.1f} ps" for corner, slack in estimates.items() if beyond_error(slack)]


def setup_bounds(estimates):
    """Setup figures of a block that stopped after global routing: the best slack that routing
    could give at each corner that missed, which is the estimate plus the estimate's error."""
    return {f"setup_slack_{corner}_ps": slack + GRT_ERROR_PS
            for corner, slack in estimates.items() if beyond_error(slack)}


def timed(stages, name, action):
    wall, cpu = time.time(), cpu_seconds()
    action()
    stages.append((name, time.time() - wall, cpu_seconds() - cpu))


def run_script(workdir, script, stem):
    make(workdir, "run", f"make_{stem}.log",
         extra=[f"RUN_SCRIPT={workdir}/flow/{script}", f"RUN_LOG_NAME_STEM=brolane_{stem}"])


def body(workdir, stages):
    prepare(workdir)
    for step in STEPS:
        timed(stages, step, lambda: make(workdir, step, f"make_{step}.log"))

    # Detailed routing takes most of the flow's time and does not repair timing, so a block that
    # misses setup after global routing by more than the estimate's error stops here, with its
    # estimates printed
    base = "asap7/brolane/base"
    reports = workdir / "reports" / base
    timed(stages, "grt check", lambda: run_script(workdir, "grt_check.tcl", "grt_check"))
    estimates = {corner: worst_slack(reports / f"brolane_grt_setup_{corner}.rpt") for corner in CORNERS}
    for corner, slack in estimates.items():
        print(f"grt_setup_slack_{corner}_ps = {slack:.1f}")
    missed = missed_after_grt(estimates)
    if missed:
        # The routed block's setup slack can be no better than the estimate plus its error, so
        # that bound stands as the missed corner's figure. Hold, route violations and the other
        # corner have no figure, so their rows fail for want of a value.
        print(f"not routed: setup missed after global routing ({', '.join(missed)}, estimates with "
              f"global-route parasitics); each missed corner's setup slack is printed as its bound, "
              f"the estimate plus {GRT_ERROR_PS} ps, and no other flow figure is printed", flush=True)
        return setup_bounds(estimates)

    timed(stages, "route", lambda: make(workdir, "route", "make_route.log"))
    timed(stages, "report", lambda: run_script(workdir, "report.tcl", "report"))

    figures = {}
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ps"] = worst_slack(reports / f"brolane_setup_{corner}.rpt")
        figures[f"hold_slack_{corner}_ps"] = worst_slack(reports / f"brolane_hold_{corner}.rpt")
    figures["route_violations"] = route_violations(workdir / "logs" / base / "5_2_route.log")
    figures["unconstrained_endpoints"] = unconstrained_endpoints(reports / "brolane_checks.rpt")
    figures["instances_placed"] = placed_instances(reports / "brolane_instances.rpt")
    return figures


def main():
    wall = time.time()
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve() / "run"
    stages = []
    try:
        figures = body(workdir, stages)
    except (FlowError, OSError, subprocess.SubprocessError) as error:
        figures = None
        failure = error
    for step, step_wall, step_cpu in stages:
        print(f"stage {step}: {step_wall:.0f} s wall, {step_cpu:.0f} CPU s")
    if figures is not None:
        for name, value in figures.items():
            print(f"{name} = {value:.1f}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_s = {cpu_seconds():.0f}")
    print(f"wall_s = {time.time() - wall:.0f}", flush=True)
    if figures is None:
        print(f"flow bench failed: {failure}", file=sys.stderr, flush=True)
        sys.exit(1)


if __name__ == "__main__":
    main()
