#!/usr/bin/env python3
"""Strobe idle bench: the strobe from reset, 20 us with both lines low, then a restart, through both strobe front ends and the merge."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import frontend  # noqa: E402
import measure  # noqa: E402
import simulate  # noqa: E402
import strobe  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
MODELS = Path("/opt/pdk/asap7/models")
PERIOD_PS = strobe.PERIOD_PS

# Strobe periods after a start or a restart before the receiver may use the clock. At ss the
# merged high time stays within 2 ps of its settled value from the 15th period after reset and
# the 13th after a restart, and the lane counts its preamble in words of four periods.
PREAMBLE_PERIODS = 20

START_PERIODS = 40          # from reset to the stop, as the strobe bench settles
REFERENCE_PERIODS = 8       # the settled high time is their mean, just before the stop
RESTART_PERIODS = PREAMBLE_PERIODS + 12
IDLE_US = 20.0

PAD_RELEASE_PS = 200.0      # the last low level of the pad falls to 0 V, as the TX holds the line at 0
QUIET_PS = 500.0            # lines at 0 V on either side of a phase boundary
MATCH_PS = 45.0             # a merged edge belongs to a pad edge within this of the settled delay
# With the one-node merge, pad to merged rise takes 94 to 100 ps at ss and less elsewhere, under a
# period, so the rise of the pad edge before comes 25 ps or more ahead of the edge. The bound of
# 75 ps set for the old merge's 176 to 182 ps at ss missed the rise at skew_vdd_high and failed
# the bench in the clean CI run of 15f09f0.
SET_MIN_PS = 30.0

# The switching phases run at the 1 ps step that ASAP7 needs, and the idle between them in a
# deck of its own with large steps. One deck with a breakpoint every 1 ps while the pads switch
# took three times the CPU time for the same waveforms.
RUN_STEP_PS = 1.0
IDLE_STEP_PS = 100000.0
# Nodes driven by a source take no initial condition
DRIVEN = {"vdd", "vddq", "line_t", "line_c", "rst_src"}


class BenchError(RuntimeError):
    pass


# measurement

def merged_pulses(time, out, pad_c, pad_t, vdd, vddq, start, stop, delay_set, delay_reset):
    """One entry per c pad rise in [START, STOP): the merged high time, or None for a missing pulse.

    The merged rise is looked for at the c pad rise plus the settled set delay, and the merged fall
    at the next t pad rise plus the settled reset delay. Merged rises that belong to no c pad
    rise are counted as extra, and a period with a glitch in it is both missing and extra.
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
        used.add(float(rise[0]))
        # a pulse whose end is not the one expected has no high time and counts as missing
        fall = falls[np.abs(falls - later_t[0] - delay_reset) < MATCH_PS]
        if fall.size != 1 or fall[0] <= rise[0]:
            highs.append(None)
            continue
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
    # The set delay is taken between SET_MIN_PS and a period later, and the reset delay so that
    # the high time lies within a period.
    c_edge = c_rises[c_rises < before][-4]
    t_edge = t_rises[t_rises > c_edge][0]
    set_delay = float(rises[rises > c_edge + SET_MIN_PS][0] - c_edge)
    reset_delay = float(falls[falls > t_edge][0] - t_edge)
    while reset_delay <= set_delay - PERIOD_PS / 2:
        reset_delay += PERIOD_PS
    return set_delay, reset_delay


def first_good(values, limit):
    """First period (from 1) from which every value is present and within LIMIT."""
    bad = [index for index, value in enumerate(values) if value is None or abs(value) > limit]
    return bad[-1] + 2 if bad else 1


def after_preamble(errors, extra_before, extra_after, preamble):
    """Missing and extra pulses after PREAMBLE periods, and the largest error there, sign kept.

    EXTRA_BEFORE and EXTRA_AFTER are the extra rises counted up to the end of the preamble and
    over the whole window; the difference is the count after it.
    """
    late = errors[preamble:]
    if not late:
        raise measure.MeasureError(f"no merged pulse was looked for after the {preamble}-period preamble")
    present = [value for value in late if value is not None]
    worst = max(present, key=abs) if present else float("nan")
    return late.count(None), extra_after - extra_before, worst


