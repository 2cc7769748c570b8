#!/usr/bin/env python3
"""Strobe delay code stepped while the strobe runs: divider and clock periods through every step."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import simulate  # noqa: E402
import waves  # noqa: E402
from delayline import drivers  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402

ENABLES = 79
EDGE_PS = 12.0
SOURCE_OHM = 200
RESET_OHM = 100
ENABLE_EDGE_PS = 15.0
RESET_PS = 300.0
CHAIN_NODES = 17

# The logic's own rule is one code step at a time and at least 8 strobe cycles between steps.
# Each step here lands 1/STEPS of a strobe period later in the cycle than the one before, so the
# steps together sweep the enable edge across a whole period of the running chain.
STEPS = 5
CYCLES_APART = 8
FIRST_STEP_PS = 1200.0
CHECK_BEFORE_CYCLES = 3

# The run ends this many strobe cycles after the last step, which covers a whole divider period
# after it. Ending 9 cycles after it, as before the enable drivers, gave the same worst periods at ss.
CHECK_AFTER_CYCLES = 5

# Periods are counted to 10 ps, so a 2 ps step limit is plenty, and it keeps the bench under
# 3 CPU minutes at ss.
STEP_LIMIT_PS = 2

# A divider period that is off by more than this is a lost or extra strobe pulse, or a cut one.
# One code step moves the strobe by at most 2.3 ps and a lost pulse by a whole strobe period.
TOLERANCE_PS = 10.0

# Walks at both ends of the range, as (name, first code, direction)
WALKS = (("up", 0, 1), ("down", ENABLES, -1))


# measurement

def period_errors(rises, expected, tolerance, start, stop):
    """Periods between rising edges in [START, STOP] that differ from EXPECTED by more than TOLERANCE.

    The gaps from START to the first edge and from the last edge to STOP count as wrong periods
    when they are already too long, so a clock that starts late or stops is caught. Returns
    (wrong periods, periods checked, worst deviation).
    """
    rises = np.asarray(rises, dtype=float)
    if stop - start < 2 * expected:
        raise MeasureError("the checked span must hold at least two periods")
    inside = rises[(rises >= start) & (rises <= stop)]
    if inside.size < 2:
        raise MeasureError("fewer than two rising edges in the checked span")
    periods = np.diff(inside)
    deviation = periods - expected
    wrong = int(np.count_nonzero(np.abs(deviation) > tolerance))
    worst = float(deviation[np.argmax(np.abs(deviation))])
    if stop - inside[-1] > expected + tolerance:
        wrong += 1
        worst = max(worst, stop - inside[-1] - expected, key=abs)
    if inside[0] - start > expected + tolerance:
        wrong += 1
        worst = max(worst, inside[0] - start - expected, key=abs)
    return wrong, int(periods.size), worst


def phase_shift(input_rises, output_rises, before, after, period):
    """How far the output edges moved between BEFORE and AFTER, against the running input clock.

    Each side takes the mean phase of the last two output edges before its moment, modulo PERIOD,
    and the difference is folded into half a period either way.
    """
    input_rises = np.asarray(input_rises, dtype=float)
    output_rises = np.asarray(output_rises, dtype=float)
    if input_rises.size == 0:
        raise MeasureError("the input clock has no rising edge")
    phases = []
    for moment in (before, after):
        edges = output_rises[output_rises < moment][-2:]
        if edges.size < 2:
            raise MeasureError("too few output edges before a moment asked for")
        phases.append(np.mean(np.mod(edges - input_rises[0], period)))
    return float(np.mod(phases[1] - phases[0] + period / 2, period) - period / 2)


def code_times(first_code, direction, steps, first_step, period, cycles_apart):
    """(time, code) of every step of one walk."""
    if first_code + direction * steps not in range(ENABLES + 1):
        raise MeasureError("the walk leaves the code range")
    spacing = cycles_apart * period + period / steps
    return [(first_step + index * spacing, first_code + direction * (index + 1)) for index in range(steps)]


# deck

def enable_source(name, start_high, changes, edge_ps):
    """One enable driven as a logic output, switching at CHANGES (times in ps)."""
    level = 1 if start_high else 0
    points = [f"0 {{vdd*{level}}}"]
    for moment in changes:
        points.append(f"{moment - edge_ps / 2:.2f}p {{vdd*{level}}}")
        level = 1 - level
        points.append(f"{moment + edge_ps / 2:.2f}p {{vdd*{level}}}")
    return [f"V{name} {name} 0 pwl({' '.join(points)})"]


def copy_lines(index, first_code, direction, steps, period):
    """rx_delay, rx_clkbuf and rx_div4 with phase loads, walking the code from FIRST_CODE."""
    lines = [f"* walk from code {first_code}",
             f"Rsrc{index} strobe a{index} {{{SOURCE_OHM}*res_scale}}",
             f"Ndrvn{index} in{index} a{index} 0 0 nmos_rvt l=20n nfin=4",
             f"Ndrvp{index} in{index} a{index} vdd vdd pmos_rvt l=20n nfin=4",
             f"Cin{index} in{index} 0 {{0.15f*wire_scale*cap_scale}}"]
    schedule = dict((code - (1 if direction > 0 else 0), moment)
                    for moment, code in code_times(first_code, direction, steps, FIRST_STEP_PS, period,
                                                   CYCLES_APART))
    for bit in range(ENABLES):
        name = f"en{index}_{bit}"
        changes = [schedule[bit]] if bit in schedule else []
        lines += enable_source(name, bit < first_code, changes, ENABLE_EDGE_PS)
    ports = " ".join(f"en{index}_{bit}" for bit in range(ENABLES))
    phases = " ".join(f"ph{k}_{index}" for k in range(4)) + " " + " ".join(f"phl{k}_{index}" for k in range(4))
    lines += [f"Xdelay{index} in{index} out{index} {ports} vdd 0 rx_delay",
              f"Xbuf{index} out{index} ck{index} ckb{index} vdd 0 rx_clkbuf",
              f"Xdiv{index} ck{index} ckb{index} rst {phases} vdd 0 rx_div4"]
    lines.append("* sampler and demux clock loads stand in for the two samplers and two demuxes")
    lines += [f"Nlck{index}p lck{index} ck{index} vdd vdd pmos_rvt l=20n nfin=6",
              f"Nlck{index}n lck{index} ck{index} 0 0 nmos_rvt l=20n nfin=6",
              f"Nlckb{index}p lckb{index} ckb{index} vdd vdd pmos_rvt l=20n nfin=6",
              f"Nlckb{index}n lckb{index} ckb{index} 0 0 nmos_rvt l=20n nfin=6",
              f"Clck{index} lck{index} 0 {{0.15f*wire_scale*cap_scale}}",
              f"Clckb{index} lckb{index} 0 {{0.15f*wire_scale*cap_scale}}"]
    for k in range(4):
        for early in ("ph", "phl"):
            net = f"{early}{k}_{index}"
            lines += [f"Nl{net}p l{net} {net} vdd vdd pmos_rvt l=20n nfin=6",
                      f"Nl{net}n l{net} {net} 0 0 nmos_rvt l=20n nfin=6",
                      f"Cl{net} l{net} 0 {{0.15f*wire_scale*cap_scale}}"]
    return lines


def deck(period, stop, chains=()):
    # Start from the rest state with uic and the divider in reset. ngspice found no operating
    # point at ff, because the keeper stack nodes of the divider float while it is in reset.
    # CHAINS, from drivers(), starts every net of the enable drivers at its level.
    body = []
    initial = []
    for index, (_, first_code, direction) in enumerate(WALKS):
        body += copy_lines(index, first_code, direction, STEPS, period)
        chain = " ".join(f"v(xdelay{index}.n{node})={'{vdd}' if node % 2 == 0 else '0'}"
                         for node in range(CHAIN_NODES))
        chain += "".join(f" v(xdelay{index}.{net})={'{vdd}' if (enable < first_code) == (position % 2 == 1) else '0'}"
                         for enable, nets in chains for position, net in enumerate(nets))
        divider = " ".join(f"v(ph{k}_{index})={level} v(phl{k}_{index})={level}"
                           for k, level in ((0, "0"), (1, "0"), (2, "{vdd}"), (3, "{vdd}")))
        slaves = " ".join(f"v(xdiv{index}.{flop}.s1)={{vdd}} v(xdiv{index}.{flop}.s2)=0"
                          for flop in ("xa", "xb", "xal", "xbl"))
        initial.append(f".ic v(a{index})={{vdd}} v(in{index})=0 v(out{index})=0 v(ck{index})=0 "
                       f"v(ckb{index})={{vdd}} v(xbuf{index}.m)={{vdd}} v(xbuf{index}.s)={{vdd}} "
                       f"v(xbuf{index}.r)=0 {divider} {slaves} {chain}")
    saves = " ".join(f"v(in{index}) v(ck{index}) v(ph0_{index})" for index in range(len(WALKS)))
    source = waves.clock("strobe", "strobe", "{vdd}", 5.0, EDGE_PS, period / 2 - EDGE_PS, period)
    reset = (f"Vrst rst_src 0 pwl(0 {{vdd}} {RESET_PS}p {{vdd}} {RESET_PS + ENABLE_EDGE_PS}p 0)\n"
             f"Rrst rst_src rst {{{RESET_OHM}*res_scale}}")
    return f"""* delaystep bench, strobe delay code walked while the strobe runs
{simulate.header_and_netlist()}

