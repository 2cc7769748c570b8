#!/usr/bin/env python3
"""Strobe delay line and RX clock buffer: delay at every code, step, range, duty cycle and ck_b skew."""

import csv
import os
import sys
from concurrent.futures import ThreadPoolExecutor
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
MEASURED_EDGES = 1
END_CODE_EDGES = 7
END_CODE_MEASURED = 4
SETTLED_PS = 0.05
GROUP_SIZE = 14
CHAIN_NODES = 33
WORKERS = 1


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


# decks

def copy_lines(index, code):
    enables = []
    for bit in range(ENABLES):
        rail = "vdd" if bit < code else "0"
        enables.append(f"Ren{index}_{bit} en{index}_{bit} {rail} {{2k*res_scale}}")
    ports = " ".join(f"en{index}_{bit}" for bit in range(ENABLES))
    return "\n".join([
        f"* code {code}",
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
        "\n".join(enables),
    ])


def deck(codes, stop_ps, save_chain):
    saves = []
    for index in range(len(codes)):
        saves += [f"v(in{index})", f"v(ck{index})", f"v(ckb{index})"]
        if save_chain:
            saves += [f"v(xdelay{index}.n{node})" for node in range(CHAIN_NODES)]
    # The source falls first, so in rises first and ck starts low.
    source = (f"Vstrobe strobe 0 pulse({{vdd}} 0 5p {EDGE_PS}p {EDGE_PS}p "
              f"{PERIOD_PS / 2 - EDGE_PS}p {PERIOD_PS}p)")
    body = "\n\n".join(copy_lines(index, code) for index, code in enumerate(codes))

    # Start the operating point from the rest state (in low, even chain nodes high). Without it
    # ngspice falls back on gmin stepping, which costs more than a third of a short run.
    nodeset = []
    for index in range(len(codes)):
        chain = " ".join(f"v(xdelay{index}.n{node})={'{vdd}' if node % 2 == 0 else '0'}" for node in range(CHAIN_NODES))
        nodeset.append(f".nodeset v(a{index})={{vdd}} v(in{index})=0 v(out{index})=0 v(ck{index})=0 "
                       f"v(ckb{index})={{vdd}} v(lt{index})={{vdd}} v(lc{index})=0 v(xbuf{index}.m)={{vdd}} "
                       f"v(xbuf{index}.s)={{vdd}} v(xbuf{index}.r)=0 {chain}")
    return f"""* delayline bench, codes {codes[0]} to {codes[-1]}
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


def run_group(codes, stop_ps, name, save_chain=False):
    _, raw = simulate.run(deck(codes, stop_ps, save_chain), name)
    plot = simulate.read_raw(raw)[-1]
    if "time" not in plot:
        raise MeasureError(f"{name}: the raw file holds no time vector")
    plot["time"] = plot["time"] * 1e12
    return plot


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = simulate.run_folder()
    level = vdd / 2

    # end codes, long run
    end_codes = [0, CODES - 1]
    plot = run_group(end_codes, 5 + PERIOD_PS * END_CODE_EDGES + 800, "delayline_ends", save_chain=True)
    time = plot["time"]
    delay = {}
    duty, skew, clock_error, edges = [], [], [], []
    for index, code in enumerate(end_codes):
        in_rises = crossings(time, waveform(plot, f"in{index}"), level, +1)
        ck = waveform(plot, f"ck{index}")
        ck_rises = crossings(time, ck, level, +1)
        # Every later edge must match the third to SETTLED_PS, which is what lets the other
        # codes be measured on their third edge alone. At ss with wires doubled the second edge
        # is still 0.3 ps slow at code 79.
        delays = edge_delays(in_rises, ck_rises, SETTLE_EDGES, END_CODE_MEASURED)
        delay[code] = settled_delay(delays, SETTLED_PS)
        ck_falls = crossings(time, ck, level, -1)
        complement_rises = crossings(time, waveform(plot, f"ckb{index}"), level, +1)
        duty.append(duty_error(ck_rises, ck_falls, SETTLE_EDGES))
        skew.append(complement_skew(ck_rises, complement_rises, SETTLE_EDGES))
        clock_error.append(abs(duty[-1]) + abs(skew[-1]))
        late = time > ck_rises[0] - delay[code]
        for node in range(CHAIN_NODES):
            value = waveform(plot, f"xdelay{index}.n{node}")
            edges.append(slowest_edge(time[late], value[late], 0.2 * vdd, 0.8 * vdd))

    # the codes between, sized by the end codes
    per_code = (delay[CODES - 1] - delay[0]) / (CODES - 1)
    middle = list(range(1, CODES - 1))
    groups = [middle[start:start + GROUP_SIZE] for start in range(0, len(middle), GROUP_SIZE)]

    def run_middle(group):
        last_edge = 5 + PERIOD_PS * (SETTLE_EDGES + MEASURED_EDGES - 1)
        stop = last_edge + delay[0] + per_code * group[-1] + 25
        name = f"delayline_codes_{group[0]:02d}_{group[-1]:02d}"
        plot = run_group(group, stop, name)
        result = {}
        for index, code in enumerate(group):
            in_rises = crossings(plot["time"], waveform(plot, f"in{index}"), level, +1)
            ck_rises = crossings(plot["time"], waveform(plot, f"ck{index}"), level, +1)
            result[code] = settled_delay(edge_delays(in_rises, ck_rises, SETTLE_EDGES, MEASURED_EDGES))
        return result

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for result in pool.map(run_middle, groups):
            delay.update(result)

    table = np.array([delay[code] for code in range(CODES)])
    with open(folder / "delay_table.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["code", "delay_ps"])
        for code, value in enumerate(table):
            writer.writerow([code, f"{value:.4f}"])

    figures = step_figures(table)
    figures["duty_error_ps"] = worst(duty)
    figures["ck_skew_ps"] = worst(skew)
    figures["clk_error_ps"] = max(clock_error)
    figures["edge_max_ps"] = max(edges)
    print(f"delay table: {folder / 'delay_table.csv'}")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (simulate.SimulationError, MeasureError, KeyError) as error:
        print(f"delayline bench failed: {error}", file=sys.stderr)
        sys.exit(1)