# stimulus and decks

def line_points(bursts, vddq, delay_ps, spread_offset):
    """PWL points of one line: a 1010 burst for each (start, stop), low and then 0 V in between."""
    points = [(0.0, 0.0)]
    for start, stop in bursts:
        burst = strobe.pad_points(start, stop, vddq, delay_ps, spread_offset)[1:]
        points += burst
        points.append((points[-1][0] + PAD_RELEASE_PS, 0.0))
    return points


def deck(title, cases, bursts, stop_ps, step_ps, vddq, start_state=None, saves=None):
    """One phase with both copies and the pads' BURSTS, from reset or from START_STATE.

    START_STATE maps node names to volts. The operating point holds those nodes there, so the
    devices' inner nodes come out consistent, and the run starts from it with the supplies up and
    reset low. Without it the supplies ramp from zero under reset. SAVES None saves every node.
    """
    lines = [f"* {title}", simulate.header_and_netlist()]
    if start_state is None:
        lines += [f"Vdd vdd 0 pwl(0 0 {strobe.RAMP_PS:.0f}p {{vdd}})",
                  f"Vddq vddq 0 pwl(0 0 {strobe.RAMP_PS:.0f}p {{vddq}})",
                  f"Vrst rst_src 0 pwl(0 {{vdd}} {strobe.RESET_PS:.1f}p {{vdd}} {strobe.RESET_PS + 15:.1f}p 0)"]
    else:
        lines += ["Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}", "Vrst rst_src 0 0"]
    lines += ["Rrst rst_src rst 100",
              f"Vpad_t line_t 0 {strobe.pwl(line_points(bursts, vddq, 0.0, 0))}",
              f"Vpad_c line_c 0 {strobe.pwl(line_points(bursts, vddq, PERIOD_PS / 2, 1))}"]
    for name, (shift_t, shift_c) in cases.items():
        lines += strobe.path_copy(name, strobe.TRIM_MIDDLE, shift_t, shift_c)
    if start_state is not None:
        lines += strobe.ic_lines({node: value for node, value in start_state.items() if node not in DRIVEN}, per_line=8)
    lines += [".options method=gear maxord=2", f".save {' '.join(saves) if saves else 'all'}",
              f".tran 1p {stop_ps:.1f}p 0 {step_ps:.0f}p{' uic' if start_state is None else ''}", ".end", ""]
    return "\n".join(lines)


def end_state(plot):
    """Every node's voltage at the last point of PLOT, inner nodes of the devices left out."""
    return {key[2:-1]: float(np.real(value[-1])) for key, value in plot.items()
            if key.startswith("v(") and "#" not in key}


def waves_of(plot, cases):
    names = ["time"] + [f"v({node}_{name})" for name in cases for node in ("pad_t", "pad_c", "strobe")]
    names += [f"v(xfe_{side}_{name}.duty)" for name in cases for side in ("t", "c")]
    missing = [name for name in names if name not in plot]
    if missing:
        raise BenchError(f"the run saved no {', '.join(missing)}")
    return {name: np.real(plot[name]) for name in names}


# runs

