#!/usr/bin/env python3
"""Strobe delay line and RX clock buffer: delay at the end codes, every step, duty cycle and ck_b skew."""

import csv
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import simulate  # noqa: E402
import waves  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402

CODES = 80
ENABLES = 79
PERIOD_PS = 125.0
EDGE_PS = 12.0
SETTLE_EDGES = 3
END_CODE_EDGES = 6
END_CODE_MEASURED = 3
# The last measured edge reaches ck about 320 ps after it enters at ss and code 79 with the wires
# doubled, so the deck stops 450 ps after it enters. The 300 ps cut from 750 ps moved no delay and the
# duty error by less than 0.01 ps at ss.
END_CODE_INSERTION_PS = 450.0
SETTLED_PS = 0.05
CHAIN_NODES = 17
ENABLE_EDGE_PS = 15.0

# Nodes in the order an edge passes them: n0 to n16, out, then ck of rx_clkbuf
NODES = [f"n{node}" for node in range(CHAIN_NODES)] + ["out", "ck"]

# The stepped run places each enable edge this far after the edge before it has left the
# step's window, as predicted from the end codes, and fails when the run itself leaves less
# than CHECK_MARGIN_PS on any side. The enable edge lasts 15 ps, so half of it is 7.5 ps.
SCHEDULE_MARGIN_PS = 25.0
CHECK_MARGIN_PS = 8.0

# Each step's window is widened by this many nodes on either side for scheduling. Enables whose
# widened windows overlap switch in code order, each after the earlier one's step has been
# taken, and the others share strobe edges. Without the guard, at ss with wires doubled, an
# enable that switched three nodes before a window while its step was taken moved that step
# by 0.27 ps. With one node no step moved by more than 0.11 ps against one step an edge.
GUARD_NODES = 1

# An enable reaches its switch gates through the block's own driver about this much later (16 ps
# at ss), so each source switches this much ahead of the moment the schedule gives its switches.
# The run's own check then uses the moments the driven gates cross vdd/2.
DRIVER_LEAD_PS = 15.0

# The running line is a difference of crossings on like edges, so it runs at a 1.5 ps step limit
# and the end codes, which give the absolute delays, at 1 ps. At ss the running line then took 119 s
# against 157 s, its largest step stayed at 2.160 ps, its smallest moved from 1.893 to 1.878 ps and
# no step by more than 0.09 ps. At ff the largest and smallest steps rose by 0.02 and 0.05 ps. At
# 1.5 ps the end codes moved the insertion by 0.28 ps.
END_STEP_LIMIT_PS = 1.0
RUNNING_STEP_LIMIT_PS = 1.5
# The running line's enables are B sources, which place no breakpoints, and it runs with the lane
# deck's looser vntol and abstol and KLU. The strobe keeps its breakpoints, which put every edge on
# the same grid of time points. With the strobe a B source as well, single steps moved by up to
# 0.25 ps and the smallest step by 0.13 ps at skew_vdd_low.
RUNNING_OPTIONS = "method=trap vntol=1e-5 abstol=1e-10 klu"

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

