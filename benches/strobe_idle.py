#!/usr/bin/env python3
"""Idle and restart of the strobe duty loops: the strobe settles, stops for a long idle, then restarts.

A design study, run outside signoff: python3 benches/strobe_idle.py CORNER FOLDER. The deck takes
the corner from the limits file and includes the cells directly.
"""

import argparse
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import measure  # noqa: E402
import simulate  # noqa: E402
import strobe  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path("/opt/pdk/asap7/models")
PERIOD_PS = strobe.PERIOD_PS

# Only the running strobe needs the 1 ps step. A tick source puts a breakpoint every TICK_PS
# while the pads switch, and the idle in between runs at up to IDLE_STEP_PS.
TICK_PS = 1.0
IDLE_STEP_PS = 2000.0
PAD_RELEASE_PS = 200.0     # the last low level of the pad falls to 0 V, as the TX holds the line at 0
MATCH_PS = 45.0            # a merged edge belongs to a pad edge within this of the settled delay


def corner_settings(name):
    limits = tomllib.loads((ROOT / "signoff" / "brolane.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    raise SystemExit(f"no corner {name}")


def prepare(corner_name, folder, frontend_file):
    """Header, cells and .spiceinit in FOLDER, and the SIGNOFF_ variables the bench modules read."""
    corner = corner_settings(corner_name)
    folder.mkdir(parents=True, exist_ok=True)
    model = MODELS / "ngspice" / f"7nm_{corner['process'].upper()}.pm"
    header = [f"* {corner_name}", f".include {model}", ".option seed=1 reltol=1e-3", f".temp {corner['temp']}",
              f".param vdd={corner['vdd']}"]
    header += [f".param {key}={value}" for key, value in corner["params"].items()]
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = [ROOT / "circuits" / "pad_esd.sp", ROOT / "circuits" / "rx_frontend.sp", Path(frontend_file),
             ROOT / "circuits" / "rx_strobe_merge.sp"]
    (folder / "cells.spice").write_text("\n".join(path.read_text() for path in cells))
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
                                       f"osdi {MODELS}/osdi/bsimcmg.osdi\n")
    os.environ.update({"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(folder / "cells.spice"),
                       "SIGNOFF_DIR": str(folder), "SIGNOFF_CORNER": corner_name, "SIGNOFF_VDD": str(corner["vdd"]),
                       "SIGNOFF_TEMP": str(corner["temp"])})
    for key, value in corner["params"].items():
        os.environ[f"SIGNOFF_{key.upper()}"] = str(value)
    return simulate.corner()


def line_points(bursts, vddq, delay_ps, spread_offset):
    """PWL points of one line: a 1010 burst for each (start, stop), low and then 0 V in between."""
    points = [(0.0, 0.0)]
    for start, stop in bursts:
        burst = strobe.pad_points(start, stop, vddq, delay_ps, spread_offset)[1:]
        points += burst
        points.append((points[-1][0] + PAD_RELEASE_PS, 0.0))
    return points


def tick_points(windows):
    points, level = [(0.0, 0.0)], 0
    for begin, end in windows:
        for moment in np.arange(begin, end, TICK_PS):
            level = 1 - level
            points.append((float(moment), 0.1 * level))
    return points


def deck(cases, bursts, stop_ps, vdd, vddq, extra_nodes=()):
    lines = [f"* strobe duty loops through idle and restart", simulate.header_and_netlist(),
             f"Vdd vdd 0 pwl(0 0 {strobe.RAMP_PS:.0f}p {{vdd}})", f"Vddq vddq 0 pwl(0 0 {strobe.RAMP_PS:.0f}p {{vddq}})",
             f"Vpad_t line_t 0 {strobe.pwl(line_points(bursts, vddq, 0.0, 0))}",
             f"Vpad_c line_c 0 {strobe.pwl(line_points(bursts, vddq, PERIOD_PS / 2, 1))}",
             f"Vrst rst_src 0 pwl(0 {{vdd}} {strobe.RESET_PS:.1f}p {{vdd}} {strobe.RESET_PS + 15:.1f}p 0)",
             "Rrst rst_src rst 100"]
    windows = [(0.0, bursts[0][1] + PAD_RELEASE_PS + 100.0)]
    windows += [(start - 100.0, min(stop + PAD_RELEASE_PS + 100.0, stop_ps)) for start, stop in bursts[1:]]
    lines += [f"Vtick tick 0 {strobe.pwl(tick_points(windows))}", "Rtick tick 0 1k"]
    saves = ["v(line_t)", "v(line_c)"]
    for name, (shift_t, shift_c) in cases.items():
        lines += strobe.path_copy(name, strobe.TRIM_MIDDLE, shift_t, shift_c)
        saves += [f"v(pad_t_{name})", f"v(pad_c_{name})", f"v(fe_t_{name})", f"v(fe_c_{name})", f"v(strobe_{name})"]
        for side in ("t", "c"):
            saves += [f"v(xfe_{side}_{name}.duty)", f"v(xfe_{side}_{name}.buf_in)"]
            saves += [f"v(xfe_{side}_{name}.{node})" for node in extra_nodes]
    lines += [".options method=gear maxord=2", f".save {' '.join(saves)}",
              f".tran 1p {stop_ps:.1f}p 0 {IDLE_STEP_PS:.0f}p uic", ".end", ""]
    return "\n".join(lines)


def value_at(time, wave, moment):
    return float(np.interp(moment, time, wave))


def merged_pulses(time, out, pad_c, pad_t, vdd, vddq, start, stop, delay_set, delay_reset):
    """One entry per c pad rise in [START, STOP): the merged high time, or None for a missing pulse.

    The merged rise is looked for at the c pad rise plus the settled set delay, and the merged fall
    at the next t pad rise plus the settled reset delay. Merged rises that belong to no c pad
    rise are counted as extra.
    """
    rises = measure.crossings(time, out, vdd / 2, +1)
    falls = measure.crossings(time, out, vdd / 2, -1)
    c_rises = measure.crossings(time, pad_c, vddq / 2, +1)
    t_rises = measure.crossings(time, pad_t, vddq / 2, +1)
    c_rises = c_rises[(c_rises >= start) & (c_rises < stop)]
    highs, used, last = [], set(), start
    for edge in c_rises:
        later_t = t_rises[t_rises > edge]
        if later_t.size == 0:
            break
        last = edge
        rise = rises[np.abs(rises - edge - delay_set) < MATCH_PS]
        if rise.size != 1:
            highs.append(None)
            continue
        fall = falls[np.abs(falls - later_t[0] - delay_reset) < MATCH_PS]
        if fall.size != 1 or fall[0] <= rise[0]:
            highs.append(None)
            continue
        used.add(float(rise[0]))
        highs.append(float(fall[0] - rise[0]))
    window = rises[(rises >= start) & (rises < last + delay_set + MATCH_PS)]
    extra = sum(1 for rise in window if float(rise) not in used)
    return highs, extra


def settled_delays(time, out, pad_c, pad_t, vdd, vddq, before):
    """Set and reset delays of the merge path over the last periods before BEFORE."""
    rises = measure.crossings(time, out, vdd / 2, +1)
    falls = measure.crossings(time, out, vdd / 2, -1)
    c_rises = measure.crossings(time, pad_c, vddq / 2, +1)
    t_rises = measure.crossings(time, pad_t, vddq / 2, +1)
    # The path can take more than a period (skew_vdd_high), so the set delay is taken between
    # MATCH_PS and a period later, and the reset delay so that the high time lies within a period.
    c_edge = c_rises[c_rises < before][-4]
    t_edge = t_rises[t_rises > c_edge][0]
    set_delay = float(rises[rises > c_edge + MATCH_PS][0] - c_edge)
    reset_delay = float(falls[falls > t_edge][0] - t_edge)
    while reset_delay <= set_delay - PERIOD_PS / 2:
        reset_delay += PERIOD_PS
    return set_delay, reset_delay


def first_good(values, limit):
    """First period (from 1) from which every value is present and within LIMIT."""
    bad = [index for index, value in enumerate(values) if value is None or abs(value) > limit]
    return bad[-1] + 2 if bad else 1


def report(waves, time, cases, vdd, vddq, first_stop, restart, stop):
    """Duty through the idle, and the merged high time by period after the start and after the restart."""
    for name in cases:
        for side in ("t", "c"):
            duty = waves[f"v(xfe_{side}_{name}.duty)"]
            running = (time > first_stop - 8 * PERIOD_PS) & (time < first_stop)
            marks = [first_stop + PAD_RELEASE_PS] + [first_stop + 1e6 * mark for mark in (1.0, 5.0)
                                                      if first_stop + 1e6 * mark < restart] + [restart - 100.0]
            print(f"{name} {side}: duty while running {1e3 * duty[running].min():.0f} to {1e3 * duty[running].max():.0f} mV "
                  f"(mean {1e3 * duty[running].mean():.0f}); at the stop, 1 and 5 us and the restart "
                  + " ".join(f"{1e3 * value_at(time, duty, mark):.0f}" for mark in marks) + " mV; buf_in at the restart "
                  f"{1e3 * value_at(time, waves[f'v(xfe_{side}_{name}.buf_in)'], restart - 1.0):.0f} mV")
        out, pad_c, pad_t = waves[f"v(strobe_{name})"], waves[f"v(pad_c_{name})"], waves[f"v(pad_t_{name})"]
        delay_set, delay_reset = settled_delays(time, out, pad_c, pad_t, vdd, vddq, first_stop)
        before, _ = merged_pulses(time, out, pad_c, pad_t, vdd, vddq, first_stop - 9 * PERIOD_PS, first_stop - PERIOD_PS,
                                  delay_set, delay_reset)
        settled = float(np.mean([value for value in before if value is not None]))
        print(f"{name} merge: set delay {delay_set:.1f} ps, reset delay {delay_reset:.1f} ps, settled high time "
              f"{settled:.2f} ps ({settled - PERIOD_PS / 2:+.2f} ps from half)")
        for label, begin, end in (("start", strobe.STROBE_START_PS, first_stop - PERIOD_PS), ("restart", restart, stop)):
            highs, extra = merged_pulses(time, out, pad_c, pad_t, vdd, vddq, begin, end, delay_set, delay_reset)
            errors = [None if value is None else value - settled for value in highs]
            pairs = [None if a is None or b is None else (a + b) / 2 for a, b in zip(errors[:-1], errors[1:])]
            print(f"{name} {label}: {errors.count(None)} missing, {extra} extra; within 2 ps from period "
                  f"{first_good(errors, 2.0)}, within 1 ps from {first_good(errors, 1.0)}, two-period mean within "
                  f"0.3 ps from {first_good(pairs, 0.3)} of {len(errors)}")
            print("    " + " ".join("miss" if value is None else f"{value:+.1f}" for value in errors))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("folder")
    parser.add_argument("--idle-us", type=float, default=20.0)
    parser.add_argument("--settle", type=int, default=48, help="strobe periods before the idle")
    parser.add_argument("--after", type=int, default=40, help="strobe periods after the restart")
    parser.add_argument("--frontend", default=str(ROOT / "circuits" / "rx_strobe_frontend.sp"))
    parser.add_argument("--shift", type=float, help="NMOS offset for 3 sigma; measured when not given")
    parser.add_argument("--cases", default="plus,minus")
    parser.add_argument("--nodes", default="", help="more nodes of each front end to save, comma-separated")
    parser.add_argument("--reread", action="store_true", help="report on the folder's idle.npz without simulating")
    args = parser.parse_args()

    folder = Path(args.folder).resolve()
    corner = prepare(args.corner, folder, args.frontend) if not args.reread else None
    first_stop = strobe.STROBE_START_PS + args.settle * PERIOD_PS + PERIOD_PS / 2
    restart = first_stop + args.idle_us * 1e6
    stop = restart + args.after * PERIOD_PS + PERIOD_PS / 2

    if args.reread:
        settings = corner_settings(args.corner)
        vdd, vddq = settings["vdd"], settings["params"]["vddq"]
        stored = np.load(folder / "idle.npz")
        waves = {key.replace("v_", "v(", 1) + ")": stored[key] for key in stored.files if key.startswith("v_")}
        cases = sorted({key[len("v(strobe_"):-1] for key in waves if key.startswith("v(strobe_")})
        report(waves, stored["time"], cases, vdd, vddq, first_stop, restart, stop)
        return

    vdd, vddq = corner.vdd, corner.vddq
    shift = args.shift if args.shift is not None else strobe.offsets()[0]
    every = {"plus": (shift, -shift), "minus": (-shift, shift), "nominal": (0.0, 0.0)}
    cases = {name: every[name] for name in args.cases.split(",")}
    print(f"corner {args.corner}, 3-sigma NMOS offset {1e3 * shift:.2f} mV, cases {', '.join(cases)}", flush=True)

    bursts = [(strobe.STROBE_START_PS, first_stop), (restart, stop)]
    nodes = [node for node in args.nodes.split(",") if node]
    plot = simulate.transient_ps(deck(cases, bursts, stop + 300.0, vdd, vddq, nodes), "strobe_idle")
    time = plot["time"]
    print(f"points {time.size}, cpu_s {simulate.cpu_seconds():.1f}", flush=True)
    waves = {key: np.real(value) for key, value in plot.items()}
    np.savez_compressed(folder / "idle.npz", **{key.replace("(", "_").replace(")", ""): value
                                                for key, value in waves.items()})
    report(waves, time, cases, vdd, vddq, first_stop, restart, stop)
    print(f"cpu_s = {simulate.cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
