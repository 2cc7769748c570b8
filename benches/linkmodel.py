#!/usr/bin/env python3
"""Link model of one corner, built from block simulations made in the same run.

Entry point for the model and lane benches:

    import linkmodel
    result = linkmodel.chain()             # corner from the SIGNOFF_* environment
    height, width = linkmodel.pattern_eye(result.model, bits, neighbour_bits)

chain() works in this order: calibration of the driver on its replica and comparator, the
front end, the edge responses of predriver, driver, pads and coupled line at the calibrated
codes, the strobe path and delay table, the sampler aperture, then the model, the
corner-parameter file (corner_parameters.json in SIGNOFF_DIR, beside link_parameters.json for
model.link.load()) and the logic's strobe training on it in Icarus. It returns a Chain:

| Field | Contents |
|---|---|
| codes | pu, pd (calibration, as the lane runs them) and delay, dtrim (training) |
| pulse_codes | pu, pd at which the edge responses were taken |
| model | model.link.LinkParameters |
| result | model.link.Result at the trained codes: margins in seconds and volts, Q, the eye |
| figures | every figure the model bench prints |
| record | the corner-parameter record as written |

pattern_eye() gives the BUF_IN eye of a bit pattern by the same superposition as height (V,
smallest one minus largest zero at the best phase) and width (s, open at the trip point), with
each neighbour on its own pattern of the same length.

With --drift, main() runs the drift bench instead: the chain, then the drift decks
(drift_figures()) for the steps of VDD and temperature that the trained codes take, and the
retrain interval for a stated drift rate.

Block measurements come from the owning bench's function where it exists (zq.calibrate(),
frontend.model_parameters(), the sampler bench's sweep) and from short decks of our own for the
edges and the strobe path. No piece falls back on a stand-in: a block that cannot be measured, a
calibration or training that ends in an error, or a training step out of turn stops the chain.
"""

import json
import os
import re
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import measure  # noqa: E402
import simulate  # noqa: E402
from model import drift, link, pulse, strobe  # noqa: E402

# Sources and decks
SOURCE_OHM = 100
EDGE_PS = 15.0
RAMP_PS = 50.0
RESET_PS = 600.0
# Largest time step of the transient decks. 3 ps puts the pad crossings about 0.6 ps later
# than 1 ps does, the same in the edge and strobe decks, at less than half the CPU time.
STEP_PS = 3
RETRY_STEP_PS = 2
# The strobe deck runs at the lane's 1 ps. At 3 ps ck and ck_b came 7.6 and 6.9 ps later at tt,
# since the error of each step adds up over about a hundred stages.
STROBE_STEP_PS = 1
STROBE_RETRY_STEP_PS = 0.5

# Edge responses
FIRST_EDGE_PS = 700.0
EDGE_WINDOW_PS = 480.0
GRID_PS = 0.25
PRBS_BITS = 127
CODE_PORTS = " ".join(f"pu{bit}" for bit in range(6)) + " " + " ".join(f"pd{bit}" for bit in range(6))

# Strobe path. The strobe front ends' duty loops take up to 30 periods to pull opposite 3-sigma
# offsets in, so the strobe runs 48 periods and the last few are measured. A settling deck
# without rx_delay, rx_clkbuf and rx_div4 runs the first 41, and the whole deck goes on from its
# state, since the 79 stages of rx_delay take most of the time.
STROBE_PERIODS = 48
MEASURED_PERIODS = 3
STROBE_CLOCK_PERIODS = 7     # the last ones, whole; at ss ck_b rose only four times in 6 (2026-12-21)
STROBE_KEPT_PERIODS = 6      # saved at the end of the settling deck
STROBE_LOAD_STAGES = 3       # of rx_delay, on the merge output in the settling deck
STROBE_FRONT = ("xpad_t", "xpad_c", "xfe_t", "xfe_c", "xmerge", "cstrobe_t", "cstrobe_c", "cstrobe")
STROBE_BACK = ("xdelay", "xclk", "xdiv", "cdelayed")
STROBE_NETS = {"pad_t": "stt_far", "pad_c": "stc_far", "vss": "0"}
STATE_LEFT_OUT = ("vdd", "vddq", "rst")
LINE_ENDS = ("stt_pad", "stt_far", "stc_pad", "stc_far")
STROBE_DUTY_JUMP_V = 1e-3
STROBE_REST_PS = 300.0
# With 8 fewer periods of settling at ss a duty node still moved 1.2 mV over three periods, and
# the instants came 0.09 ps off (failure note "Model chain: restarting the strobe deck from a
# settled state", 2026-12-21)
STROBE_DUTY_DRIFT_V = 2e-3
STROBE_SPREAD_PS = 2.5
TABLE_CODES = (0, 40, 79)
TABLE_SPAN_PS = 750
TRIM_CODES = [0, 16, 32, 48, 63]
TRIM_RISE_LIMIT_PS = 1.5
TRIM_PERIOD = 3              # index of the rising edge measured in the trim deck
TRIP_SIGMAS = 3
# KLU and the lane deck's looser vntol and abstol gave the same delay and trim tables within
# 0.003 ps at tt for about 24 % and 10 % less CPU. The edge deck, the sampler sweep and the
# strobe decks saved nothing measurable, so they keep ngspice's defaults (failure note "Model
# chain: KLU and looser tolerances in the chain's other decks", 2026-12-21).
TABLE_OPTIONS = "vntol=1e-5 abstol=1e-10 klu"

# Sampler. The sampler bench's own sweep takes two CPU minutes at ss, so the model steps the
# data by 1.5 ps with a 2 ps time step, at a fifth of that. The coarse sweep is wider than the
# bench's, which misses the clean side at ss with every wire load doubled.
SAMPLER_FINE_PS = 1.5
SAMPLER_COARSE_PS = np.arange(-35.0, 25.01, 5.0)
SAMPLER_STEP_PS = 2.0

# Drift after training. The decks hold the part of the path that training does not cancel:
# the strobe from the merge inputs to ck and ck_b at the trained codes, and the front ends of
# both strobe lines and of a data line. Each runs at the corner and at each step below.
DRIFT_VDD_MV = 10.0
DRIFT_TEMP_C = 10.0
# The line's start-up edges left ck by 450 ps at ss at code 26, so the inputs rest until
# DRIFT_QUIET_PS and the clocks' own edges then start after a gap of more than a period.
DRIFT_QUIET_PS = 700.0
DRIFT_PATH_PS = 900.0        # longest merge-to-ck insertion the deck has room for
DRIFT_CLOCK_PERIODS = 3
# The duty loops of the strobe front ends pull opposite 3-sigma offsets in over about 30 periods
DRIFT_SETTLE_PERIODS = 30
DRIFT_MEASURED_PERIODS = 4
DRIFT_SETTLED_PS = 1.0
DRIFT_DATA_SOURCE_OHM = 50
DRIFT_DATA_FIRST_BIT = 16    # data edges before this bit are left out


class ChainError(RuntimeError):
    pass


@dataclass
class Chain:
    codes: dict
    pulse_codes: dict
    model: link.LinkParameters
    result: link.Result
    figures: dict
    record: dict


def pattern_eye(model, bits, neighbour_bits=()):
    eye = link.pattern_eye(model, bits, neighbour_bits)
    return eye.height, eye.width


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def code_sources(pu_code, pd_code, supply="vdd"):
    lines = []
    for bit, (up, down) in enumerate(zip(code_bits(pu_code), code_bits(pd_code))):
        lines.append(f"rpu{bit} pu{bit} {supply if up else '0'} 1k")
        lines.append(f"rpd{bit} pd{bit} {supply if down else '0'} 1k")
    return lines