def subcircuit_devices(netlist_text):
    """(name, drain, gate, source, bulk) of every transistor in the rx_delay subcircuit."""
    match = re.search(r"^\.subckt\s+rx_delay\b(.*?)^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasureError("the netlist holds no rx_delay subcircuit")
    return re.findall(r"^(N\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s", match.group(1), re.MULTILINE)


def inverter_outputs(devices, net):
    """Nets driven by an inverter whose input is NET: an NMOS to vss and a PMOS to vdd on one drain."""
    pulled_down = {drain for _, drain, gate, source, bulk in devices if gate == net and source == bulk == "vss"}
    pulled_up = {drain for _, drain, gate, source, bulk in devices if gate == net and source == bulk == "vdd"}
    return pulled_down & pulled_up


def driver_nets(devices, enable):
    """Nets of en<enable>'s driver, from the port's first inverter to the switch gates; empty for a bare enable."""
    net, nets = f"en{enable}", []
    while True:
        outputs = inverter_outputs(devices, net)
        if not outputs:
            return nets
        if len(outputs) > 1:
            raise MeasureError(f"en{enable} fans out to more than one driver")
        if len(nets) == 4:
            raise MeasureError(f"en{enable} passes more than four inverters")
        net = outputs.pop()
        nets.append(net)


def driven_gate(devices, enable):
    """The net that gates en<enable>'s switches, reached from the port through its driver's inverters.

    An odd number of inverters would turn the load on at the wrong code, so it is an error.
    """
    nets = driver_nets(devices, enable)
    if len(nets) % 2:
        raise MeasureError(f"en{enable} reaches its switches through {len(nets)} inverters, so they are inverted")
    return nets[-1] if nets else f"en{enable}"


def switches(netlist_text, enables=ENABLES):
    """(plate, chain node, enable) for every switch whose gate is an enable's driven net and whose drain is a chain node."""
    devices = subcircuit_devices(netlist_text)
    found = []
    for enable in range(enables):
        gate = driven_gate(devices, enable)
        for _, drain, device_gate, source, _ in devices:
            node = re.fullmatch(r"n(\d+)", drain)
            if device_gate == gate and node:
                found.append((source, int(node.group(1)), enable))
    return found


def load_pairs(netlist_text, enables=ENABLES):
    """Chain nodes loaded by each enable, read from the rx_delay subcircuit: {enable: [node, node]}.

    A load is a switch whose gate is the enable, or the net its driver drives from the enable, and
    whose drain is a chain node.
    """
    pairs = {}
    for _, node, enable in switches(netlist_text, enables):
        pairs.setdefault(enable, []).append(node)
    if sorted(pairs) != list(range(enables)):
        raise MeasureError(f"rx_delay loads {len(pairs)} enables, not en0 to en{enables - 1}")
    for enable, nodes in pairs.items():
        nodes.sort()
        if len(nodes) != 2 or nodes[1] != nodes[0] + 1:
            raise MeasureError(f"en{enable} does not load two adjacent chain nodes")
    return pairs


def plates(netlist_text):
    """(plate, chain node, enable) for every half load of the rx_delay subcircuit."""
    return switches(netlist_text)


def drivers(netlist_text, enables=ENABLES):
    """(enable, [nets between the port and the switch gates]) for every enable, empty for a bare enable."""
    devices = subcircuit_devices(netlist_text)
    return [(enable, driver_nets(devices, enable)) for enable in range(enables)]


def step_window(nodes, last=len(NODES) - 1):
    """Node indices from the stage before a pair to two stages after it, where its step shows."""
    return max(nodes[0] - 1, 0), min(nodes[1] + 2, last)


def overlaps(first, second):
    return first[0] <= second[1] and second[0] <= first[1]


def enable_gains(first, last, pairs, nodes=len(NODES)):
    """gains[e][m]: delay that en<e> adds up to node m, as a share of the range from code 0 to 79.

    Each enable takes the share of its own half loads among all the half loads that lie before m.
    """
    first, last = np.asarray(first, dtype=float), np.asarray(last, dtype=float)
    loads = np.zeros((len(pairs), nodes))
    for enable, loaded in pairs.items():
        for node in loaded:
            loads[enable, node] += 1
    before = np.cumsum(loads, axis=1)
    total = before.sum(axis=0)
    share = np.divide(before, total, out=np.zeros_like(before), where=total > 0)
    return share * (last - first)


def trace(first, gains, start, changes):
    """Times an input edge at START crosses every node while each enable switches at CHANGES[e]
    (None for an enable that stays off)."""
    moments = np.array([np.inf if moment is None else moment for moment in changes])
    times = np.empty(len(first))
    moment = start
    for index in range(len(first)):
        on = moments <= moment
        moment += first[index] + gains[on, index].sum()
        if index:
            moment -= first[index - 1] + gains[on, index - 1].sum()
        times[index] = moment
    return times


def guarded(window, guard, last=len(NODES) - 1):
    return max(window[0] - guard, 0), min(window[1] + guard, last)


def schedule_steps(windows, first, gains, first_input, period, first_edge, margin, guard):
    """Enable times and the edges that measure each step.

    Edge k enters the chain at FIRST_INPUT + k * PERIOD. Step i is taken by its before edge and
    its after edge, the first to enter the window after the enable has switched at least MARGIN
    after the before edge has left. Steps whose windows, widened by GUARD nodes, overlap are
    taken in code order, each one's before edge entering after the earlier enable has switched
    and its enable switching after the earlier after edge has left, so the loads near every
    window change as they would with the code. Other steps share edges. Steps are placed in
    order of time, so no enable placed later can move an edge that an earlier step relies on.
    Returns (times, before edges, after edges).
    """
    count = len(windows)
    zones = [guarded(window, guard) for window in windows]
    touching = [[j for j in range(step) if overlaps(zones[j], zones[step])] for step in range(count)]
    changes, before, after = [None] * len(gains), [None] * count, [None] * count

    traced = {}

    def crossing(edge, node):
        if edge not in traced:
            traced[edge] = trace(first, gains, first_input + edge * period, changes)
        return traced[edge][node]

    def earliest(step, latest_change):
        start, end = zones[step]
        edge = max([first_edge] + [before[j] + 1 for j in touching[step]])
        for _ in range(1000):
            moment = max(crossing(edge, end) + margin, latest_change)
            moment = max([moment] + [crossing(after[j], zones[j][1]) + margin for j in touching[step]])
            if all(crossing(edge, start) > changes[j] + margin for j in touching[step]):
                return moment, edge
            edge += 1
        raise MeasureError(f"no edge can measure step {step}")

    latest_change = -np.inf
    waiting = list(range(count))
    while waiting:
        ready = [step for step in waiting if all(before[j] is not None for j in touching[step])]
        moment, edge, step = min(earliest(step, latest_change) + (step,) for step in ready)
        changes[step], before[step], latest_change = moment, edge, moment
        traced.clear()
        late = edge + 1
        while crossing(late, zones[step][0]) < moment + margin:
            late += 1
        after[step] = late
        waiting.remove(step)
    return changes[:count], before, after


def local_steps(arrivals, windows, changes, before, after, margin, guard):
    """Each step from the arrival times of its before and after edges at the ends of its window.

    ARRIVALS[m][k] is the time edge k crosses node m. The run must leave MARGIN between every
    enable edge and every crossing of a window, widened by GUARD nodes, that it touches, or the
    step cannot be told apart.
    """
    zones = [guarded(window, guard) for window in windows]
    steps = []
    for step, ((start, end), (zone_start, zone_end)) in enumerate(zip(windows, zones)):
        try:
            old = (arrivals[start][before[step]], arrivals[end][before[step]])
            new = (arrivals[start][after[step]], arrivals[end][after[step]])
            old_zone = (arrivals[zone_start][before[step]], arrivals[zone_end][before[step]])
            new_zone = (arrivals[zone_start][after[step]], arrivals[zone_end][after[step]])
        except IndexError:
            raise MeasureError(f"step {step}: the run ended before its edges crossed the window") from None
        problems = []
        if old_zone[1] > changes[step] - margin:
            problems.append("the before edge leaves the window too late")
        if new_zone[0] < changes[step] + margin:
            problems.append("the after edge enters the window too early")
        for other, zone in enumerate(zones):
            if other == step or not overlaps((zone_start, zone_end), zone):
                continue
            if other < step and old_zone[0] < changes[other] + margin:
                problems.append(f"the before edge meets the step of en{other}")
            if other > step and new_zone[1] > changes[other] - margin:
                problems.append(f"the after edge meets the step of en{other}")
        if problems:
            raise MeasureError(f"step {step}: " + "; ".join(problems))
        steps.append((new[1] - new[0]) - (old[1] - old[0]))
    return np.array(steps)


# decks

def enable_lines(index, code, changes=None, breakpoints=True):
    """Enables driven as logic outputs: static at CODE, or each rising at its time in CHANGES."""
    lines = []
    for bit in range(ENABLES):
        name = f"en{index}_{bit}"
        if changes is None:
            level = "{vdd}" if bit < code else "0"
            lines.append(f"Ven{index}_{bit} {name} 0 {level}")
        elif breakpoints:
            moment = changes[bit]
            lines.append(f"Ven{index}_{bit} {name} 0 pwl(0 0 {moment - ENABLE_EDGE_PS / 2:.2f}p 0 "
                         f"{moment + ENABLE_EDGE_PS / 2:.2f}p {{vdd}})")
        else:
            moment = changes[bit]
            lines.append(waves.ramps(f"en{index}_{bit}", name, [(0.0, "0"), (round(moment - ENABLE_EDGE_PS / 2, 2), "0"),
                                                                   (round(moment + ENABLE_EDGE_PS / 2, 2), "{vdd}")]))
    return lines


def copy_lines(index, code, changes=None, breakpoints=True):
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
        "\n".join(enable_lines(index, code, changes, breakpoints)),
    ])