def run(cases, vdd, vddq, idle_us=IDLE_US, start_periods=START_PERIODS, restart_periods=RESTART_PERIODS,
        idle_step_ps=IDLE_STEP_PS):
    """The three phases. Returns the start and restart waveforms (each on its own time axis) and the idle's duty."""
    first_stop = strobe.STROBE_START_PS + start_periods * PERIOD_PS + PERIOD_PS / 2
    boundary = first_stop + PAD_RELEASE_PS + QUIET_PS
    idle_ps = idle_us * 1e6 - PAD_RELEASE_PS - 2 * QUIET_PS
    if idle_ps <= 0:
        raise BenchError(f"an idle of {idle_us} us is shorter than the quiet time around it")
    restart_stop = QUIET_PS + restart_periods * PERIOD_PS + PERIOD_PS / 2
    saves = [f"v({node}_{name})" for name in cases for node in ("pad_t", "pad_c", "strobe")]
    saves += [f"v(xfe_{side}_{name}.duty)" for name in cases for side in ("t", "c")]

    with simulate.step("start from reset"):
        plot = simulate.transient_ps(deck("strobe idle bench: start from reset", cases,
                                          [(strobe.STROBE_START_PS, first_stop)], boundary, RUN_STEP_PS, vddq),
                                     "strobeidle_start")
        start = waves_of(plot, cases)
        state = end_state(plot)
        del plot
        # every node was saved for the state, about 60 MB
        (simulate.run_folder() / "strobeidle_start.raw").unlink()
    with simulate.step("idle"):
        plot = simulate.transient_ps(deck("strobe idle bench: both lines low", cases, [], idle_ps, idle_step_ps,
                                          vddq, state), "strobeidle_idle")
        idle = waves_of(plot, cases)
        state = end_state(plot)
        del plot
    with simulate.step("restart"):
        plot = simulate.transient_ps(deck("strobe idle bench: restart", cases, [(QUIET_PS, restart_stop)],
                                          restart_stop + PAD_RELEASE_PS + 100.0, RUN_STEP_PS, vddq, state, saves),
                                     "strobeidle_restart")
        restart = waves_of(plot, cases)
    return {"start": start, "idle": idle, "restart": restart, "first_stop": first_stop, "restart_at": QUIET_PS,
            "restart_stop": restart_stop, "idle_points": idle["time"].size}


def judge(result, cases, vdd, vddq, preamble=PREAMBLE_PERIODS, verbose=True):
    """Figures of one run: pulses and high-time errors after the preamble, and the duty drift over the idle."""
    start, idle, restart = result["start"], result["idle"], result["restart"]
    first_stop = result["first_stop"]
    figures = {"preamble_periods": preamble}
    wrong, worst, settle, drifts, missing_early, unmeasured = 0, 0.0, {}, [], 0, []
    for name in cases:
        for side in ("t", "c"):
            key = f"v(xfe_{side}_{name}.duty)"
            at_stop = float(np.interp(first_stop + PAD_RELEASE_PS, start["time"], start[key]))
            at_restart = float(restart[key][0])
            drifts.append(at_restart - at_stop)
            if verbose:
                print(f"{name} {side}: duty {1e3 * at_stop:.1f} mV at the stop, {1e3 * idle[key][-1]:.1f} mV at the "
                      f"end of the idle, {1e3 * (at_restart - at_stop):+.1f} mV over it")

        arguments = [start[f"v(strobe_{name})"], start[f"v(pad_c_{name})"], start[f"v(pad_t_{name})"], vdd, vddq]
        delay_set, delay_reset = settled_delays(start["time"], *arguments, first_stop)
        before, _ = merged_pulses(start["time"], *arguments, first_stop - (REFERENCE_PERIODS + 1) * PERIOD_PS,
                                  first_stop - PERIOD_PS, delay_set, delay_reset)
        if None in before:
            raise measure.MeasureError(f"copy {name}: a merged pulse is missing in the periods before the stop")
        settled = float(np.mean(before))
        if verbose:
            print(f"{name} merge: set delay {delay_set:.1f} ps, reset delay {delay_reset:.1f} ps, settled high time "
                  f"{settled:.2f} ps ({settled - PERIOD_PS / 2:+.2f} ps from half)")

        for label, waves, begin, end in (("start", start, strobe.STROBE_START_PS, first_stop - PERIOD_PS),
                                         ("restart", restart, result["restart_at"], result["restart_stop"])):
            arguments = [waves["time"], waves[f"v(strobe_{name})"], waves[f"v(pad_c_{name})"],
                         waves[f"v(pad_t_{name})"], vdd, vddq]
            highs, extra = merged_pulses(*arguments, begin, end, delay_set, delay_reset)
            # extra rises up to the end of the preamble, counted over the same window cut short
            _, extra_early = merged_pulses(*arguments, begin, begin + preamble * PERIOD_PS, delay_set, delay_reset)
            errors = [None if value is None else value - settled for value in highs]
            missing, extra_late, largest = after_preamble(errors, extra_early, extra, preamble)
            wrong += missing + extra_late
            missing_early += errors[:preamble].count(None)
            if not np.isfinite(largest):
                unmeasured.append(f"{name} {label}")
            elif abs(largest) > abs(worst):
                worst = largest
            settle[f"{name}_{label}"] = first_good(errors, 2.0)
            if verbose:
                print(f"{name} {label}: {errors.count(None)} missing, {extra} extra in {len(errors)} periods; "
                      f"after the preamble {missing} missing, {extra_late} extra, largest error {largest:+.2f} ps; "
                      f"within 2 ps from period {first_good(errors, 2.0)}, within 1 ps from {first_good(errors, 1.0)}")
                print("    " + " ".join("miss" if value is None else f"{value:+.1f}" for value in errors))

    figures["pulses_wrong"] = wrong
    # without a pulse after the preamble the high-time row has no figure, and fails
    if unmeasured:
        print(f"no merged pulse after the preamble in {', '.join(unmeasured)}: the high-time error is not measured")
    else:
        figures["high_time_error_ps"] = worst
    figures["settled_period_start"] = max(value for key, value in settle.items() if key.endswith("_start"))
    figures["settled_period_restart"] = max(value for key, value in settle.items() if key.endswith("_restart"))
    figures["pulses_missing_in_preamble"] = missing_early
    figures["duty_drift_mv"] = 1e3 * max(drifts, key=abs)
    return figures