def source(name, edges_ps, first_level=0, moment=0.0):
    """Serial source with 15 ps edges at EDGES_PS, alternating from FIRST_LEVEL, behind 100 ohm.

    With MOMENT (ps) set, the waveform is moved MOMENT earlier and starts from its level there.
    """
    level = first_level
    points = [(0.0, level)]
    for edge in edges_ps:
        points.append((edge, level))
        level = 1 - level
        points.append((edge + EDGE_PS, level))
    if moment:
        times, levels = zip(*points)
        start = round(float(np.interp(moment, times, levels)), 6)
        points = [(0.0, start)] + [(time - moment, level) for time, level in points if time > moment + 1e-3]
    text = [f"0 {{vdd*{points[0][1]}}}"] + [f"{time:.3f}p {{vdd*{level}}}" for time, level in points[1:]]
    return [f"v{name} {name}_src 0 pwl({' '.join(text)})", f"r{name} {name}_src {name}_ser {SOURCE_OHM}"]


def run_transient(deck, name, step=STEP_PS, retry=RETRY_STEP_PS):
    """Run a transient deck at STEP_PS, and once more at RETRY_STEP_PS if the time step collapsed.

    At ff the predriver's data node stopped the edge deck, and a delay-line node the delay
    table, with a time step too small at 3 ps. The retry moves the edge deck's crossings by
    about 0.4 ps against the strobe deck (at tt), and the delay table is a difference within
    one deck.
    """
    try:
        return simulate.run(deck, name)
    except simulate.SimulationError:
        log = simulate.run_folder() / f"{name}.log"
        if not log.is_file() or "timestep too small" not in log.read_text().lower():
            raise
    print(f"{name}: time step too small at {step} ps, run again at {retry} ps")
    retried, count = re.subn(rf"^(\.tran \S+ \S+ \S+ ){re.escape(str(step))}p", rf"\g<1>{retry}p", deck, flags=re.MULTILINE)
    if count != 1:
        raise ChainError(f"{name}: the deck has no .tran line with a {step} ps step to retry")
    return simulate.run(retried, name)


def supplies():
    return [f"vdd vdd 0 pwl(0 0 {RAMP_PS}p {{vdd}})", f"vddq vddq 0 pwl(0 0 {RAMP_PS}p {{vddq}})",
            f"vrst rst 0 pwl(0 {{vdd}} {RESET_PS}p {{vdd}} {RESET_PS + EDGE_PS}p 0)"]


# Driver calibration

def calibrate(corner):
    """Driver codes and the corner file's zq record, from the replica and comparator on transistors."""
    import zq
    if ".subckt zq_replica" not in Path(os.environ.get("SIGNOFF_NETLIST", "")).read_text().lower():
        raise ChainError("zq_replica is not among the bench's cells, so the driver cannot be calibrated")
    measurement = zq.measure(corner)
    result = zq.calibrate(measurement)
    if result["error"] or not result["done"]:
        raise ChainError(f"the logic's calibration ended with error bits {result['error']}")
    return result["pu_code"], result["pd_code"], zq.zq_parameters(measurement), "zq.calibrate()"


# Edge responses at the RX pad

def edge_deck(pu_code, pd_code):
    """Victim, then each neighbour, rising and falling alone, through the coupled line."""
    edges = [FIRST_EDGE_PS + index * EDGE_WINDOW_PS for index in range(6)]
    lines = ["* edge responses of driver, pads and coupled line", simulate.header_and_netlist(),
             f'.include "{ROOT}/circuits/top/tx_lane.sp"', f'.include "{ROOT}/channel/channel.sp"',
             *supplies(), *code_sources(pu_code, pd_code)]
    for index, name in enumerate(("vic", "nb0", "nb1")):
        lines += source(name, edges[2 * index:2 * index + 2])
        lines.append(f"x{name} {name}_ser {CODE_PORTS} {name}_pad vdd vddq 0 tx_neighbour")
    lines.append("xline nb0_pad vic_pad nb1_pad nb0_far vic_far nb1_far channel_coupled")
    for name in ("vic", "nb0", "nb1"):
        lines.append(f"x{name}_esd {name}_far vddq 0 pad_esd")
        lines.append(f"x{name}_fe {name}_far rst {name}_out vdd vddq 0 rx_frontend")
    stop = edges[-1] + EDGE_WINDOW_PS
    # The operating point of the coupled line with three front ends needs source stepping, which
    # cost twice the transient, so the supplies ramp from zero and reset holds the front ends.
    lines += [".options method=gear maxord=2 reltol=1e-3 rshunt=1e10",
              f".tran 1p {stop:.0f}p 0 {STEP_PS}p uic",
              ".save v(vic_far) v(xvic_fe.buf_in) v(vic_out)", ".end", ""]
    return "\n".join(lines), [edge + EDGE_PS / 2 for edge in edges]


def buffer_delay(time, buf_in, out, trip, level, direction, start, length):
    """BUF_IN crossing TRIP to OUT crossing LEVEL, both in DIRECTION, once each inside the window."""
    window = (start, start + length)
    first = measure.crossings(time, buf_in, trip, direction)
    second = measure.crossings(time, out, level, direction)
    first = first[(first > window[0]) & (first < window[1])]
    second = second[(second > window[0]) & (second < window[1])]
    if first.size != 1 or second.size != 1 or second[0] <= first[0]:
        raise ChainError(f"the victim's front end made no clean {'rising' if direction > 0 else 'falling'} edge")
    return float(second[0] - first[0])


def edge_responses(pu_code, pd_code, corner, trip):
    deck, edges = edge_deck(pu_code, pd_code)
    _, raw = run_transient(deck, "edges")
    plot = simulate.read_raw(raw)[-1]
    time = plot["time"]
    for key in ("v(vic_far)", "v(xvic_fe.buf_in)", "v(vic_out)"):
        if key not in plot:
            raise ChainError(f"the edge run saved no {key}")
    pad = plot["v(vic_far)"]
    dt, length = GRID_PS * 1e-12, (EDGE_WINDOW_PS - 20) * 1e-12
    pairs = []
    for index in range(3):
        rise = pulse.cut_edge(time, pad, edges[2 * index] * 1e-12, length, dt)
        fall = pulse.cut_edge(time, pad, edges[2 * index + 1] * 1e-12, length, dt)
        pairs.append(pulse.EdgePair(rise, fall, dt))

    delays = [buffer_delay(time, plot["v(xvic_fe.buf_in)"], plot["v(vic_out)"], trip, corner.vdd / 2, direction,
                           edge * 1e-12, EDGE_WINDOW_PS * 1e-12)
              for direction, edge in ((+1, edges[0]), (-1, edges[1]))]
    return pairs[0], pairs[1:], delays


# Front end

def frontend_parameters():
    """Coupling ratio, holder time constant, levels, trip point and its mismatch sigma."""
    import frontend
    return frontend.model_parameters(), "frontend.model_parameters()"


# Strobe path

def delay_table():
    """Delay added by each code against code 0, from a few codes in one deck, linear between them."""
    import delayline
    # The second rising edge is measured, within 0.3 ps of the settled delay at code 79
    stop = 5 + delayline.PERIOD_PS + TABLE_SPAN_PS
    deck = delayline.deck("delay table", [(code, None) for code in TABLE_CODES], stop, delayline.PERIOD_PS).replace(".tran 0.5p", ".tran 1p").replace(" 0 1p\n", f" 0 {STEP_PS}p\n")
    _, raw = run_transient(table_options(deck, "delay table"), "delay_table")
    plot = simulate.read_raw(raw)[-1]
    plot["time"] = plot["time"] * 1e12
    level = float(os.environ["SIGNOFF_VDD"]) / 2
    measured = []
    for index, _ in enumerate(TABLE_CODES):
        rises_in = measure.crossings(plot["time"], delayline.waveform(plot, f"in{index}"), level, +1)
        rises_out = measure.crossings(plot["time"], delayline.waveform(plot, f"ck{index}"), level, +1)
        measured.append(delayline.settled_delay(delayline.edge_delays(rises_in, rises_out, 1, 1)))
    measured = np.array(measured) * 1e-12
    if np.any(np.diff(measured) <= 0):
        raise ChainError("the delay table does not rise with the code")
    return np.interp(np.arange(strobe.CODES), TABLE_CODES, measured) - measured[0]


def table_options(deck, name):
    """DECK with TABLE_OPTIONS added to its .options line."""
    deck, count = re.subn(r"^(\.options .*)$", rf"\g<1> {TABLE_OPTIONS}", deck, count=1, flags=re.MULTILINE)
    if count != 1:
        raise ChainError(f"the {name} deck has no .options line")
    return deck


