#!/usr/bin/env python3
"""Strobe delay line and RX clock buffer: delay at the end codes, every step, duty cycle and ck_b skew."""

import bisect
import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import simulate  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402

CODES = 80
ENABLES = 79
PERIOD_PS = 125.0
EDGE_PS = 12.0
SETTLE_EDGES = 2
END_CODE_EDGES = 5
END_CODE_MEASURED = 3
END_CODE_INSERTION_PS = 750.0
SETTLED_PS = 0.05
CHAIN_NODES = 33
ENABLE_OHM = 2000
ENABLE_EDGE_PS = 15.0

# Nodes in the order an edge passes them: n0 to n32, out, then ck of rx_clkbuf
NODES = [f"n{node}" for node in range(CHAIN_NODES)] + ["out", "ck"]

# The stepped run places each enable edge this far after the edge before it has left the
# step's window, as predicted from the end codes, and fails when the run itself leaves less
# than CHECK_MARGIN_PS on any side. The enable edge lasts 15 ps, so half of it is 7.5 ps.
SCHEDULE_MARGIN_PS = 25.0
CHECK_MARGIN_PS = 8.0

# The sum of the 79 local steps must come within this fraction of the range measured end to end
SUM_TOLERANCE = 0.05


# measurement

def edge_delays(input_rises, output_rises, settle, count):
    """Delays from the input's rising edges to the output's, edge by edge.

    The output must start low, so its k-th rising edge belongs to the input's k-th. The first SETTLE
    pairs are dropped and COUNT pairs are returned.
    """
    input_rises = np.asarray(input_rises, dtype=float)
    output_rises = np.asarray(output_rises, dtype=float)
    if output_rises.size < settle + count or input_rises.size < settle + count:
        raise MeasureError(f"need {settle + count} rising edges, have {input_rises.size} in and "
                           f"{output_rises.size} out; the run ended before the edges came through")
    delays = output_rises[:settle + count] - input_rises[:settle + count]
    if np.any(delays <= 0):
        raise MeasureError("an output edge comes before its input edge, so the edges do not pair")
    return delays[settle:]


def settled_delay(delays, tolerance_ps=1.0):
    """Mean of the measured delays, which must agree to within TOLERANCE_PS."""
    delays = np.asarray(delays, dtype=float)
    if delays.size == 0:
        raise MeasureError("no delay to average")
    if np.ptp(delays) > tolerance_ps:
        raise MeasureError(f"the delay has not settled: it spreads over {np.ptp(delays):.2f} ps")
    return float(np.mean(delays))


def step_figures(delays):
    """Step and range figures of a delay table ordered by code."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2:
        raise MeasureError("a delay table needs at least two codes")
    if not np.all(np.isfinite(delays)):
        raise MeasureError("the delay table holds a value that is not finite")
    steps = np.diff(delays)
    return {
        "step_max_ps": float(np.max(steps)),
        "step_min_ps": float(np.min(steps)),
        "range_ps": float(delays[-1] - delays[0]),
        "nonmonotonic_steps": int(np.count_nonzero(steps < 0)),
        "insertion_ps": float(delays[0]),
    }


def duty_error(rises, falls, settle=1):
    """Mean high time minus half the mean period, from rising and falling edge times."""
    rises = np.asarray(rises, dtype=float)[settle:]
    falls = np.asarray(falls, dtype=float)
    highs = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = falls[(falls > start) & (falls < end)]
        if inside.size != 1:
            raise MeasureError("a clock period holds no falling edge or more than one")
        highs.append(inside[0] - start)
    if not highs:
        raise MeasureError("need at least two rising edges after settling for a duty cycle")
    period = np.mean(np.diff(rises))
    return float(np.mean(highs) - period / 2)


def complement_skew(rises, complement_rises, settle=1):
    """Mean of each complement rising edge minus the midpoint of the true clock's rising edges around it."""
    rises = np.asarray(rises, dtype=float)[settle:]
    complement_rises = np.asarray(complement_rises, dtype=float)
    skews = []
    for start, end in zip(rises[:-1], rises[1:]):
        inside = complement_rises[(complement_rises > start) & (complement_rises < end)]
        if inside.size != 1:
            raise MeasureError("a clock period holds no complement rising edge or more than one")
        skews.append(inside[0] - (start + end) / 2)
    if not skews:
        raise MeasureError("need at least two rising edges after settling for the skew")
    return float(np.mean(skews))


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("nothing to pick the worst of")
    return float(values[np.argmax(np.abs(values))])