def body(idle_us=IDLE_US, idle_step_ps=IDLE_STEP_PS):
    corner = simulate.corner()
    vdd, vddq = corner.vdd, corner.vddq
    shift = strobe.offsets()[0]
    cases = {"plus": (shift, -shift), "minus": (-shift, shift)}
    print(f"3-sigma NMOS offset {1e3 * shift:+.2f} mV; {idle_us:g} us of idle", flush=True)
    result = run(cases, vdd, vddq, idle_us=idle_us, idle_step_ps=idle_step_ps)
    print(f"idle: {result['idle_points']} time points", flush=True)
    return judge(result, cases, vdd, vddq)


# design runs outside signoff

def corner_settings(name):
    limits = tomllib.loads((ROOT / "signoff" / "brolane.limits.toml").read_text())
    for corner in limits["corner"]:
        if corner["name"] == name:
            return corner
    raise SystemExit(f"no corner {name}")


def prepare(corner_name, folder, frontend_file):
    """Header, cells and .spiceinit in FOLDER, and the SIGNOFF_ variables that the bench modules read."""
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


def main():
    parser = argparse.ArgumentParser(description="Under signoff, no arguments. For a design run, a corner and a folder.")
    parser.add_argument("--corner")
    parser.add_argument("--folder")
    parser.add_argument("--frontend", default=str(ROOT / "circuits" / "rx_strobe_frontend.sp"))
    parser.add_argument("--idle-us", type=float, default=IDLE_US)
    parser.add_argument("--idle-step-ps", type=float, default=IDLE_STEP_PS)
    args = parser.parse_args()
    if args.corner:
        if not args.folder:
            parser.error("a design run needs --folder")
        prepare(args.corner, Path(args.folder).resolve(), args.frontend)
    simulate.bench_main("strobeidle", lambda: body(args.idle_us, args.idle_step_ps),
                        errors=(measure.MeasureError, frontend.BenchError, BenchError))


if __name__ == "__main__":
    main()