def dtrim_sources(code, prefix="dtrim"):
    return [f"r{prefix}{bit} {prefix}{bit} {'vdd' if (code >> bit) & 1 else '0'} 1k" for bit in range(strobe.TRIM_BITS)]


def strobe_part(label, kept, extra_ports=(), load=()):
    """rx_strobe with only the instances named in KEPT, as subcircuit rx_strobe_LABEL.

    Its ports are those of rx_strobe that the kept lines use, in rx_strobe's order, then
    EXTRA_PORTS. LOAD lines are added inside.
    """
    text = (ROOT / "circuits" / "top" / "rx_lane.sp").read_text()
    found = re.search(r"^\.subckt rx_strobe\s.*?^\.ends rx_strobe\b", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise ChainError("rx_lane.sp holds no rx_strobe subcircuit")
    lines = [line for line in re.sub(r"\n\+", " ", found.group(0)).splitlines() if line.strip() and not line.startswith("*")]
    ports = [word for word in lines[0].split()[2:] if "=" not in word]
    parameters = [word for word in lines[0].split()[2:] if "=" in word]
    body = [line for line in lines[1:-1] if line.split()[0].lower() in kept]
    missing = set(kept) - {line.split()[0].lower() for line in body}
    if missing:
        raise ChainError(f"rx_strobe has no {', '.join(sorted(missing))}")
    used = {word for line in [*body, *load] for word in line.split()[1:]}
    ports = [port for port in ports if port in used] + list(extra_ports)
    return ports, [f".subckt rx_strobe_{label} {' '.join(ports + parameters)}", *body, *load, f".ends rx_strobe_{label}"]


def delay_input_stages():
    """The first STROBE_LOAD_STAGES inverters of rx_delay on the merge output, device for device."""
    text = (ROOT / "circuits" / "rx_delay.sp").read_text()
    nodes = {"in": "strobe", **{f"n{index}": f"load_n{index}" for index in range(STROBE_LOAD_STAGES)}}
    lines = []
    for index in range(STROBE_LOAD_STAGES):
        for kind in ("n", "p"):
            found = re.search(rf"^N{kind}{index} (\S+) (\S+) (\S+) (\S+) (.*?)(\s+\$.*)?$", text, re.MULTILINE)
            if not found or found.group(1) != f"n{index}":
                raise ChainError(f"rx_delay has no input stage N{kind}{index} driving n{index}")
            terminals = [nodes.get(node, node) for node in found.groups()[:4]]
            lines.append(f"Nload_{kind}{index} {' '.join(terminals)} {found.group(5)}")
    return lines


def strobe_front():
    """Pads, front ends and merge of rx_strobe, loaded by the input stages of rx_delay."""
    return strobe_part("front", STROBE_FRONT, load=delay_input_stages())


def strobe_ports(ports):
    """Nodes of the strobe decks on PORTS of rx_strobe."""
    return " ".join(STROBE_NETS.get(port, port) for port in ports)


def strobe_edges(ui):
    """Source edges of the strobe and the end of its STROBE_PERIODS (ps)."""
    period = 2 * ui * 1e12
    start = RESET_PS + period
    edges = [start + index * period / 2 for index in range(2 * STROBE_PERIODS)]
    return edges, edges[-1] + period


def strobe_stimulus(pu_code, pd_code, edges, moment=0.0, channels=("channel_single", "channel_single")):
    """Supplies, codes, both strobe TX paths and lines, moved MOMENT (ps) earlier when it is set, with reset over."""
    lines = [*code_sources(pu_code, pd_code), *dtrim_sources(strobe.MIDDLE_TRIM),
             *source("stt", edges, moment=moment), *source("stc", edges[1:], moment=moment),
             f"xstt stt_ser {CODE_PORTS} stt_pad vdd vddq 0 tx_neighbour",
             f"xstc stc_ser {CODE_PORTS} stc_pad vdd vddq 0 tx_neighbour",
             f"xline_t stt_pad stt_far {channels[0]}", f"xline_c stc_pad stc_far {channels[1]}"]
    if moment:
        return ["vdd vdd 0 {vdd}", "vddq vddq 0 {vddq}", "vrst rst 0 0", *lines]
    return supplies() + lines


def strobe_settle_deck(pu_code, pd_code, offset, ui):
    """strobe_t (1010) and strobe_c (0101) through their own TX paths and lines into the front ends and merge.

    The trim is at its middle code. The two front ends sit at opposite trip offsets: the true
    one's NMOS is shifted by OFFSET (volts of delvtrand) and the complement's by -OFFSET. The
    deck stops STROBE_CLOCK_PERIODS before the end of the strobe and saves every node over its
    last STROBE_KEPT_PERIODS.
    """
    period = 2 * ui * 1e12
    edges, stop = strobe_edges(ui)
    stop -= STROBE_CLOCK_PERIODS * period
    ports, part = strobe_front()
    lines = ["* strobe front ends and merge at the middle trim code", simulate.header_and_netlist(),
             f'.include "{ROOT}/circuits/top/tx_lane.sp"', f'.include "{ROOT}/channel/channel.sp"', *part,
             *strobe_stimulus(pu_code, pd_code, edges),
             f"xrx {strobe_ports(ports)} rx_strobe_front dvtn_t={offset:.6g} dvtn_c={-offset:.6g}",
             ".options method=gear maxord=2 reltol=1e-3 rshunt=1e10",
             f".tran 1p {stop:.0f}p {stop - STROBE_KEPT_PERIODS * period:.0f}p {STROBE_STEP_PS}p uic", ".save all", ".end", ""]
    return "\n".join(lines), edges[0] + EDGE_PS / 2


def single_line():
    """Lines of channel_single, the inductors among them, and its nodes that only inductors and resistors touch."""
    text = (ROOT / "channel" / "channel.sp").read_text()
    found = re.search(r"^\.subckt channel_single\s.*?^\.ends channel_single\b", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise ChainError("channel.sp holds no channel_single subcircuit")
    lines = found.group(0).splitlines()
    elements = [line.split() for line in lines if line[:1] in ("R", "L", "C")]
    inductors = [words for words in elements if words[0][0] == "L"]
    charged = {node for words in elements if words[0][0] == "C" for node in words[1:3]}
    if not inductors or not charged:
        raise ChainError("channel_single has no inductors or no capacitors")
    return lines, inductors, {node for words in inductors for node in words[1:3]} - charged


def line_currents(plot, moment, side):
    """Current of every inductor of line SIDE (t or c) at MOMENT (s), keyed by its name in lower case."""
    currents = {}
    for key, vector in plot.items():
        found = re.fullmatch(rf"i\(l\.xline_{side}\.(\w+)\)", key)
        if found:
            currents[found.group(1)] = float(np.interp(moment, plot["time"], np.real(vector)))
    return currents


def started_line(name, targets, held):
    """channel_single as subcircuit NAME, with a current source beside each inductor during the operating point.

    The operating point that starts the measuring deck holds the line's charged nodes, which
    drives HELD through each inductor, a short there. The source beside it adds what its current
    in TARGETS lacks and steps to zero in the first 10 fs, so each inductor starts from its
    target current. Both are keyed by the inductor's name in lower case.
    """
    lines, inductors, _ = single_line()
    started = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            line = f".subckt {name} {' '.join(words[2:])}"
        elif words and words[0].lower() == ".ends":
            line = f".ends {name}"
        started.append(line)
        if words and words[0][0] == "L":
            key = words[0].lower()
            if key not in targets or key not in held:
                raise ChainError(f"no current of {words[0]} to start line {name} from")
            # the source drives n- to n+ outside the inductor, so it adds to the current from n+ to n-
            started.append(f"Istart_{words[0]} {words[2]} {words[1]} pwl(0 {targets[key] - held[key]:.6g} 0.01p 0)")
    return started


def held_currents(state):
    """Inductor currents of both lines in an operating point with the charged nodes held at STATE."""
    import strobe as strobe_bench
    nodes = {node: value for node, value in state.items() if node.startswith("xline_") or node in LINE_ENDS}
    lines = ["* strobe lines held at the settled state", simulate.header_and_netlist(), f'.include "{ROOT}/channel/channel.sp"',
             "xline_t stt_pad stt_far channel_single", "xline_c stc_pad stc_far channel_single",
             *strobe_bench.ic_lines(nodes), ".save all", ".tran 0.01p 0.01p", ".end", ""]
    # .ic holds nodes only in the operating point of a transient, which is its first point
    _, raw = simulate.run("\n".join(lines), "strobe_lines_held")
    plot = simulate.read_raw(raw)[-1]
    if abs(np.real(plot.get("v(stt_pad)", [np.nan])[0]) - nodes["stt_pad"]) > 1e-6:
        raise ChainError("the held lines' operating point did not hold the near end of the true line")
    return {side: line_currents(plot, 0.0, side) for side in ("t", "c")}


def settled_state(plot, moment):
    """Node voltages of the settling deck at MOMENT (s), but for internal device nodes and the lines' uncharged ones.

    The lines' nodes between inductors hold no charge and are left to the operating point, since
    an .ic on both ends of an inductor, a short there, would fight it.
    """
    _, _, uncharged = single_line()
    time, values = plot["time"], {}
    for key, vector in plot.items():
        node = key[2:-1] if key.startswith("v(") and key.endswith(")") else None
        if (not node or "#" in node or node.startswith("xrx.load_") or node in STATE_LEFT_OUT
                or re.fullmatch(r"en\d+|\w+_src", node)
                or (node.startswith("xline_") and node.split(".", 1)[1] in uncharged)):
            continue
        values[node] = float(np.interp(moment, time, np.real(vector)))
    for node in ("xrx.xfe_t.duty", "xrx.xfe_c.duty", "xrx.xmerge.trim", "xrx.strobe", *LINE_ENDS, "xline_t.s_1"):
        if node not in values:
            raise ChainError(f"the settling deck saved no v({node})")
    return values


def strobe_rest(level, vdd):
    """.ic values of rx_delay at code 0, rx_clkbuf and rx_div4 at rest, with the merge output at LEVEL (V) and the divider reset.

    They come from the end of a short transient from a supply ramp, because the operating point
    of these blocks alone failed at ff on the delay line's first node.
    """
    ports, part = strobe_part("back", STROBE_BACK, extra_ports=("strobe",))
    lines = ["* strobe path behind the merge at rest", simulate.header_and_netlist(), *part,
             f"vdd vdd 0 pwl(0 0 {RAMP_PS}p {{vdd}})", "vrst rst 0 {vdd}", f"vstrobe strobe_in 0 pwl(0 0 {RAMP_PS}p {level:.6g})",
             *[f"ven{index} en{index} 0 0" for index in range(79)],
             f"xrx {strobe_ports(ports[:-1])} strobe_in rx_strobe_back",
             ".options method=gear maxord=2 reltol=1e-3 rshunt=1e10",
             f".tran 1p {STROBE_REST_PS:.0f}p 0 {STEP_PS}p uic", ".save all", ".end", ""]
    _, raw = run_transient("\n".join(lines), "strobe_rest")
    plot = simulate.read_raw(raw)[-1]
    values = {key[2:-1]: float(np.real(vector[-1])) for key, vector in plot.items()
              if key.startswith("v(") and "#" not in key and not re.fullmatch(r"v\((vdd|rst|strobe_in|en\d+)\)", key)}
    for node in ("xrx.delayed", "ck", "ck_b"):
        if node not in values:
            raise ChainError(f"the rest state behind the merge has no {node}")
        if min(abs(values[node]), abs(values[node] - vdd)) > 0.02 * vdd:
            raise ChainError(f"{node} is at {values[node]:.3f} V, not at a rail, at the end of the rest deck")
    return values


def strobe_measure_deck(pu_code, pd_code, offset, ui, moment, state, lines):
    """The whole strobe path into rx_strobe from MOMENT (s) of the settling deck to the end of the strobe.

    Every node in STATE is held at its value through the operating point and then let go. The
    LINES (subcircuit text of started_line(), true then complement) start the inductors. Reset
    stays low, so the divider goes on from the reset state that STATE gives it.
    """
    import strobe as strobe_bench
    edges, stop = strobe_edges(ui)
    enables = " ".join(f"en{index}" for index in range(79))
    trims = " ".join(f"dtrim{bit}" for bit in range(strobe.TRIM_BITS))
    lines = ["* strobe path at delay code 0 and the middle trim code, from the settled front ends", simulate.header_and_netlist(),
             f'.include "{ROOT}/circuits/top/tx_lane.sp"', f'.include "{ROOT}/circuits/top/rx_lane.sp"',
             *lines[0], *lines[1], *strobe_stimulus(pu_code, pd_code, edges, moment * 1e12, ("channel_started_t", "channel_started_c")),
             *[f"ven{index} en{index} 0 0" for index in range(79)],
             f"xrx stt_far stc_far rst vdd vddq 0 {trims} {enables} ck ck_b ph0 ph1 ph2 ph3 phl0 phl1 phl2 phl3 "
             f"rx_strobe dvtn_t={offset:.6g} dvtn_c={-offset:.6g}",
             *strobe_bench.ic_lines(state),
             ".options method=gear maxord=2 reltol=1e-3 rshunt=1e10",
             f".tran 1p {stop - moment * 1e12:.0f}p 0 {STROBE_STEP_PS}p",
             ".save v(ck) v(ck_b) v(xrx.strobe) v(xrx.xfe_t.duty) v(xrx.xfe_c.duty)", ".end", ""]
    return "\n".join(lines)


def settled_phase(rises, first, ui, name):
    """Mean phase of the last rising edges after FIRST, folded into one UI, and their spread."""
    rises = np.asarray(rises, dtype=float)
    rises = rises[rises > first]
    if rises.size < MEASURED_PERIODS + 2:
        raise ChainError(f"{name} rose only {rises.size} times after the strobe started")
    phases = strobe.wrap(rises[-MEASURED_PERIODS:] - first, ui)
    if np.ptp(phases) > STROBE_SPREAD_PS * 1e-12:
        raise ChainError(f"{name} has not settled: its phase spreads over {np.ptp(phases) * 1e12:.2f} ps")
    return float(np.mean(phases)), float(np.ptp(phases))


def duty_drift(time, duty, first, period, count, name):
    """Move of a duty loop's node (V) from the first to the last of the COUNT last whole periods.

    Each period is counted from FIRST plus a whole number of periods, and the node is averaged
    over it, so that the loop's own ripple within a period drops out.
    """
    time = np.asarray(time, dtype=float)
    ends = first + period * np.arange(np.ceil((time[0] - first) / period), np.floor((time[-1] - first) / period) + 1)
    if ends.size < count + 1:
        raise ChainError(f"{name}: the run holds {max(ends.size - 1, 0)} whole periods, {count} are needed")
    means = [float(np.mean(np.interp(np.linspace(begin, end, 201), time, duty)))
             for begin, end in zip(ends[-count - 1:-1], ends[-count:])]
    return means[-1] - means[0]


def strobe_samples(pu_code, pd_code, offset, vdd, ui):
    """Even (ck) and odd (ck_b) sampling instants at code 0, against the strobe's bit boundaries.

    The duty loops settle in a deck of the TX paths, lines, front ends and merge alone, and the
    whole strobe path goes on from its state for the last STROBE_CLOCK_PERIODS. Both decks must
    show the loops settled: the merge output holds its phase in the first, and the duty nodes
    stay put over the last periods of each.
    """
    period = 2 * ui
    deck, first = strobe_settle_deck(pu_code, pd_code, offset, ui)
    _, raw = run_transient(deck, "strobe_settle", STROBE_STEP_PS, STROBE_RETRY_STEP_PS)
    settled = simulate.read_raw(raw)[-1]
    first *= 1e-12
    merged = np.real(wave(settled, "v(xrx.strobe)", "strobe_settle"))
    for direction, label in ((+1, "rising"), (-1, "falling")):
        settled_phase(measure.crossings(settled["time"], merged, vdd / 2, direction), first, ui,
                      f"the merge output's {label} edge")
    drifts = {f"settle_{side}": duty_drift(settled["time"], np.real(wave(settled, f"v(xrx.xfe_{side}.duty)", "strobe_settle")),
                                           first, period, MEASURED_PERIODS, f"strobe_settle duty {side}")
              for side in ("t", "c")}
    moment = float(settled["time"][-1])
    state = settled_state(settled, moment)
    held = held_currents(state)
    lines = [started_line(f"channel_started_{side}", line_currents(settled, moment, side), held[side]) for side in ("t", "c")]
    state.update(strobe_rest(vdd if state["xrx.strobe"] > vdd / 2 else 0.0, vdd))

    deck = strobe_measure_deck(pu_code, pd_code, offset, ui, moment, state, lines)
    _, raw = run_transient(deck, "strobe_path", STROBE_STEP_PS, STROBE_RETRY_STEP_PS)
    plot = simulate.read_raw(raw)[-1]
    time = plot["time"] + moment
    sample, spread = {}, 0.0
    for sampler, node in (("even", "v(ck)"), ("odd", "v(ck_b)")):
        rises = measure.crossings(time, np.real(wave(plot, node, "strobe_path")), vdd / 2, +1)
        sample[sampler], phase_spread = settled_phase(rises, first, ui, node)
        spread = max(spread, phase_spread)
    for side in ("t", "c"):
        duty = np.real(wave(plot, f"v(xrx.xfe_{side}.duty)", "strobe_path"))
        jump = abs(duty[0] - state[f"xrx.xfe_{side}.duty"])
        if jump > STROBE_DUTY_JUMP_V:
            raise ChainError(f"duty {side} started {jump * 1e3:.2f} mV away from where the settling deck left it")
        drifts[side] = duty_drift(time, duty, first, period, MEASURED_PERIODS, f"strobe_path duty {side}")
    for key, value in drifts.items():
        print(f"strobe_duty_drift_{key}_mv = {value * 1e3:.3f}")
    if max(abs(value) for value in drifts.values()) > STROBE_DUTY_DRIFT_V:
        raise ChainError(f"a duty loop has not settled: its node moved by more than {STROBE_DUTY_DRIFT_V * 1e3:g} mV "
                         f"over {MEASURED_PERIODS} periods")
    return sample, spread


def trim_table(vdd, ui):
    """Shift of the merge's falling output edge by trim code against the middle code, from TRIM_CODES.

    The merge has no reset, so its operating point can fail (it did at skew_vdd_low). The supply
    ramps from zero instead, and the fourth period is measured. The merge's delay is more than
    a period at ss, and in the second period its rising edge still moved by up to 1.4 ps with the
    code.

    Each copy of rx_strobe_merge is driven by complementary 8 GHz inputs through 100 ohm with
    15 ps edges and loaded by a clock-buffer input. The rising edge must not move with the code.
    """
    period = 2 * ui * 1e12
    lines = ["* strobe merge trim table", simulate.header_and_netlist(), f"vdd vdd 0 pwl(0 0 {RAMP_PS}p {{vdd}})",
             f"vin_t src_t 0 pulse(0 {{vdd}} 20p {EDGE_PS}p {EDGE_PS}p {period / 2 - EDGE_PS}p {period}p)",
             f"vin_c src_c 0 pulse({{vdd}} 0 20p {EDGE_PS}p {EDGE_PS}p {period / 2 - EDGE_PS}p {period}p)"]
    for index, code in enumerate(TRIM_CODES):
        trims = " ".join(f"tr{index}_{bit}" for bit in range(strobe.TRIM_BITS))
        lines += [f"rt{index} src_t in_t{index} {SOURCE_OHM}", f"rc{index} src_c in_c{index} {SOURCE_OHM}",
                  *dtrim_sources(code, f"tr{index}_"),
                  f"xmerge{index} in_t{index} in_c{index} {trims} out{index} vdd 0 rx_strobe_merge",
                  f"nload{index}_n load{index} out{index} 0 0 nmos_rvt l=20n nfin=5",
                  f"nload{index}_p load{index} out{index} vdd vdd pmos_rvt l=20n nfin=5"]
    stop = 20 + (TRIM_PERIOD + 3) * period
    lines += [".options method=gear maxord=2 reltol=1e-3", f".tran 1p {stop:.0f}p 0 1p uic",
              ".save " + " ".join(f"v(out{index})" for index in range(len(TRIM_CODES))), ".end", ""]
    _, raw = simulate.run(table_options("\n".join(lines), "trim table"), "trim_table")
    plot = simulate.read_raw(raw)[-1]
    rises, falls = [], []
    for index in range(len(TRIM_CODES)):
        wave = plot.get(f"v(out{index})")
        if wave is None:
            raise ChainError(f"the trim run saved no v(out{index})")
        up = measure.crossings(plot["time"], wave, vdd / 2, +1)
        down = measure.crossings(plot["time"], wave, vdd / 2, -1)
        if up.size <= TRIM_PERIOD or np.count_nonzero(down > up[TRIM_PERIOD]) == 0:
            raise ChainError(f"the merge at trim {TRIM_CODES[index]} toggled too few times")
        # a settled period, and the fall that follows its rise
        rises.append(up[TRIM_PERIOD])
        falls.append(down[down > up[TRIM_PERIOD]][0])
    return trim_shifts(rises, falls)


def trim_shifts(rises, falls):
    """Trim table from the merge's edges at TRIM_CODES: the falling edge's shift against the middle code."""
    middle = TRIM_CODES.index(strobe.MIDDLE_TRIM)
    rises = np.asarray(rises, dtype=float) - rises[middle]
    falls = np.asarray(falls, dtype=float) - falls[middle]
    if rises.size != len(TRIM_CODES) or falls.size != len(TRIM_CODES):
        raise ChainError(f"the trim table needs edges at the {len(TRIM_CODES)} trim codes")
    # The untrimmed edge moved by up to 0.64 ps at ff, which the table leaves out and prints
    if np.ptp(rises) > TRIM_RISE_LIMIT_PS * 1e-12 or np.any(np.diff(falls) <= 0):
        raise ChainError("the trim must move only the falling edge of the merge, later for a larger code")
    print(f"trim_rise_shift_ps = {np.ptp(rises) * 1e12:.3f}")
    return np.interp(np.arange(strobe.TRIMS), TRIM_CODES, falls)


def strobe_path(pu_code, pd_code, corner, trip_sigma):
    """Sampling instants, delay table and trim table, from the short decks above.

    The strobe bench's path_table() is not used here. In the model bench at ss (2026-12-20) it
    stopped with no output edge near 2557 ps, and it took 83 CPU s against about 47 s for these
    three decks.
    """
    import frontend
    offset = frontend.shift_for(TRIP_SIGMAS * trip_sigma)
    sample, spread = strobe_samples(pu_code, pd_code, offset, corner.vdd, corner.ui)
    print(f"strobe_spread_ps = {spread * 1e12:.3f}")
    # The trim delays the merge's falling edge, which is the rising edge of ck_b
    path = strobe.StrobePath(sample, delay_table(), trim_table(corner.vdd, corner.ui), "odd")
    return path, ("complementary strobe deck at code 0 and the middle trim code with the front ends at opposite 3-sigma "
                  "offsets, delay table from three codes, trim table from five codes of the merge alone")


def sampler_run(name, rise_offsets, fall_offsets, period, bias, vdd):
    """One sweep of sampler copies at SAMPLER_STEP_PS, again at the sampler bench's own 0.5 ps
    if the time step collapsed (at ff the input node of the clock buffer stopped it)."""
    import sampler
    try:
        return sampler.run_offsets(name, rise_offsets, fall_offsets, period, bias, vdd, SAMPLER_STEP_PS)
    except simulate.SimulationError:
        log = simulate.run_folder() / f"sampler_{name}.log"
        if not log.is_file() or "timestep too small" not in log.read_text().lower():
            raise
    print(f"sampler_{name}: time step too small at {SAMPLER_STEP_PS} ps, run again at 0.5 ps")
    return sampler.run_offsets(name, rise_offsets, fall_offsets, period, bias, vdd, 0.5)


def sampler_window(corner):
    """Setup and hold of the sampler behind its clock buffer, as the sampler bench finds them."""
    import sampler
    period = 2 * corner.ui * 1e12
    bias = sampler.clock_phase(period, corner.vdd)
    coarse = sampler_run("coarse", SAMPLER_COARSE_PS, SAMPLER_COARSE_PS, period, bias, corner.vdd)
    shift = {kind: np.median([offset - programmed for (offset, _, _), programmed in zip(coarse[kind], SAMPLER_COARSE_PS)])
             for kind in coarse}
    brackets = {kind: sampler.window(*zip(*[(offset, outcome) for offset, outcome, _ in coarse[kind]])) for kind in coarse}
    fine_rise = sampler.fine_offsets(*brackets["rise"], SAMPLER_FINE_PS, SAMPLER_FINE_PS) - shift["rise"]
    fine_fall = sampler.fine_offsets(*brackets["fall"], SAMPLER_FINE_PS, SAMPLER_FINE_PS) - shift["fall"]
    fine = sampler_run("fine", fine_rise, fine_fall, period, bias, corner.vdd)
    edges = []
    for kind in ("rise", "fall"):
        results = coarse[kind] + fine[kind]
        edges.append(sampler.window([item[0] for item in results], [item[1] for item in results]))
    setup = -min(start for start, _ in edges)
    hold = max(end for _, end in edges)
    return setup * 1e-12, hold * 1e-12


# Training

def training(record_path, pu_code, pd_code, folder):
    """Delay code and trim from the logic's training in Icarus on the corner parameters.

    A training that ends in an error (no window, a flagged lane), that stepped the code or the
    trim by more than one step or too soon after the last, or that fails the logic bench's corner
    case checks on this corner's own parameter file, stops the chain.
    """
    sys.path.insert(0, str(ROOT / "tb"))
    import train as logic_training
    found = logic_training.train(record_path, pu_code, pd_code, folder / "train")
    print(f"training: status {found['status']}, step {found['step']}, cause {found['cause']}")
    if found["step_errors"]:
        raise ChainError(f"the training stepped the delay code or trim out of turn: {'; '.join(found['step_errors'][:3])}")
    if found["status"] != "done":
        raise ChainError(f"the logic's training ended in an error at step {found['step']}, cause {found['cause']}")
    if found["check_problems"]:
        raise ChainError(f"the training fails the corner case's checks: {'; '.join(found['check_problems'][:3])}")
    return int(found["delay_code"]), int(found["dtrim"])


# Drift after training

def drift_points(corner):
    """(name, VDD in V, temperature in C) of the reference and of each step."""
    vdd, temp = corner.vdd, corner.temp
    return [("reference", vdd, temp),
            ("vdd_up", vdd + DRIFT_VDD_MV * 1e-3, temp), ("vdd_down", vdd - DRIFT_VDD_MV * 1e-3, temp),
            ("temp_up", vdd, temp + DRIFT_TEMP_C), ("temp_down", vdd, temp - DRIFT_TEMP_C)]


def drift_header(title, supply, temp):
    """Header, netlist and supplies with VDD at SUPPLY and the analysis at TEMP.

    The corner's header sets .temp and vdd. The deck's own .temp comes later and wins, which
    run_drift() checks in the log. VDD is a parameter of its own, because a second .param vdd
    is not reliably seen by every expression.
    """
    return [f"* {title}", simulate.header_and_netlist(), f".temp {temp:.6g}", f".param supply={supply:.6g}",
            f"vdd vdd 0 pwl(0 0 {RAMP_PS}p {{supply}})", f"vddq vddq 0 pwl(0 0 {RAMP_PS}p {{vddq}})"]


def clock_deck(code, trim, supply, temp, ui):
    """rx_strobe_merge, rx_delay and rx_clkbuf at CODE and TRIM, from clean complementary edges to ck and ck_b.

    The inputs rest low through DRIFT_QUIET_PS, so that the line is flushed of its start-up
    before in_t first rises. ck and ck_b carry the divider and the two samplers of a lane.
    """
    period = 2 * ui * 1e12
    stop = DRIFT_QUIET_PS + DRIFT_PATH_PS + (DRIFT_CLOCK_PERIODS + 1) * period
    enables = " ".join(f"en{index}" for index in range(79))
    trims = " ".join(f"dtrim{bit}" for bit in range(strobe.TRIM_BITS))
    wire = "{0.15f*wire_scale*cap_scale}"
    lines = drift_header("strobe path from the merge inputs to the samplers at the trained codes", supply, temp)
    lines += [f"vrst rst 0 pwl(0 {{supply}} {RESET_PS}p {{supply}} {RESET_PS + EDGE_PS}p 0)",
              f"vin_t src_t 0 pulse(0 {{supply}} {DRIFT_QUIET_PS}p {EDGE_PS}p {EDGE_PS}p {period / 2 - EDGE_PS}p {period}p)",
              f"vin_c src_c 0 pulse(0 {{supply}} {DRIFT_QUIET_PS + period / 2}p {EDGE_PS}p {EDGE_PS}p "
              f"{period / 2 - EDGE_PS}p {period}p)",
              f"rin_t src_t in_t {SOURCE_OHM}", f"rin_c src_c in_c {SOURCE_OHM}",
              f"cin_t in_t 0 {wire}", f"cin_c in_c 0 {wire}",
              *dtrim_sources(trim),
              *[f"ven{index} en{index} 0 {'{supply}' if index < code else '0'}" for index in range(79)],
              f"xmerge in_t in_c {trims} strobe vdd 0 rx_strobe_merge", f"cstrobe strobe 0 {wire}",
              f"xdelay strobe delayed {enables} vdd 0 rx_delay", f"cdelayed delayed 0 {wire}",
              "xclk delayed ck ck_b vdd 0 rx_clkbuf",
              "xdiv ck ck_b rst ph0 ph1 ph2 ph3 phl0 phl1 phl2 phl3 vdd 0 rx_div4",
              "rdata data 0 1k", "xse data ck se vdd 0 rx_sampler", "xso data ck_b so vdd 0 rx_sampler",
              ".options method=gear maxord=2 reltol=1e-3 rshunt=1e10",
              f".tran 1p {stop:.0f}p 0 {STROBE_STEP_PS}p uic", ".save v(in_t) v(in_c) v(ck) v(ck_b)", ".end", ""]
    return "\n".join(lines)


def data_bits(count):
    return [int(bit) for bit in measure.prbs7(count)]


def frontend_deck(offset, supply, temp, vddq, ui):
    """Both strobe front ends with the merge as their load, and a data front end with two samplers' load.

    The strobe pads carry the strobe bench's 1010 waveform (the ss lane's, scaled with VDDQ),
    the true front end at a trip offset of +OFFSET of NMOS threshold and the complement at
    -OFFSET. The data pad carries PRBS7 between the same levels with the same edges.
    """
    import frontend as frontend_bench
    import strobe as strobe_bench
    period = 2 * ui * 1e12
    if abs(period - strobe_bench.PERIOD_PS) > 1e-6:
        raise ChainError(f"the strobe front ends' pad waveform is drawn for a {strobe_bench.PERIOD_PS:g} ps strobe period")
    start = strobe_bench.STROBE_START_PS
    stop = start + (DRIFT_SETTLE_PERIODS + DRIFT_MEASURED_PERIODS + 1) * period
    # The pattern ends four bits before the run, so that every pad edge has its output edge
    bits = data_bits(int((stop - start) / (ui * 1e12)) - 4)
    low, high = strobe_bench.PAD_LOW * vddq, strobe_bench.PAD_HIGH * vddq
    points, value = [(0.0, 0.0)], 0.0
    for index, (before, bit) in enumerate(zip([0] + bits[:-1], bits)):
        if bit != before:
            moment = start + index * ui * 1e12
            points += [(moment, value), (moment + strobe_bench.PAD_EDGE_PS, high if bit else low)]
            value = high if bit else low
    lines = drift_header("front ends of both strobe lines and of a data line", supply, temp)
    lines += strobe_bench.sources(stop, vddq)
    lines += strobe_bench.path_copy("drift", strobe.MIDDLE_TRIM, offset, -offset)
    lines += [frontend_bench.SAMPLER_LOAD,
              f"vdata data_src 0 {strobe_bench.pwl(points)}", f"rdata data_src pad {DRIFT_DATA_SOURCE_OHM}",
              "xpad pad vddq 0 pad_esd", "xfe pad rst buf_out vdd vddq 0 rx_frontend",
              f"cbuf_out buf_out 0 {{0.15f*wire_scale*cap_scale}}", "xload buf_out vdd 0 frontend_load",
              ".options method=gear maxord=2 reltol=1e-3",
              ".save v(pad_t_drift) v(pad_c_drift) v(fe_t_drift) v(fe_c_drift) v(pad) v(buf_out)",
              f".tran 1p {stop:.1f}p 0 1p uic", ".end", ""]
    return "\n".join(lines), start


def run_drift(deck, name, temp):
    """Run a drift deck and return its last plot; the log must show the analysis at TEMP."""
    text, raw = run_transient(deck, name, STROBE_STEP_PS, STROBE_RETRY_STEP_PS)
    used = {round(float(value), 3) for value in re.findall(r"Doing analysis at TEMP = (\S+)", text)}
    if used != {round(temp, 3)}:
        raise ChainError(f"{name} ran at {sorted(used)} C, not at {temp:g} C")
    return simulate.read_raw(raw)[-1]


def wave(plot, node, name):
    if node not in plot:
        raise ChainError(f"{name} saved no {node}")
    return plot[node]


def paired_delays(inputs, outputs, count, name):
    """Delays of the last COUNT pairs, the k-th output edge belonging to the k-th input edge."""
    pairs = min(inputs.size, outputs.size)
    if pairs < count:
        raise ChainError(f"{name}: only {pairs} edges came through, {count} are measured")
    delays = outputs[pairs - count:pairs] - inputs[pairs - count:pairs]
    if np.ptp(delays) > DRIFT_SETTLED_PS * 1e-12 or np.any(delays <= 0):
        raise ChainError(f"{name}: the delays have not settled ({', '.join(f'{value * 1e12:.2f}' for value in delays)} ps)")
    return float(np.mean(delays))


def clock_train(rises, period, name):
    """Rising edges of the final periodic train: back from the last edge while the spacing is a period."""
    if rises.size < 2:
        raise ChainError(f"{name} rose {rises.size} times")
    spacing = np.diff(rises)
    regular = np.abs(spacing - period) < period / 4
    first = rises.size - 1
    while first > 0 and regular[first - 1]:
        first -= 1
    if first > 0 and spacing[first - 1] < 2 * period:
        raise ChainError(f"{name}: the start-up edges run into the strobe's own, so edges cannot be paired")
    return rises[first:]


def clock_delays(plot, supply, ui, name):
    """Delay from the merge inputs to ck (even, from in_c) and to ck_b (odd, from in_t), in seconds.

    in_t rises first and in_c half a period later, so the first edge of ck's final train is
    in_c's first, and the first ck_b edge after it is in_t's second. Start-up edges of the line
    must end more than two periods before that train begins.
    """
    time, level, period = plot["time"], supply / 2, 2 * ui
    rises = {node: measure.crossings(time, wave(plot, node, name), level, +1)
             for node in ("v(in_t)", "v(in_c)", "v(ck)", "v(ck_b)")}
    inputs_c = rises["v(in_c)"][rises["v(in_c)"] > DRIFT_QUIET_PS * 1e-12]
    even_edges = clock_train(rises["v(ck)"], period, f"{name} ck")
    if inputs_c.size == 0 or even_edges[0] <= inputs_c[0]:
        raise ChainError(f"{name}: ck's train starts before the strobe")
    even = paired_delays(inputs_c, even_edges, DRIFT_CLOCK_PERIODS, f"{name} ck")
    inputs_t = rises["v(in_t)"][rises["v(in_t)"] > inputs_c[0]]
    odd_edges = rises["v(ck_b)"][rises["v(ck_b)"] > even_edges[0]]
    odd = paired_delays(inputs_t, odd_edges, DRIFT_CLOCK_PERIODS, f"{name} ck_b")
    return even, odd


def rising_delays(time, source, target, source_level, target_level, start, name):
    """Mean delay from each rising crossing of SOURCE after START to the next rising crossing of TARGET."""
    inputs = measure.crossings(time, source, source_level, +1)
    outputs = measure.crossings(time, target, target_level, +1)
    inputs = inputs[inputs > start]
    delays = []
    for moment in inputs:
        later = outputs[outputs > moment]
        if later.size == 0:
            break
        delays.append(later[0] - moment)
    if len(delays) < DRIFT_MEASURED_PERIODS:
        raise ChainError(f"{name}: only {len(delays)} rising edges came through the front end")
    delays = np.array(delays)
    if np.any(delays > inputs[1] - inputs[0]):
        raise ChainError(f"{name}: a front-end edge came more than a period after its pad edge")
    if np.ptp(delays) > DRIFT_SETTLED_PS * 1e-12:
        raise ChainError(f"{name}: the front end's delay has not settled (spread {np.ptp(delays) * 1e12:.2f} ps)")
    return float(np.mean(delays))


def frontend_delays(plot, supply, vddq, start, ui, name):
    """Rising delays of the true and complement strobe front ends, rise and fall of the data front end, pad to output."""
    import frontend as frontend_bench
    time = plot["time"]
    settled = (start + DRIFT_SETTLE_PERIODS * 2 * ui * 1e12) * 1e-12
    strobe_t = rising_delays(time, wave(plot, "v(pad_t_drift)", name), wave(plot, "v(fe_t_drift)", name),
                             vddq / 2, supply / 2, settled, f"{name} strobe_t")
    strobe_c = rising_delays(time, wave(plot, "v(pad_c_drift)", name), wave(plot, "v(fe_c_drift)", name),
                             vddq / 2, supply / 2, settled, f"{name} strobe_c")
    pad_edges = measure.crossings(time, wave(plot, "v(pad)", name), vddq / 2)
    pad_edges = pad_edges[pad_edges > (start + DRIFT_DATA_FIRST_BIT * ui * 1e12) * 1e-12]
    # the pattern's first kept edge may fall; rise_fall_delays wants a rising one first
    pad_rising = measure.crossings(time, wave(plot, "v(pad)", name), vddq / 2, +1)
    pad_edges = pad_edges[pad_edges >= pad_rising[pad_rising >= pad_edges[0]][0]]
    try:
        rise, fall = frontend_bench.rise_fall_delays(time, wave(plot, "v(buf_out)", name), supply / 2, pad_edges)
    except measure.MeasureError as error:
        raise ChainError(f"{name} data front end: {error}") from None
    return {"strobe_t": strobe_t, "strobe_c": strobe_c, "rise": rise, "fall": fall}


def drift_moves(points):
    """Moves of each step against the reference, from the measured delays of every point.

    The even edge comes from the complement line's rising edge through in_c, and the odd edge
    from the true line's through in_t. The data eye starts at the later of the data front end's
    rise and fall delays and ends at the earlier, as in the link model's clock window.
    """
    reference = points["reference"]

    def eye(point):
        return max(point["rise"], point["fall"]), min(point["rise"], point["fall"])

    moves = {}
    for name, point in points.items():
        if name == "reference":
            continue
        start, stop = eye(point)
        moves[name] = drift.Moves(point["strobe_c"] - reference["strobe_c"] + point["even"] - reference["even"],
                                  point["strobe_t"] - reference["strobe_t"] + point["odd"] - reference["odd"],
                                  start - eye(reference)[0], stop - eye(reference)[1])
    return moves


def drift_figures(found, corner):
    """Drift decks at the trained codes, the steps the trained margins take, and the retrain interval."""
    import frontend as frontend_bench
    started = simulate.cpu_seconds()
    code, trim = found.codes["delay"], found.codes["dtrim"]
    offset = frontend_bench.shift_for(TRIP_SIGMAS * found.model.frontend.trip_sigma)
    points = {}
    for name, supply, temp in drift_points(corner):
        with simulate.step(f"drift: {name}, VDD {supply:.4f} V, {temp:g} C"):
            plot = run_drift(clock_deck(code, trim, supply, temp, corner.ui), f"drift_clock_{name}", temp)
            even, odd = clock_delays(plot, supply, corner.ui, f"drift_clock_{name}")
            deck, start = frontend_deck(offset, supply, temp, corner.vddq, corner.ui)
            plot = run_drift(deck, f"drift_frontend_{name}", temp)
            points[name] = {"even": even, "odd": odd,
                            **frontend_delays(plot, supply, corner.vddq, start, corner.ui, f"drift_frontend_{name}")}
            print(f"drift_{name}: " + ", ".join(f"{key} {value * 1e12:.3f} ps" for key, value in points[name].items()))

    moves = drift_moves(points)
    margins = found.result.margins
    steps = {"vdd_up_mv": drift.tolerated_step(margins, moves["vdd_up"], DRIFT_VDD_MV),
             "vdd_down_mv": drift.tolerated_step(margins, moves["vdd_down"], -DRIFT_VDD_MV),
             "temp_up_c": drift.tolerated_step(margins, moves["temp_up"], DRIFT_TEMP_C),
             "temp_down_c": drift.tolerated_step(margins, moves["temp_down"], -DRIFT_TEMP_C)}
    interval = drift.retrain_interval((steps["vdd_up_mv"], steps["vdd_down_mv"]), (steps["temp_up_c"], steps["temp_down_c"]))

    def slope(key, up, down, step):
        values = [np.mean([points[name][part] for part in key]) for name in (up, down)]
        return drift.sensitivity(*values, step) * 1e12

    def net(move):
        return max((getattr(move, sampler) - (move.start + move.stop) / 2 for sampler in strobe.SAMPLERS), key=abs)

    figures = {f"drift_{key}": value for key, value in steps.items()}
    figures["retrain_interval_s"] = interval
    figures["drift_path_ps"] = points["reference"]["even"] * 1e12
    for label, key in (("path", ("even", "odd")), ("strobe_frontend", ("strobe_t", "strobe_c")), ("frontend", ("rise", "fall"))):
        figures[f"drift_{label}_vdd_ps_per_mv"] = slope(key, "vdd_up", "vdd_down", DRIFT_VDD_MV)
        figures[f"drift_{label}_temp_ps_per_c"] = slope(key, "temp_up", "temp_down", DRIFT_TEMP_C)
    figures["drift_vdd_ps_per_mv"] = drift.sensitivity(net(moves["vdd_up"]), net(moves["vdd_down"]), DRIFT_VDD_MV) * 1e12
    figures["drift_temp_ps_per_c"] = drift.sensitivity(net(moves["temp_up"]), net(moves["temp_down"]), DRIFT_TEMP_C) * 1e12
    figures["drift_cpu_s"] = simulate.cpu_seconds() - started
    return figures


def chain(corner=None):
    corner = corner or simulate.corner()
    folder = simulate.run_folder()
    sources = {}
    started = simulate.cpu_seconds()

    with simulate.step("model chain: driver calibration"):
        pu_code, pd_code, zq, sources["calibration"] = calibrate(corner)
    with simulate.step("model chain: front end"):
        values, sources["frontend"] = frontend_parameters()
    trip = values["trip_v"]

    with simulate.step("model chain: edge responses"):
        victim, neighbours, delays = edge_responses(pu_code, pd_code, corner, trip)
    with simulate.step("model chain: strobe path"):
        path, sources["strobe"] = strobe_path(pu_code, pd_code, corner, values["trip_sigma_v"])
    with simulate.step("model chain: sampler window"):
        setup, hold = sampler_window(corner)
    blocks_cpu = simulate.cpu_seconds() - started

    frontend = link.FrontEnd(values["coupling_ratio"], values["holder_tau_s"], values["runs_low_v"],
                             values["runs_high_v"], trip, values["trip_sigma_v"], delays[0], delays[1])
    params = link.LinkParameters(corner.ui, victim, neighbours, frontend, setup, hold, path,
                                 codes={"pu_code": pu_code, "pd_code": pd_code}, sources=sources)

    # pattern-dependent baseline: what the holder model leaves of the measured PRBS7 middle
    with simulate.step("model chain: link model"):
        measured = (values["prbs_zero_mean_v"] + values["prbs_one_mean_v"]) / 2
        frontend.baseline = measured - link.pattern_middle(params, measure.prbs7(PRBS_BITS))
        link.save(params, folder / "link_parameters.json")
        result = link.evaluate(params)

    stamp = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    source = (f"generated by benches/linkmodel.py (signoff sim signoff/brolane.toml model --corner {corner.name}, "
              f"{stamp}) from block simulations of the same run "
              f"({'; '.join(f'{key}: {value}' for key, value in sources.items())})")
    record = link.corner_parameters(params, result, corner.name, source, zq)
    record_path = folder / "corner_parameters.json"
    record_path.write_text(json.dumps(record, indent=1))

    before = simulate.cpu_seconds()
    with simulate.step("model chain: training"):
        delay_code, dtrim = training(record_path, pu_code, pd_code, folder)
    training_cpu = simulate.cpu_seconds() - before
    sources["training"] = "tb/train.py train()"
    result = link.evaluate(params, (delay_code, dtrim))
    margins = result.margins

    figures = {
        "margin_ui": result.margin_ui,
        "margin_high_mv": result.margin_high * 1e3,
        "margin_low_mv": result.margin_low * 1e3,
        "q": result.q,
        "pu_code": pu_code,
        "pd_code": pd_code,
        "delay_code": delay_code,
        "dtrim": dtrim,
        "eye_width_ps": (result.eye.stop - result.eye.start) * 1e12,
        "eye_centre_ps": result.centre * 1e12,
        "even_left_ps": margins["even"][0] * 1e12,
        "even_right_ps": margins["even"][1] * 1e12,
        "odd_left_ps": margins["odd"][0] * 1e12,
        "odd_right_ps": margins["odd"][1] * 1e12,
        "pad_swing_mv": victim.swing * 1e3,
        "bufin_eye_ps": result.bufin_eye.width * 1e12,
        "level_low_mv": frontend.level_low * 1e3,
        "level_high_mv": frontend.level_high * 1e3,
        "baseline_mv": frontend.baseline * 1e3,
        "coupling_ratio": frontend.coupling,
        "holder_tau_ps": frontend.tau * 1e12,
        "trip_mv": trip * 1e3,
        "trip_3sigma_mv": 3 * frontend.trip_sigma * 1e3,
        "buffer_rise_ps": delays[0] * 1e12,
        "buffer_fall_ps": delays[1] * 1e12,
        "aperture_ps": (setup + hold) * 1e12,
        "sample_even_ps": path.sample["even"] * 1e12,
        "sample_odd_ps": path.sample["odd"] * 1e12,
        "delay_range_ps": path.delay[-1] * 1e12,
        "blocks_cpu_s": blocks_cpu,
        "training_cpu_s": training_cpu,
    }
    for name, value in sources.items():
        print(f"{name}: {value}")
    codes = {"pu": pu_code, "pd": pd_code, "delay": delay_code, "dtrim": dtrim}
    return Chain(codes, {"pu": pu_code, "pd": pd_code}, params, result, figures, record)


def model_body():
    return dict(chain().figures)


def drift_body():
    corner = simulate.corner()
    found = chain(corner)
    figures = dict(found.figures)
    with simulate.step("drift after training"):
        figures.update(drift_figures(found, corner))
    return figures


def main():
    # The drift decks cost about 290 CPU s a corner. In a bench of their own they run only where
    # their rows are, and not again in each chain of the model fault.
    name, body = ("drift", drift_body) if "--drift" in sys.argv[1:] else ("model", model_body)
    simulate.bench_main(name, body, errors=(RuntimeError, pulse.ModelError, measure.MeasureError, ImportError, OSError))


if __name__ == "__main__":
    main()
