#!/usr/bin/env python3
"""TX serializer bench: clock buffers, 8:4 latch mux with retiming and 4:1 mux into the predriver."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import measure  # noqa: E402
import simulate  # noqa: E402
from measure import MeasureError  # noqa: E402

# Port timing of the serializer. ck2g_in must rise PHASE_PS after a ck4g_in0 rising edge,
# within TOLERANCE_PS, and d[7:0] change LAUNCH_PS after ck2g_in rises. The word's d0 then
# goes out in the window that opens at the third ck4g_in0 rising edge after ck2g_in rises.
PHASE_PS = 165.0
TOLERANCE_PS = 75.0
LAUNCH_PS = (20.0, 60.0)
LATENCY_EDGES = 3

SOURCE_OHM = 100
EDGE_PS = 15.0
START_PS = 100.0          # first ck4g_in0 rising edge, at mid-swing
TAIL_WORDS = 1
TAIL_CHECKED = 2
PRBS_BITS = (127, 16)

# A 2 ps step limit keeps the bench under 3 CPU minutes at ss. Against 1 ps the jitter, skew and
# rise minus fall figures moved by 0.1 ps or less, and the 20 to 80 % edges came out 0.45 ps longer.
STEP_PS = 2

# Predriver outputs load: the driver's gate fins on each (24 cells) at an estimated 0.05 fF a fin
PREDRIVER_CODE = 32
DRIVER_CELLS = 24
DRIVER_FINS = {"gb": 8, "g0": 1, "g1": 1, "g2": 1, "g3": 1, "g4": 2, "g5": 4}
GATE_F_PER_FIN = 0.05e-15


# Pattern

def directed_bits():
    """Serial bits that cover every case that coverage_gaps asks for, in 40 bits."""
    nibbles = ["0000", "1111", "0000", "0111", "1000", "0011", "1100", "0001", "1110", "0111"]
    return [int(bit) for nibble in nibbles for bit in nibble]


def coverage_gaps(bits):
    """What the pattern lacks.

    Every window boundary must see all four pairs of levels, every input an isolated 1 and an
    isolated 0, and every input a rise after four 0s and a fall after four 1s. The last two
    give the skew measurement edges of the same history on all four inputs.
    """
    bits = [int(bit) for bit in bits]
    gaps = []
    for position in range(4):
        pairs = {(bits[n], bits[n + 1]) for n in range(position, len(bits) - 1, 4)}
        gaps += [f"boundary {position}->{(position + 1) % 4} never sees {a}->{b}"
                 for a in (0, 1) for b in (0, 1) if (a, b) not in pairs]
    for lane in range(4):
        stream = bits[lane::4]
        triples = {tuple(stream[n:n + 3]) for n in range(len(stream) - 2)}
        gaps += [f"input {lane} never carries an isolated {level}"
                 for level in (0, 1) if (1 - level, level, 1 - level) not in triples]
        runs = {tuple(bits[n - 4:n + 1]) for n in range(4 + lane, len(bits), 4)}
        gaps += [f"input {lane} never {name} after four {1 - level}s"
                 for level, name in ((1, "rises"), (0, "falls"))
                 if tuple([1 - level] * 4 + [level]) not in runs]
    return gaps


def serial_stream(part):
    """Directed bits, then a stretch of PRBS7, then zeros to flush.

    Part 0 carries a whole PRBS7 period for the jitter figures and part 1 its first bits only,
    which is enough for the order check at the other end of the 2 GHz phase tolerance.
    """
    prbs = [int(bit) for bit in measure.prbs7(PRBS_BITS[part])]
    bits = directed_bits() + prbs
    count = len(bits)
    bits += [0] * (-len(bits) % 8 + 8 * TAIL_WORDS)
    return bits, count


# Measurements. Times are in seconds, levels in volts.

def window_grid(first_start, ui, count):
    return first_start + np.arange(count) * ui


def sample_bits(time, out, vdd, starts, delay, ui):
    """Logic level of OUT at the centre of each window, shifted by the output delay."""
    return (measure.sample(time, out, np.asarray(starts) + delay + ui / 2) > vdd / 2).astype(int)


def order_errors(time, out, vdd, starts, delay, ui, expected):
    expected = np.asarray(expected, dtype=int)
    if expected.size != len(starts):
        raise MeasureError(f"{expected.size} expected bits for {len(starts)} windows")
    return int(np.count_nonzero(sample_bits(time, out, vdd, starts, delay, ui) != expected))


def notches(time, out, vdd, starts, delay, ui, expected):
    """Window boundaries where OUT dips past 20 or 80 % while holding, or crosses mid-level more than once.

    Each boundary is judged from the centre of the window before it to the centre of the one after.
    """
    expected = np.asarray(expected, dtype=int)
    if expected.size != len(starts):
        raise MeasureError(f"{expected.size} expected bits for {len(starts)} windows")
    centres = np.asarray(starts) + delay + ui / 2
    if centres[0] < time[0] or centres[-1] > time[-1]:
        raise MeasureError("a window centre lies outside the simulated run")
    middle = measure.crossings(time, out, vdd / 2)
    count = 0
    for n in range(1, expected.size):
        inside = (time >= centres[n - 1]) & (time <= centres[n])
        span = out[inside]
        before, after = expected[n - 1], expected[n]
        if before == after == 1:
            count += bool(span.min() < 0.8 * vdd)
        elif before == after == 0:
            count += bool(span.max() > 0.2 * vdd)
        else:
            count += np.count_nonzero((middle >= centres[n - 1]) & (middle <= centres[n])) > 1
    return int(count)


def edge_delays(time, out, vdd, starts, ui, bits, history=3):
    """Delay of every mid-level crossing of OUT after the ideal start of the window it opens.

    Returns a list of (input, sense, preceding bits, delay), sense +1 rising or -1 falling. An
    edge is given to the latest window start before it, so the output delay must stay below one
    UI. Edges with fewer than HISTORY bits before the transition are left out.
    """
    starts = np.asarray(starts)
    edges = []
    for sense in (1, -1):
        for moment in measure.crossings(time, out, vdd / 2, sense):
            index = int(np.floor((moment - starts[0]) / ui + 1e-9))
            if history < index < starts.size:
                preceding = tuple(int(bit) for bit in bits[index - 1 - history:index - 1])
                edges.append((index % 4, sense, preceding, moment - starts[index]))
    return edges


def mean_delay(edges):
    if not edges:
        raise MeasureError("out never crosses mid-level")
    return float(np.mean([delay for *_, delay in edges]))


def input_skew(edges):
    """Largest spread between the four inputs' mean delays on edges of the same kind.

    Edges are grouped by sense and by the bits before the transition, so that delay which
    depends on the pattern is not taken for skew between inputs. Only groups that every input
    has are compared.
    """
    groups = {}
    for lane, sense, preceding, delay in edges:
        groups.setdefault((sense, preceding), {}).setdefault(lane, []).append(delay)
    worst, compared = 0.0, set()
    for (sense, _), lanes in groups.items():
        if len(lanes) == 4:
            means = [np.mean(lanes[lane]) for lane in range(4)]
            worst = max(worst, max(means) - min(means))
            compared.add(sense)
    for sense in (1, -1):
        if sense not in compared:
            name = "rising" if sense > 0 else "falling"
            raise MeasureError(f"no {name} edge of the same history reaches out from all four inputs")
    return float(worst)


def grid_offsets(time, out, vdd, starts, ui, delay, first, last):
    """Every mid-level crossing of OUT in windows FIRST to LAST - 1, as (sense, time after the window start).

    A crossing belongs to the window whose start plus DELAY (the mean output delay) lies nearest,
    so the output delay may exceed half a UI.
    """
    starts = np.asarray(starts)
    if not 0 <= first < last <= starts.size:
        raise MeasureError(f"windows {first} to {last} do not lie inside the {starts.size} of the run")
    offsets = []
    for sense in (1, -1):
        for moment in measure.crossings(time, out, vdd / 2, sense):
            index = int(np.floor((moment - delay - starts[0]) / ui + 0.5))
            if first <= index < last:
                offsets.append((sense, moment - starts[index]))
    return offsets


def jitter_figures(offsets):
    """Peak-to-peak spread of the crossings against the UI grid, and mean rise minus mean fall delay."""
    rises = [offset for sense, offset in offsets if sense > 0]
    falls = [offset for sense, offset in offsets if sense < 0]
    if not rises or not falls:
        raise MeasureError("the pattern needs rising and falling edges at out for the jitter figures")
    every = rises + falls
    return {
        "ddj_pp": float(np.ptp(every)),
        "ddj_rise_pp": float(np.ptp(rises)),
        "ddj_fall_pp": float(np.ptp(falls)),
        "rise_minus_fall": float(np.mean(rises) - np.mean(falls)),
        "edges": len(every),
    }


def transition_times(time, value, low, high, start=None):
    """Worst 20 to 80 % rise and fall times of VALUE between levels LOW and HIGH, after START."""
    if high <= low:
        raise MeasureError("the high level must lie above the low level")
    lower, upper, middle = low + 0.2 * (high - low), low + 0.8 * (high - low), (low + high) / 2
    worst = {}
    for sense in (1, -1):
        first = measure.crossings(time, value, lower if sense > 0 else upper, sense)
        last = measure.crossings(time, value, upper if sense > 0 else lower, sense)
        spans = []
        for moment in measure.crossings(time, value, middle, sense):
            if start is not None and moment < start:
                continue
            before, after = first[first < moment], last[last > moment]
            if before.size and after.size:
                spans.append(after[0] - before[-1])
        if not spans:
            raise MeasureError("no complete " + ("rising" if sense > 0 else "falling") + " edge")
        worst[sense] = float(max(spans))
    return worst[1], worst[-1]


def phase_error(time, phases, vdd, ideal_rising, period, start):
    """Spread of the phases' mean delays from their ideal edges, rising and falling sets apart.

    PHASES lists the four clock waveforms, IDEAL_RISING the ideal time of a rising edge of each.
    Each crossing after START is compared with the nearest ideal edge of its own phase.
    """
    if len(phases) != 4 or len(ideal_rising) != 4:
        raise MeasureError("four clock phases are needed")
    worst = 0.0
    for sense, shift in ((1, 0.0), (-1, period / 2)):
        means = []
        for wave, ideal in zip(phases, ideal_rising):
            moments = measure.crossings(time, wave, vdd / 2, sense)
            moments = moments[moments > start]
            if moments.size < 2:
                raise MeasureError("a clock phase has too few edges")
            offset = np.mod(moments - ideal - shift + period / 2, period) - period / 2
            means.append(offset.mean())
        worst = max(worst, max(means) - min(means))
    return float(worst)


# Deck

def pwl(times, levels, edge):
    points = [(0.0, levels[0])]
    for moment, before, after in zip(times, [levels[0]] + levels[:-1], levels):
        if after != before:
            points += [(moment - edge / 2, before), (moment + edge / 2, after)]
    return "pwl(" + " ".join(f"{t * 1e12:.3f}p {v:.4f}" for t, v in points) + ")"


def clock_source(rising, period, edge):
    """A 50 % clock with a rising edge (at mid-swing) at RISING, already running at time zero.

    The source starts at the level it would have had running since before time zero, so every
    pass gate starts in a state that it meets in operation.
    """
    fall = np.mod(rising + period / 2, period)
    start_high = np.mod(rising, period) > fall
    first = fall if start_high else np.mod(rising, period)
    if first < edge:
        first += period
    levels = "{vdd} 0" if start_high else "0 {vdd}"
    return (f"pulse({levels} {(first - edge / 2) * 1e12:.3f}p {edge * 1e12:.3f}p {edge * 1e12:.3f}p "
            f"{(period / 2 - edge) * 1e12:.3f}p {period * 1e12:.3f}p)")


def timing(phase_ps, launch_ps, words, ui):
    quarter, word = 4 * ui, 8 * ui
    start = START_PS * 1e-12
    ck2g_first = start + np.mod(phase_ps * 1e-12, quarter)
    launches = ck2g_first + np.arange(words) * word
    rising0 = start + np.arange(int(words * 2 + LATENCY_EDGES + 4)) * quarter
    first_window = rising0[rising0 > ck2g_first][LATENCY_EDGES - 1]
    return ck2g_first, launches + launch_ps * 1e-12, first_window


def predriver_load(netlist_text):
    if ".subckt tx_predriver" not in netlist_text.lower():
        raise MeasureError("the netlist holds no tx_predriver to load out with")
    codes = [(PREDRIVER_CODE >> bit) & 1 for bit in range(6)]
    names = list(DRIVER_FINS)
    lines = ["* out drives the real predriver; codes held at mid-range through resistors",
             "Xpre out " + " ".join(f"pu_code{b}" for b in range(6)) + " "
             + " ".join(f"pd_code{b}" for b in range(6)) + " "
             + " ".join(f"pu_{n}" for n in names) + " "
             + " ".join(f"pd_{n}" for n in names) + " vdd vss tx_predriver"]
    for side in ("pu", "pd"):
        for bit, value in enumerate(codes):
            lines.append(f"R{side}_code{bit} {side}_code{bit} {'vdd' if value else 'vss'} 1k")
    lines.append("* driver gates stood in for by capacitors of about their size")
    for side in ("pu", "pd"):
        for name in names:
            farads = DRIVER_CELLS * DRIVER_FINS[name] * GATE_F_PER_FIN
            lines.append(f"C{side}_{name} {side}_{name} vss {farads:.3e}")
    return "\n".join(lines)


def deck(bits, checked, phase_ps, launch_ps, vdd, ui, netlist_text):
    words = len(bits) // 8
    quarter = 4 * ui
    edge = EDGE_PS * 1e-12
    ck2g_first, launches, first_window = timing(phase_ps, launch_ps, words, ui)
    stop = first_window + (checked + TAIL_CHECKED + 1) * ui
    load = predriver_load(netlist_text)

    lines = [f"* txmux bench, ck2g_in {phase_ps:.1f} ps after ck4g_in0, words {launch_ps:.1f} ps after ck2g_in",
             simulate.header_and_netlist(),
             "* The dynamic latches of tx_mux8to4 have no DC path while their pass gates are off, and",
             "* the operating point fails without one. A 10 Gohm shunt on every node leaks 70 pA, which",
             "* moves a stored level by well under 1 mV in a 250 ps hold.",
             ".options method=gear maxord=2 rshunt=1e10",
             "Vdd vdd 0 {vdd}",
             "Vss vss 0 0"]

    lines.append("* clocks, 100 ohm sources with 15 ps edges")
    for phase in range(4):
        rising = START_PS * 1e-12 + phase * ui
        lines.append(f"Vck4g{phase} ck4g_src{phase} 0 {clock_source(rising, quarter, edge)}")
        lines.append(f"Rck4g{phase} ck4g_src{phase} ck4g_in{phase} {SOURCE_OHM}")
    lines.append(f"Vck2g ck2g_src 0 {clock_source(ck2g_first, 2 * quarter, edge)}")
    lines.append(f"Rck2g ck2g_src ck2g_in {SOURCE_OHM}")

    lines.append("* words as a flop on the 2 GHz clock launches them")
    for index in range(8):
        levels = [bits[8 * w + index] * vdd for w in range(words)]
        lines.append(f"Vd{index} d_src{index} 0 {pwl(list(launches), levels, edge)}")
        lines.append(f"Rd{index} d_src{index} d{index} {SOURCE_OHM}")

    lines += ["Xclk ck2g_in ck4g_in0 ck4g_in1 ck4g_in2 ck4g_in3 ck2g ck2g_b ck4g0 ck4g1 ck4g2 ck4g3 vdd vss tx_clkbuf",
              "Xmux8 d0 d1 d2 d3 d4 d5 d6 d7 ck2g ck2g_b ck4g0 ck4g1 ck4g2 ck4g3 q0 q1 q2 q3 vdd vss tx_mux8to4",
              "Xmux4 q0 q1 q2 q3 ck4g0 ck4g1 ck4g2 ck4g3 out vdd vss tx_mux4to1",
              load,
              f".tran 1p {stop * 1e12:.1f}p 0 {STEP_PS}p",
              ".save v(out) v(ck4g0) v(ck4g1) v(ck4g2) v(ck4g3) v(ck2g) v(ck2g_b) v(q0) v(q1) v(q2) v(q3)",
              ".end"]
    return "\n".join(lines) + "\n", first_window


def judge(plot, bits, count, first_window, vdd, ui):
    time, out = plot["time"], plot["v(out)"]
    starts = window_grid(first_window, ui, len(bits))
    checked = slice(0, count + TAIL_CHECKED)
    delays = edge_delays(time, out, vdd, starts[checked], ui, bits[checked])
    delay = mean_delay(delays)
    if not 0 < delay < ui:
        raise MeasureError(f"the mean output delay of {delay * 1e12:.1f} ps lies outside one UI")
    expected = np.asarray(bits)[checked]
    phases = [plot[f"v(ck4g{k})"] for k in range(4)]
    ideal = [START_PS * 1e-12 + k * ui for k in range(4)]
    rise, fall = transition_times(time, out, 0.0, vdd, start=starts[checked][0])
    offsets = grid_offsets(time, out, vdd, starts, ui, delay, len(directed_bits()), count)
    jitter = jitter_figures(offsets)
    return {
        "order_errors": order_errors(time, out, vdd, starts[checked], delay, ui, expected),
        "notches": notches(time, out, vdd, starts[checked], delay, ui, expected),
        "skew_ps": input_skew(delays) * 1e12,
        "rise_ps": rise * 1e12,
        "fall_ps": fall * 1e12,
        "clk_phase_error_ps": phase_error(time, phases, vdd, ideal, 4 * ui, starts[checked][0]) * 1e12,
        "delay_ps": delay * 1e12,
        "bits": int(expected.size),
        "ddj_pp_ps": jitter["ddj_pp"] * 1e12,
        "ddj_rise_pp_ps": jitter["ddj_rise_pp"] * 1e12,
        "ddj_fall_pp_ps": jitter["ddj_fall_pp"] * 1e12,
        "rise_minus_fall_ps": jitter["rise_minus_fall"] * 1e12,
        "jitter_edges": jitter["edges"],
    }


def body():
    corner = simulate.corner(("vdd", "rate_gbps"))
    vdd, ui = corner.vdd, corner.ui
    netlist_text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cases = [(PHASE_PS - TOLERANCE_PS, LAUNCH_PS[1]), (PHASE_PS + TOLERANCE_PS, LAUNCH_PS[0])]
    results = []
    for number, (phase, launch) in enumerate(cases):
        bits, count = serial_stream(number)
        gaps = coverage_gaps(bits[:count])
        if gaps:
            raise MeasureError("the pattern is incomplete: " + "; ".join(gaps))
        text, first_window = deck(bits, count, phase, launch, vdd, ui, netlist_text)
        _, raw = simulate.run(text, f"txmux_{number}")
        result = judge(simulate.read_raw(raw)[0], bits, count, first_window, vdd, ui)
        results.append(result)
        print(f"case {number}: ck2g_in at {phase:.1f} ps, words at {launch:.1f} ps, out into the "
              f"predriver: {result['bits']} bits, {result['order_errors']} wrong, {result['notches']} notches, "
              f"mean delay {result['delay_ps']:.1f} ps; PRBS7 {PRBS_BITS[number]} bits, "
              f"{result['jitter_edges']} edges, {result['ddj_pp_ps']:.2f} ps peak to peak, "
              f"rise minus fall {result['rise_minus_fall_ps']:+.2f} ps")

    figures = {name: max(result[name] for result in results) for name in ("order_errors", "notches")}
    for name in ("skew_ps", "rise_ps", "fall_ps", "clk_phase_error_ps",
                 "ddj_pp_ps", "ddj_rise_pp_ps", "ddj_fall_pp_ps"):
        figures[name] = round(max(result[name] for result in results), 2)
    signed = max((result["rise_minus_fall_ps"] for result in results), key=abs)
    figures["rise_minus_fall_ps"] = round(signed, 2)
    figures["rise_fall_ps"] = round(abs(signed), 2)
    return figures


if __name__ == "__main__":
    simulate.bench_main("txmux", body, errors=(MeasureError,))