Vdd vdd 0 {{vdd}}
{source}
{reset}

{chr(10).join(body)}

{chr(10).join(initial)}

.options method=trap vntol=1e-5 abstol=1e-10 klu
.save {saves}
.tran 0.5p {stop:.0f}p 0 {STEP_LIMIT_PS}p uic
.end
"""


def body():
    corner = simulate.corner(("vdd", "rate_gbps"))
    period = 2 * corner.ui * 1e12
    level = corner.vdd / 2
    last_step = code_times(0, 1, STEPS, FIRST_STEP_PS, period, CYCLES_APART)[-1][0]
    stop = last_step + CHECK_AFTER_CYCLES * period
    chains = drivers(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    _, raw = simulate.run(deck(period, stop, chains), "delaystep")
    plot = simulate.read_raw(raw)[-1]
    time = plot["time"] * 1e12

    # Periods are counted from a few strobe cycles before the first step to the end
    start = FIRST_STEP_PS - CHECK_BEFORE_CYCLES * period
    figures = {"divider_period_errors": 0, "ck_period_errors": 0, "divider_periods": 0,
               "divider_worst_ps": 0.0, "ck_worst_ps": 0.0, "steps": 0}
    for index, (name, first_code, direction) in enumerate(WALKS):
        ph0 = crossings(time, plot[f"v(ph0_{index})"], level, +1)
        ck = crossings(time, plot[f"v(ck{index})"], level, +1)
        wrong, count, worst = period_errors(ph0, 4 * period, TOLERANCE_PS, start, stop)
        ck_wrong, ck_count, ck_worst = period_errors(ck, period, TOLERANCE_PS, start, stop)
        steps = code_times(first_code, direction, STEPS, FIRST_STEP_PS, period, CYCLES_APART)
        inputs = crossings(time, plot[f"v(in{index})"], level, +1)
        moved = phase_shift(inputs, ck, steps[0][0], stop, period)
        if direction * moved < 0.5 * STEPS:
            raise MeasureError(f"walk {name}: the strobe moved {moved:+.2f} ps over {STEPS} steps, "
                               "so the code did not step")
        print(f"walk {name}: codes {first_code} to {steps[-1][1]}, {STEPS} steps {CYCLES_APART} strobe cycles "
              f"and {period / STEPS:.1f} ps apart; ck moved {moved:+.2f} ps; {count} divider periods, "
              f"{wrong} off 4 strobe periods by more than {TOLERANCE_PS:g} ps (worst {worst:+.2f} ps); "
              f"{ck_count} ck periods, {ck_wrong} off (worst {ck_worst:+.2f} ps)")
        figures["divider_period_errors"] += wrong
        figures["ck_period_errors"] += ck_wrong
        figures["divider_periods"] += count
        figures["steps"] += STEPS
        figures["divider_worst_ps"] = round(max(figures["divider_worst_ps"], worst, key=abs), 2)
        figures["ck_worst_ps"] = round(max(figures["ck_worst_ps"], ck_worst, key=abs), 2)
    return figures


if __name__ == "__main__":
    simulate.bench_main("delaystep", body, errors=(MeasureError,))