def slowest_edge(time, value, low, high):
    """Longest rise or fall time between LOW and HIGH after the first edge."""
    times = []
    for sign in (1, -1):
        start = crossings(time, sign * value, sign * (low if sign > 0 else high), +1)
        end = crossings(time, sign * value, sign * (high if sign > 0 else low), +1)
        for t0 in start:
            later = end[end > t0]
            if later.size:
                times.append(later[0] - t0)
    if not times:
        raise MeasureError("no full edge on a chain node")
    return float(max(times))



# steps measured locally

def load_pairs(netlist_text, enables=ENABLES):
    """Chain nodes loaded by each enable, read from the rx_delay subcircuit: {enable: [node, node]}."""
    match = re.search(r"^\.subckt\s+rx_delay\b(.*?)^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError("the netlist holds no rx_delay subcircuit")
    pairs = {}
    for enable, node in re.findall(r"^N\S*\s+en(\d+)\s+n(\d+)\s+en\1\s", match.group(1), re.MULTILINE):
        pairs.setdefault(int(enable), []).append(int(node))
    if sorted(pairs) != list(range(enables)):
        raise MeasureError(f"rx_delay loads {len(pairs)} enables, not en0 to en{enables - 1}")
    for enable, nodes in pairs.items():
        nodes.sort()
        if len(nodes) != 2 or nodes[1] != nodes[0] + 1:
            raise MeasureError(f"en{enable} does not load two adjacent chain nodes")
    return pairs


def step_window(nodes, last=len(NODES) - 1):
    """Node indices from the stage before a pair to two stages after it, where its step shows."""
    return max(nodes[0] - 1, 0), min(nodes[1] + 2, last)


def overlaps(first, second):
    return first[0] <= second[1] and second[0] <= first[1]


def load_counts(pairs, codes=CODES, nodes=len(NODES)):
    """counts[c][m]: half loads on nodes up to m with the first c enables asserted."""
    per_node = np.zeros((codes, nodes))
    for code in range(1, codes):
        per_node[code] = per_node[code - 1]
        for node in pairs[code - 1]:
            per_node[code, node] += 1
    return np.cumsum(per_node, axis=1)


def arrival_model(first, last, counts):
    """arrival[c][m]: arrival of an edge at node m at code c, interpolated between the end codes by
    the loads that lie before m."""
    first, last = np.asarray(first, dtype=float), np.asarray(last, dtype=float)
    total = counts[-1]
    share = np.divide(counts, total, out=np.zeros_like(counts), where=total > 0)
    return first + share * (last - first)


def predict(arrival, start, node, changes):
    """Time an input edge at START reaches NODE while the code steps at the sorted CHANGES."""
    moment = start
    for index in range(node + 1):
        code = bisect.bisect_right(changes, moment)
        moment += arrival[code][index] - (arrival[code][index - 1] if index else 0.0)
    return moment


def schedule_steps(windows, arrival, first_input, period, first_edge, margin):
    """Enable times and the edges that measure each step, one step after another.

    Edge k enters the chain at FIRST_INPUT + k * PERIOD. Step i is taken by its before edge,
    which crosses the window after every earlier step that touches the window, and its after
    edge, the first to enter the window after the enable has switched. The enable switches
    MARGIN after the before edge has left the window, and only once the after edges of earlier
    steps that touch the window have left it. Returns (times, before edges, after edges).
    """
    changes, before, after = [], [], []
    edge = first_edge
    for step, (start, end) in enumerate(windows):
        touching = [j for j in range(step) if overlaps(windows[j], (start, end))]
        for _ in range(1000):
            enter = predict(arrival, first_input + edge * period, start, changes)
            moment = predict(arrival, first_input + edge * period, end, changes) + margin
            clear = all(enter > changes[j] + margin for j in touching)
            clear = clear and (not changes or moment > changes[-1] + margin)
            clear = clear and all(predict(arrival, first_input + after[j] * period, windows[j][1], changes)
                                  < moment - margin for j in touching)
            if clear:
                break
            edge += 1
        else:
            raise MeasureError(f"no edge can measure step {step}")
        trial = changes + [moment]
        late = edge + 1
        while predict(arrival, first_input + late * period, start, trial) < moment + margin:
            late += 1
        changes.append(moment)
        before.append(edge)
        after.append(late)
        edge += 1
    return changes, before, after


def local_steps(arrivals, windows, changes, before, after, margin):
    """Each step from the arrival times of its before and after edges at the ends of its window.

    ARRIVALS[m][k] is the time edge k crosses node m. The run must leave MARGIN between every
    enable edge and every crossing of a window it touches, or the step cannot be told apart.
    """
    steps = []
    for step, (start, end) in enumerate(windows):
        try:
            old = (arrivals[start][before[step]], arrivals[end][before[step]])
            new = (arrivals[start][after[step]], arrivals[end][after[step]])
        except IndexError:
            raise MeasureError(f"step {step}: the run ended before its edges crossed the window") from None
        problems = []
        if old[1] > changes[step] - margin:
            problems.append("the before edge leaves the window too late")
        if new[0] < changes[step] + margin:
            problems.append("the after edge enters the window too early")
        for other, (other_start, other_end) in enumerate(windows):
            if other == step or not overlaps((start, end), (other_start, other_end)):
                continue
            if other < step and old[0] < changes[other] + margin:
                problems.append(f"the before edge meets the step of en{other}")
            if other > step and new[1] > changes[other] - margin:
                problems.append(f"the after edge meets the step of en{other}")
        if problems:
            raise MeasureError(f"step {step}: " + "; ".join(problems))
        steps.append((new[1] - new[0]) - (old[1] - old[0]))
    return np.array(steps)


# decks

def enable_lines(index, code, changes=None):
    """Enables through their source resistance: static at CODE, or each rising at its time in CHANGES."""
    lines = []
    for bit in range(ENABLES):
        name = f"en{index}_{bit}"
        if changes is None:
            level = "{vdd}" if bit < code else "0"
            lines.append(f"Ven{index}_{bit} {name}_src 0 {level}")
        else:
            moment = changes[bit]
            lines.append(f"Ven{index}_{bit} {name}_src 0 pwl(0 0 {moment - ENABLE_EDGE_PS / 2:.2f}p 0 "
                         f"{moment + ENABLE_EDGE_PS / 2:.2f}p {{vdd}})")
        lines.append(f"Ren{index}_{bit} {name}_src {name} {{{ENABLE_OHM}*res_scale}}")
    return lines


def copy_lines(index, code, changes=None):
    ports = " ".join(f"en{index}_{bit}" for bit in range(ENABLES))
    return "\n".join([
        f"* code {code}" if changes is None else "* code walked from 0 to 79",
        f"Rsrc{index} strobe a{index} {{200*res_scale}}",
        f"Ndrvn{index} in{index} a{index} 0 0 nmos_rvt l=20n nfin=4",
        f"Ndrvp{index} in{index} a{index} vdd vdd pmos_rvt l=20n nfin=4",
        f"Cin{index} in{index} 0 {{0.15f*wire_scale*cap_scale}}",
        f"Xdelay{index} in{index} out{index} {ports} vdd 0 rx_delay",
        f"Xbuf{index} out{index} ck{index} ckb{index} vdd 0 rx_clkbuf",
        f"Nloadn{index} lt{index} ck{index} 0 0 nmos_rvt l=20n nfin=14",
        f"Nloadp{index} lt{index} ck{index} vdd vdd pmos_rvt l=20n nfin=14",
        f"Nloadbn{index} lc{index} ckb{index} 0 0 nmos_rvt l=20n nfin=14",
        f"Nloadbp{index} lc{index} ckb{index} vdd vdd pmos_rvt l=20n nfin=14",
        f"Clt{index} lt{index} 0 {{0.15f*wire_scale*cap_scale}}",
        f"Clc{index} lc{index} 0 {{0.15f*wire_scale*cap_scale}}",
        "\n".join(enable_lines(index, code, changes)),
    ])


def deck(title, copies, stop_ps, period):
    """COPIES lists (code, changes) for each copy of the line; every chain node is saved."""
    saves = []
    for index in range(len(copies)):
        saves += [f"v(in{index})", f"v(out{index})", f"v(ck{index})", f"v(ckb{index})"]
        saves += [f"v(xdelay{index}.n{node})" for node in range(CHAIN_NODES)]
    # The source falls first, so in rises first and ck starts low.
    source = (f"Vstrobe strobe 0 pulse({{vdd}} 0 5p {EDGE_PS}p {EDGE_PS}p "
              f"{period / 2 - EDGE_PS}p {period}p)")
    body = "\n\n".join(copy_lines(index, code, changes) for index, (code, changes) in enumerate(copies))

    # Start the operating point from the rest state (in low, even chain nodes high). Without it
    # ngspice falls back on gmin stepping, which costs more than a third of a short run.
    nodeset = []
    for index in range(len(copies)):
        chain = " ".join(f"v(xdelay{index}.n{node})={'{vdd}' if node % 2 == 0 else '0'}" for node in range(CHAIN_NODES))
        nodeset.append(f".nodeset v(a{index})={{vdd}} v(in{index})=0 v(out{index})=0 v(ck{index})=0 "
                       f"v(ckb{index})={{vdd}} v(lt{index})={{vdd}} v(lc{index})=0 v(xbuf{index}.m)={{vdd}} "
                       f"v(xbuf{index}.s)={{vdd}} v(xbuf{index}.r)=0 {chain}")
    return f"""* {title}
{simulate.header_and_netlist()}

Vdd vdd 0 {{vdd}}
{source}

{body}

{chr(10).join(nodeset)}

.options method=trap
.save {' '.join(saves)}
.tran 0.5p {stop_ps:.0f}p 0 1p
.end
"""


def waveform(plot, name):
    for key in (f"v({name})", name):
        if key in plot:
            return plot[key]
    raise MeasureError(f"the run saved no vector {name}")


def node_crossings(plot, index, level):
    """Crossings of every node in NODES in the sense a rising input edge takes there."""
    result = []
    for position, node in enumerate(NODES):
        name = f"xdelay{index}.{node}" if node.startswith("n") else f"{node}{index}"
        sense = 1 if node == "ck" or position % 2 else -1
        result.append(crossings(plot["time"], waveform(plot, name), level, sense))
    return result


# bench

def body():
    corner = simulate.corner(("vdd", "rate_gbps"))
    vdd, level = corner.vdd, corner.vdd / 2
    period = 2 * corner.ui * 1e12
    folder = simulate.run_folder()
    pairs = load_pairs(Path(os.environ["SIGNOFF_NETLIST"]).read_text())

    # end codes
    end_codes = [0, CODES - 1]
    stop = 5 + period * (END_CODE_EDGES - 1) + END_CODE_INSERTION_PS
    plot = simulate.transient_ps(deck("delayline bench, codes 0 and 79", [(code, None) for code in end_codes], stop, period),
                    "delayline_ends")
    time = plot["time"]
    delay, arrival_at = {}, {}
    duty, skew, clock_error, edges = [], [], [], []
    for index, code in enumerate(end_codes):
        in_rises = crossings(time, waveform(plot, f"in{index}"), level, +1)
        ck = waveform(plot, f"ck{index}")
        ck_rises = crossings(time, ck, level, +1)
        # Every later edge must match the third to SETTLED_PS, so the third is settled
        delays = edge_delays(in_rises, ck_rises, SETTLE_EDGES, END_CODE_MEASURED)
        delay[code] = settled_delay(delays, SETTLED_PS)
        arrival_at[code] = [float(np.mean(edge_delays(in_rises, node, SETTLE_EDGES, END_CODE_MEASURED)))
                            for node in node_crossings(plot, index, level)]
        ck_falls = crossings(time, ck, level, -1)
        complement_rises = crossings(time, waveform(plot, f"ckb{index}"), level, +1)
        duty.append(duty_error(ck_rises, ck_falls, SETTLE_EDGES))
        skew.append(complement_skew(ck_rises, complement_rises, SETTLE_EDGES))
        clock_error.append(abs(duty[-1]) + abs(skew[-1]))
        late = time > ck_rises[0] - delay[code]
        for node in range(CHAIN_NODES):
            value = waveform(plot, f"xdelay{index}.n{node}")
            edges.append(slowest_edge(time[late], value[late], 0.2 * vdd, 0.8 * vdd))
    first_input = float(crossings(time, waveform(plot, "in0"), level, +1)[0])

    # every step, one after another in a single running line
    windows = [step_window(pairs[enable]) for enable in range(ENABLES)]
    arrival = arrival_model(arrival_at[0], arrival_at[CODES - 1], load_counts(pairs))
    changes, before, after = schedule_steps(windows, arrival, first_input, period, SETTLE_EDGES,
                                            SCHEDULE_MARGIN_PS)
    stop = predict(arrival, first_input + after[-1] * period, windows[-1][1], changes) + 2 * SCHEDULE_MARGIN_PS
    plot = simulate.transient_ps(deck("delayline bench, code walked from 0 to 79", [(0, changes)], stop, period),
                    "delayline_steps")
    in_rises = crossings(plot["time"], waveform(plot, "in0"), level, +1)
    arrivals = node_crossings(plot, 0, level)
    steps = local_steps(arrivals, windows, changes, before, after, CHECK_MARGIN_PS)
    if abs(in_rises[0] - first_input) > 0.5:
        raise MeasureError("the input edges of the two decks do not line up")
    measured_range = delay[CODES - 1] - delay[0]
    print(f"steps: all {ENABLES} measured one after another in one run, each between the stage before "
          f"its pair of loads and two stages after it, on consecutive strobe edges; "
          f"run {stop / 1000:.2f} ns")
    print(f"the steps add up to {steps.sum():.2f} ps against {measured_range:.2f} ps from code 0 to 79 "
          "measured end to end")
    if abs(steps.sum() - measured_range) > SUM_TOLERANCE * measured_range:
        raise MeasureError("the local steps do not add up to the end-to-end range")

    table = delay[0] + np.concatenate([[0.0], np.cumsum(steps)])
    with open(folder / "delay_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "delay_ps"])
        for code, value in enumerate(table):
            writer.writerow([code, f"{value:.4f}"])
    print(f"delay table: {folder / 'delay_table.csv'}")

    figures = step_figures(table)
    figures["range_ps"] = measured_range
    figures["step_sum_ps"] = float(steps.sum())
    figures["duty_error_ps"] = worst(duty)
    figures["ck_skew_ps"] = worst(skew)
    figures["clk_error_ps"] = max(clock_error)
    figures["edge_max_ps"] = max(edges)
    return {name: round(value, 4) if isinstance(value, float) else value for name, value in figures.items()}


if __name__ == "__main__":
    simulate.bench_main("delayline", body, errors=(MeasureError,))