def deck(title, copies, stop_ps, period, halves=(), chains=(), step_limit_ps=END_STEP_LIMIT_PS, breakpoints=True,
         options="method=trap"):
    """COPIES lists (code, changes) for each copy of the line; every chain node is saved.

    HALVES, from plates(), gives each plate a start value: its chain node's while the load is
    enabled, 0 while it is not. CHAINS, from drivers(), gives every net of the enable drivers its
    level at the copy's code. Without BREAKPOINTS the enables are B sources, so that ngspice does
    not shorten its step at every corner of theirs.
    """
    saves = []
    for index in range(len(copies)):
        saves += [f"v(in{index})", f"v(out{index})", f"v(ck{index})", f"v(ckb{index})"]
        saves += [f"v(xdelay{index}.n{node})" for node in range(CHAIN_NODES)]
        if copies[index][1] is not None:
            saves += [f"v(xdelay{index}.{nets[-1]})" for _, nets in chains if nets]
    # The source falls first, so in rises first and ck starts low.
    source = (f"Vstrobe strobe 0 pulse({{vdd}} 0 5p {EDGE_PS}p {EDGE_PS}p "
              f"{period / 2 - EDGE_PS}p {period}p)")
    body = "\n\n".join(copy_lines(index, code, changes, breakpoints) for index, (code, changes) in enumerate(copies))

    # Start the operating point from the rest state (in low, even chain nodes high, the plates of
    # disabled loads at 0). Without it ngspice falls back on gmin stepping, which costs more than a
    # third of a short run, and with plates held at vdd it once settled with plates at 0.05 V, after
    # which the run stopped on a time step too small.
    nodeset = []
    for index in range(len(copies)):
        chain = " ".join(f"v(xdelay{index}.n{node})={'{vdd}' if node % 2 == 0 else '0'}" for node in range(CHAIN_NODES))
        code = copies[index][0]
        chain += "".join(f" v(xdelay{index}.{plate})={'{vdd}' if enable < code and node % 2 == 0 else '0'}"
                         for plate, node, enable in halves)
        chain += "".join(f" v(xdelay{index}.{net})={'{vdd}' if (enable < code) == (position % 2 == 1) else '0'}"
                         for enable, nets in chains for position, net in enumerate(nets))
        nodeset.append(f".nodeset v(a{index})={{vdd}} v(in{index})=0 v(out{index})=0 v(ck{index})=0 "
                       f"v(ckb{index})={{vdd}} v(lt{index})={{vdd}} v(lc{index})=0 v(xbuf{index}.m)={{vdd}} "
                       f"v(xbuf{index}.s)={{vdd}} v(xbuf{index}.r)=0 {chain}")
    return f"""* {title}
{simulate.header_and_netlist()}

Vdd vdd 0 {{vdd}}
{source}

{body}

{chr(10).join(nodeset)}

.options {options}
.save {' '.join(saves)}
.tran 0.5p {stop_ps:.0f}p 0 {step_limit_ps:g}p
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
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    pairs = load_pairs(netlist)
    halves = plates(netlist)
    chains = drivers(netlist)

    # end codes
    end_codes = [0, CODES - 1]
    stop = 5 + period * (END_CODE_EDGES - 1) + END_CODE_INSERTION_PS
    plot = simulate.transient_ps(deck("delayline bench, codes 0 and 79", [(code, None) for code in end_codes], stop, period,
                                         halves, chains),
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

    # every step in a single running line, steps far apart along the chain on shared edges
    windows = [step_window(pairs[enable]) for enable in range(ENABLES)]
    first = np.asarray(arrival_at[0])
    gains = enable_gains(first, arrival_at[CODES - 1], pairs)
    changes, before, after = schedule_steps(windows, first, gains, first_input, period, SETTLE_EDGES,
                                            SCHEDULE_MARGIN_PS, GUARD_NODES)
    # The schedule must pass the run's own check on the model first, so a fault in the placement
    # stops the bench before the long deck.
    predicted = np.array([trace(first, gains, first_input + edge * period, changes)
                          for edge in range(max(after) + 1)]).T
    local_steps(predicted, windows, changes, before, after, SCHEDULE_MARGIN_PS - 0.01, GUARD_NODES)
    stop = max(predicted[guarded(windows[step], GUARD_NODES)[1]][after[step]] for step in range(ENABLES))
    stop += 2 * SCHEDULE_MARGIN_PS
    lead = DRIVER_LEAD_PS if any(nets for _, nets in chains) else 0.0
    switching = [moment - lead for moment in changes]
    plot = simulate.transient_ps(deck("delayline bench, code walked from 0 to 79", [(0, switching)], stop, period, halves, chains,
                                      RUNNING_STEP_LIMIT_PS, breakpoints=False, options=RUNNING_OPTIONS),
                    "delayline_steps")
    in_rises = crossings(plot["time"], waveform(plot, "in0"), level, +1)
    arrivals = node_crossings(plot, 0, level)
    if lead:
        gates = []
        for enable, nets in chains:
            rises = crossings(plot["time"], waveform(plot, f"xdelay0.{nets[-1]}"), level, +1)
            if rises.size != 1:
                raise MeasureError(f"the driven gate of en{enable} rose {rises.size} times")
            gates.append(float(rises[0]))
        lags = np.array(gates) - np.array(switching)
        print(f"enable drivers: switch gates cross vdd/2 {lags.min():.1f} to {lags.max():.1f} ps after their sources")
        changes = gates
    steps = local_steps(arrivals, windows, changes, before, after, CHECK_MARGIN_PS, GUARD_NODES)
    if abs(in_rises[0] - first_input) > 0.5:
        raise MeasureError("the input edges of the two decks do not line up")
    measured_range = delay[CODES - 1] - delay[0]
    print(f"steps: all {ENABLES} measured in one run, each between the stage before its pair of loads "
          f"and two stages after it, on {max(after) - SETTLE_EDGES + 1} strobe edges; run {stop / 1000:.2f} ns")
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
    figures["block_insertion_ps"] = float(arrival_at[0][NODES.index("out")])
    figures["range_ps"] = measured_range
    figures["step_sum_ps"] = float(steps.sum())
    figures["duty_error_ps"] = worst(duty)
    figures["ck_skew_ps"] = worst(skew)
    figures["clk_error_ps"] = max(clock_error)
    figures["edge_max_ps"] = max(edges)
    return {name: round(value, 4) if isinstance(value, float) else value for name, value in figures.items()}


if __name__ == "__main__":
    simulate.bench_main("delayline", body, errors=(MeasureError,))
