"""Lane bench: 127 bits of PRBS7 on transistors, run with the codes the model chain chose.

The model chain (chain() in benches/linkmodel.py) calibrates the driver, takes the pulses at the
codes it found, builds the model and trains on it; the lane then runs on the trained codes and is
compared with the model. For design work the chain can be skipped with fixed codes, given as
--codes PU,PD,DELAY,DTRIM or in BROLANE_LANE_CODES; the model rows then have no value.
"""

import argparse
import dataclasses
import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import measure  # noqa: E402
import simulate  # noqa: E402
import waves  # noqa: E402
from trip import TripError, trip_point  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

CHECKED_BITS = 127
CLOCK_START_PS = 250      # 50 ps after the supplies have ramped
IDLE_WORDS = 4
STROBE_LEAD_WORDS = 5     # the receiver's preamble of 20 strobe periods before the data starts
DATA_WORDS = 16
TRAIL_WORDS = 1
TAIL_WORDS = 2.0          # run on until the last compared bit has reached the logic's flop
NEIGHBOUR_SKIP = 40       # start of the first neighbour's PRBS7, against the victim's

# TX port timing, in UI of the line rate: ck2g_in rises 2.64 UI after ck4g_in0, words change
# 0.64 UI after ck2g_in, and d0 of a word opens its window at the third ck4g_in0 edge after that
CK2G_OFFSET_UI = 2.64
WORD_LAUNCH_UI = 0.64
TX_LATENCY_UI = 12.0 - CK2G_OFFSET_UI
MUX_DELAY_UI = 0.56       # ck4g_in0 to the serial output, so the neighbours' edges line up

# RX word read by the logic's flop on rx_clk
RX_CLOCK = "ph1"
RX_SETUP_PS = 10.0
RX_HOLD_PS = 5.0
RX_BITS = [f"{half}{index}" for half in ("qe", "qo") for index in range(4)]

SOURCE_OHM = 100
CODE_OHM = 1000
RAMP_PS = 200
EDGE_PS = 15
WIRE_LOAD = "{0.15f*wire_scale*cap_scale}"
# Reset is held until the serializers have flushed their power-up state and the pads have
# settled low. A pad that falls after the release drives BUF_IN far below VDDQ, and at ss the
# front end then stays low for the whole run. The timeline in the lane bench document gives
# what the pads and BUF_IN need at ss when the serializers power up high.
RESET_RELEASE_UI = 12     # after the clocks start
QUIET_UI = 32             # lines low after reset before the strobe starts

DELAY_CODES = 80
DTRIM_BITS = 6
DRIVER_BITS = 6

# Transmitters: data, and the two halves of the complementary strobe
TX_LANES = {"txd": "txd", "txt": "txs", "txc": "txs"}
DOMAINS = ("txd", "txs", "rxd", "rxs", "nb")

# A run that lacks one of these figures has failed
FIGURES = ("errors", "bits_checked", "late_samples", "aggressor_edges", "buf_in_high_margin_mv",
           "buf_in_low_margin_mv", "eye_width_ui", "rx_pad_spread_pp_ps", "rx_pad_rise_minus_fall_ps",
           "even_early_ps", "even_late_ps", "odd_early_ps", "odd_late_ps", "energy_pj_per_bit")
MODEL_FIGURES = ("model_height_error_pct", "model_width_error_pct")


class LaneError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Codes:
    pu: int
    pd: int
    delay: int
    dtrim: int

    def check(self):
        for name, value, top in (("pu", self.pu, 2 ** DRIVER_BITS), ("pd", self.pd, 2 ** DRIVER_BITS),
                                 ("delay", self.delay, DELAY_CODES), ("dtrim", self.dtrim, 2 ** DTRIM_BITS)):
            if not (isinstance(value, (int, np.integer)) and 0 <= value < top):
                raise LaneError(f"{name} code {value!r} lies outside 0 to {top - 1}")
        return self


def thermometer(code, width=DELAY_CODES - 1):
    return [1 if index < code else 0 for index in range(width)]


def binary(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


# Bench sources are B sources of time. ngspice sets a breakpoint at every corner of a V source's
# PWL or PULSE and restarts after each at a tenth of the step and first order, which cost the
# deck thousands of time points. A B source sets none.
def steps(name, node, times, levels, edge):
    """B source NAME on NODE that holds each level from its time until the next, with linear edges."""
    points = [(0.0, levels[0])]
    for moment, before, after in zip(times[1:], levels[:-1], levels[1:]):
        if after != before:
            points += [(moment * 1e12, before), ((moment + edge) * 1e12, after)]
    return waves.ramps(name, node, points)


def pulse_train(delay, period, high, edge, stop):
    """Times and levels of a clock that rises at DELAY and every PERIOD after it, high for HIGH."""
    times, levels = [0.0], [0]
    start = delay
    while start < stop:
        times += [start, start + edge + high]
        levels += [1, 0]
        start += period
    return times, levels


class Lane:
    def __init__(self, rate_gbps):
        self.ui = 1e-9 / rate_gbps
        self.word = 8 * self.ui
        self.quarter = 4 * self.ui
        self.words = IDLE_WORDS + STROBE_LEAD_WORDS + DATA_WORDS + TRAIL_WORDS
        self.start = CLOCK_START_PS * 1e-12
        self.release = self.start + RESET_RELEASE_UI * self.ui
        self.stop = self.start + (self.words + TAIL_WORDS) * self.word

        idle = (IDLE_WORDS + STROBE_LEAD_WORDS) * 8
        self.prbs = measure.prbs7((DATA_WORDS + TRAIL_WORDS) * 8)
        self.data = [[0] * 8] * (IDLE_WORDS + STROBE_LEAD_WORDS) + [list(self.prbs[8 * w:8 * w + 8]) for w in range(DATA_WORDS + TRAIL_WORDS)]
        running = self.words - IDLE_WORDS
        self.strobe = {"txt": [[0] * 8] * IDLE_WORDS + [[1, 0] * 4] * running,
                       "txc": [[0] * 8] * IDLE_WORDS + [[0, 1] * 4] * running}

        serial_start = self.ck2g_edge(0) + TX_LATENCY_UI * self.ui
        count = self.words * 8
        self.neighbour_times = serial_start + (np.arange(count) + MUX_DELAY_UI) * self.ui
        first = np.concatenate([np.zeros(idle, int), measure.prbs7(count - idle + NEIGHBOUR_SKIP)[NEIGHBOUR_SKIP:]])
        second = np.concatenate([np.zeros(idle, int), measure.prbs7_mirror(count - idle)])
        self.neighbours = [first, second]
        self.first_data = idle

        quiet = self.strobe_start() - self.release
        if round(quiet / self.ui, 6) < QUIET_UI:
            raise LaneError(f"the strobe starts {quiet / self.ui:.1f} UI after reset, not {QUIET_UI}")

    @property
    def simulated_ui(self):
        return self.stop / self.ui

    def ck2g_edge(self, index):
        return self.start + index * self.word + CK2G_OFFSET_UI * self.ui

    def launch(self, index):
        return self.ck2g_edge(index) + WORD_LAUNCH_UI * self.ui

    def strobe_start(self):
        """Nominal start of the strobe on the serial output."""
        return self.ck2g_edge(IDLE_WORDS) + TX_LATENCY_UI * self.ui

    def data_start(self):
        """Nominal start of the first PRBS bit on the serial output."""
        return self.ck2g_edge(IDLE_WORDS + STROBE_LEAD_WORDS) + TX_LATENCY_UI * self.ui

    def clocks(self):
        lines = []
        sources = [("ck2g", "ck2g_src", self.ck2g_edge(0), self.word)]
        sources += [(f"ck4g{phase}", f"ck4g_src{phase}", self.start + phase * self.ui, self.quarter) for phase in range(4)]
        for name, node, delay, period in sources:
            times, levels = pulse_train(delay, period, period / 2 - EDGE_PS * 1e-12, EDGE_PS * 1e-12, self.stop)
            lines.append(steps(name, node, times, [f"{{vdd*{level}}}" for level in levels], EDGE_PS * 1e-12))
        return lines

    def words_source(self, prefix, words):
        lines = []
        times = [0.0] + [self.launch(index) for index in range(len(words))]
        for bit in range(8):
            levels = [0] + [word[bit] for word in words]
            lines.append(steps(f"{prefix}d{bit}", f"{prefix}d{bit}_src", times, [f"{{vdd*{level}}}" for level in levels], EDGE_PS * 1e-12))
            lines.append(f"r{prefix}d{bit} {prefix}d{bit}_src {prefix}d{bit} {SOURCE_OHM}")
        return lines

    def deck(self, codes):
        codes.check()
        pins = " ".join(f"pu{bit}" for bit in range(DRIVER_BITS)) + " " + " ".join(f"pd{bit}" for bit in range(DRIVER_BITS))
        enables = " ".join(f"en{index}" for index in range(DELAY_CODES - 1))
        trims = " ".join(f"dtrim{bit}" for bit in range(DTRIM_BITS))
        lines = [
            f"* brolane lane, {CHECKED_BITS} bits of PRBS7, both neighbours switching, complementary strobe",
            simulate.header_and_netlist(),
            f'.include "{ROOT}/circuits/top/tx_lane.sp"',
            f'.include "{ROOT}/circuits/top/rx_lane.sp"',
            f'.include "{ROOT}/channel/channel.sp"',
            "",
            "* supplies, one pair a domain so energy can be split. They ramp up from zero, since the",
            "* operating point of the whole lane does not converge; reset holds the receivers meanwhile.",
        ]
        for domain in DOMAINS:
            lines.append(f"v{domain}_vdd {domain}_vdd 0 pwl(0 0 {RAMP_PS}p {{vdd}})")
            lines.append(f"v{domain}_vddq {domain}_vddq 0 pwl(0 0 {RAMP_PS}p {{vddq}})")

        lines += ["", "* static codes"]
        for name, code in (("pu", codes.pu), ("pd", codes.pd)):
            for bit, level in enumerate(binary(code, DRIVER_BITS)):
                lines.append(f"r{name}{bit} {name}{bit} {'txd_vdd' if level else '0'} {CODE_OHM}")
        # rx_delay's enables follow the supply as a logic output would, and the block's own
        # drivers hold its switch gates
        for index, level in enumerate(thermometer(codes.delay)):
            lines.append(f"een{index} en{index} 0 rxs_vdd 0 1" if level else f"ven{index} en{index} 0 0")
        for bit, level in enumerate(binary(codes.dtrim, DTRIM_BITS)):
            lines.append(f"rdtrim{bit} dtrim{bit} {'rxs_vdd' if level else '0'} {CODE_OHM}")

        lines += ["", "* bench clocks"] + self.clocks()
        for lane in TX_LANES:
            lines.append(f"r{lane}_ck2g ck2g_src {lane}_ck2g {SOURCE_OHM}")
            for phase in range(4):
                lines.append(f"r{lane}_ck4g{phase} ck4g_src{phase} {lane}_ck4g{phase} {SOURCE_OHM}")

        lines += ["", "* words from the 16:8 stage"] + self.words_source("txd", self.data)
        for lane, words in self.strobe.items():
            lines += self.words_source(lane, words)

        lines += ["", "* reset, released at least 32 UI before the strobe starts"]
        lines.append(steps("rst", "rst_src", [0.0, self.release], ["{vdd}", 0], EDGE_PS * 1e-12))
        lines.append(f"rrst rst_src rst {SOURCE_OHM}")

        lines += ["", "* transmitters"]
        for lane, domain in TX_LANES.items():
            dwords = " ".join(f"{lane}d{bit}" for bit in range(8))
            clocks = f"{lane}_ck2g " + " ".join(f"{lane}_ck4g{phase}" for phase in range(4))
            lines.append(f"x{lane} {dwords} {clocks} {pins} {lane}_pad {domain}_vdd {domain}_vddq 0 tx_lane")
        for index, pattern in enumerate(self.neighbours):
            levels = [f"{{vdd*{level}}}" for level in pattern]
            lines.append(steps(f"nb{index}", f"nb{index}_src", list(self.neighbour_times), levels, EDGE_PS * 1e-12))
            lines.append(f"rnb{index} nb{index}_src nb{index}_ser {SOURCE_OHM}")
            lines.append(f"xnb{index} nb{index}_ser {pins} nb{index}_pad nb_vdd nb_vddq 0 tx_neighbour")

        lines += ["", "* interposer lines"]
        lines.append("xline nb0_pad txd_pad nb1_pad nb0_far rxd_pad nb1_far channel_coupled")
        lines.append("xline_t txt_pad rxt_pad channel_single")
        lines.append("xline_c txc_pad rxc_pad channel_single")

        lines += ["", "* receivers"]
        for index in range(2):
            lines.append(f"xnb{index}_pad nb{index}_far nb_vddq 0 pad_esd")
            lines.append(f"xnb{index}_fe nb{index}_far rst nb{index}_out nb_vdd nb_vddq 0 rx_frontend")
        lines.append(f"xrxs rxt_pad rxc_pad rst rxs_vdd rxs_vddq 0 {trims} {enables} "
                     "ck ck_b ph0 ph1 ph2 ph3 phl0 phl1 phl2 phl3 rx_strobe")
        lines.append("xrxd rxd_pad rst ck ck_b ph0 ph1 ph2 ph3 phl0 phl1 phl2 phl3 qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3 "
                     "rxd_vdd rxd_vddq 0 rx_lane")

        lines += ["", "* the logic's input flops and its clock tree, as gate loads"]
        for node in RX_BITS + [RX_CLOCK]:
            fins = 4 if node == RX_CLOCK else 2
            lines.append(f"nload_{node}_p load_{node} {node} rxd_vdd rxd_vdd pmos_rvt l=20n nfin={fins}")
            lines.append(f"nload_{node}_n load_{node} {node} 0 0 nmos_rvt l=20n nfin={fins}")
            lines.append(f"cload_{node} load_{node} 0 {WIRE_LOAD}")

        lines += ["", "* wire loads on the static nets from the logic"]
        static = [f"{name}{bit}" for name in ("pu", "pd") for bit in range(DRIVER_BITS)]
        static += [f"en{index}" for index in range(DELAY_CODES - 1)] + [f"dtrim{bit}" for bit in range(DTRIM_BITS)] + ["rst"]
        lines += [f"cwire_{node} {node} 0 {WIRE_LOAD}" for node in static]

        saved = ["txd_pad", "rxd_pad", "rxt_pad", "rxc_pad", "nb0_far", "nb1_far", "xrxd.xfe.buf_in", "xrxd.buf_out",
                 "ck", "ck_b", RX_CLOCK] + RX_BITS
        currents = [f"i(v{domain}_{rail})" for domain in DOMAINS[:4] for rail in ("vdd", "vddq")]
        lines += [
            "",
            # KLU gives the same waveforms as the default solver for about 13 % less CPU, and the
            # looser vntol and abstol save about 8 % of the Newton iterations. The step stays
            # capped at 1 ps, since at 2 to 4 ps the time step collapsed once the strobe ran.
            ".options method=gear maxord=2 reltol=1e-3 vntol=1e-5 abstol=1e-10 rshunt=1e10 klu",
            f".tran 1p {self.stop * 1e12:.1f}p 0 1p uic",
            ".save " + " ".join(f"v({node})" for node in saved) + " " + " ".join(currents),
            ".control",
            "set num_threads=1",
            ".endc",
            ".end",
        ]
        return "\n".join(lines) + "\n"


# Measurements on the lane's waveforms

def wrap(value, period):
    """VALUE folded into [-PERIOD/2, PERIOD/2)."""
    return np.mod(np.asarray(value, dtype=float) + period / 2, period) - period / 2


def crossing_spread(rises, falls, ui):
    """Peak-to-peak spread of crossing phases modulo UI, and the mean rise minus the mean fall.

    The phases are taken against their circular mean, so the answer does not depend on where
    the bit boundaries lie.
    """
    rises, falls = np.asarray(rises, dtype=float), np.asarray(falls, dtype=float)
    if rises.size == 0 or falls.size == 0:
        raise measure.MeasureError("the crossing spread needs rising and falling crossings")
    every = np.concatenate([rises, falls])
    centre = np.angle(np.mean(np.exp(2j * np.pi * every / ui))) / (2 * np.pi) * ui
    rise_phase, fall_phase = wrap(rises - centre, ui), wrap(falls - centre, ui)
    both = np.concatenate([rise_phase, fall_phase])
    return float(both.max() - both.min()), float(rise_phase.mean() - fall_phase.mean())


def eye_edges(edges, ui):
    """Early and late edges of the widest gap between crossing phases, as (early, late) with late > early."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise measure.MeasureError("the eye edges need at least two crossings")
    phase = np.sort(np.mod(edges, ui))
    ends = np.concatenate([phase, [phase[0] + ui]])
    widest = int(np.argmax(np.diff(ends)))
    return float(ends[widest]), float(ends[widest + 1])


def edge_distances(samples, early, late, ui):
    """Smallest distance of the sampling instants from the early and from the late eye edge.

    A sample outside the eye gives a negative distance on the side it crossed.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.size == 0:
        raise measure.MeasureError("no sampling instant to place in the eye")
    centre, half = (early + late) / 2, (late - early) / 2
    offset = wrap(samples - centre, ui)
    return float(np.min(half + offset)), float(np.min(half - offset))


def eye_height(time, value, bits, first, ui, phases=64):
    """Largest opening (lowest one less highest zero) over PHASES phases of the UI, as the model reads its eye.

    The first bit only sets the starting level and is not judged.
    """
    bits = np.asarray(bits, dtype=int)
    judged = np.arange(1, bits.size)
    if not (np.any(bits[judged] == 1) and np.any(bits[judged] == 0)):
        raise measure.MeasureError("the eye height needs both ones and zeros")
    best = None
    for phase in (np.arange(phases) + 0.5) / phases * ui:
        levels = measure.sample(time, value, first + judged * ui + phase)
        height = levels[bits[judged] == 1].min() - levels[bits[judged] == 0].max()
        best = height if best is None else max(best, height)
    return float(best)


def bufin_eye(lane, time, buf_in, bits, trip):
    """BUF_IN margins of BITS at the best placement of the first bit within 16 UI of its launch."""
    best = None
    for slot in range(16):
        first = lane.data_start() + slot * lane.ui
        if first + (len(bits) + 1) * lane.ui > time[-1]:
            break
        high, low, phase = measure.vertical_margins(time, buf_in, bits, first, lane.ui, trip)
        if best is None or min(high, low) > min(best[0], best[1]):
            best = (high, low, phase, first)
    if best is None:
        raise measure.MeasureError("the compared bits do not fit inside the run")
    return best


def received_errors(time, wave, vdd, sent):
    """(errors, late samples, bits checked) of the compared bits, as the logic's flop on rx_clk reads the words.

    With too few rx_clk edges no word arrives, and every compared bit counts as an error.
    """
    edges = measure.crossings(time, wave(RX_CLOCK), vdd / 2, +1)
    edges = edges[edges < time[-1] - RX_HOLD_PS * 1e-12]
    if edges.size * 8 < CHECKED_BITS + 16:
        print(f"lane: rx_clk rose {edges.size} times, too few to carry the compared bits, so none of them arrived")
        return CHECKED_BITS, 0, 0
    halves = {}
    for half in ("qe", "qo"):
        bits, late = [], []
        for index in range(4):
            value, violation = measure.stable_samples(time, wave(f"{half}{index}"), vdd / 2, edges,
                                                      RX_SETUP_PS * 1e-12, RX_HOLD_PS * 1e-12)
            bits.append(value)
            late.append(violation)
        halves[half] = (np.array(bits).T.reshape(-1), np.array(late).T.reshape(-1))
    errors, _, _, late_count, _ = measure.align_halves(halves, sent, CHECKED_BITS)
    return errors + late_count, late_count, CHECKED_BITS


def analyse(lane, plot, trip, vdd, vddq):
    time = plot["time"]

    def wave(node):
        key = f"v({node})"
        if key not in plot:
            raise measure.MeasureError(f"the run saved no {key}")
        return plot[key]

    compared = lane.prbs[:CHECKED_BITS]
    high, low, phase, first = bufin_eye(lane, time, wave("xrxd.xfe.buf_in"), compared, trip)
    window = (first, first + CHECKED_BITS * lane.ui)

    def inside(edges, after=0.0):
        return edges[(edges > window[0]) & (edges < window[1] + after)]

    # A node that never crosses its level in the window has a closed eye. The figures that need
    # an open eye are then left out, so their rows fail as missing rather than the bench stopping.
    out_edges = inside(measure.crossings(time, wave("xrxd.buf_out"), vdd / 2), 2 * lane.ui)
    width = measure.eye_width(out_edges, lane.ui) if out_edges.size >= 2 else 0.0
    in_edges = inside(measure.crossings(time, wave("xrxd.xfe.buf_in"), trip), 2 * lane.ui)
    in_width = measure.eye_width(in_edges, lane.ui) if in_edges.size >= 2 else 0.0

    # The RX pad leads BUF_IN by less than a UI, so one UI either side holds the compared bits
    pad = wave("rxd_pad")
    pad_window = (window[0] - lane.ui, window[1] + lane.ui)
    pad_rises = measure.crossings(time, pad, vddq / 2, +1)
    pad_falls = measure.crossings(time, pad, vddq / 2, -1)
    spread, rise_minus_fall = crossing_spread(pad_rises[(pad_rises > pad_window[0]) & (pad_rises < pad_window[1])],
                                              pad_falls[(pad_falls > pad_window[0]) & (pad_falls < pad_window[1])], lane.ui)

    figures = {}
    errors, late_count, checked = received_errors(time, wave, vdd, lane.prbs)

    # Strobe edges at the samplers against the BUF_OUT eye, positive when late
    strobes = {side: inside(measure.crossings(time, wave(node), vdd / 2, +1)) for side, node in (("even", "ck"), ("odd", "ck_b"))}
    if out_edges.size < 2 or any(edges.size == 0 for edges in strobes.values()):
        print(f"lane: BUF_OUT crossed VDD/2 {out_edges.size} times and ck, ck_b rose "
              f"{strobes['even'].size} and {strobes['odd'].size} times in the compared bits, "
              "so the sampling edges cannot be placed in the eye")
    else:
        early, late = eye_edges(out_edges, lane.ui)
        for side, edges in strobes.items():
            figures[f"{side}_early_ps"], figures[f"{side}_late_ps"] = (1e12 * value for value in edge_distances(edges, early, late, lane.ui))
        offsets = np.concatenate([wrap(edges - (early + late) / 2, lane.ui) for edges in strobes.values()])
        figures["sample_offset_ps"] = float(np.mean(offsets)) * 1e12

    neighbour_edges = sum(measure.count_edges(time, wave(f"nb{index}_far"), vddq / 2, *window) for index in range(2))

    energy = {}
    for domain in DOMAINS[:4]:
        energy[domain] = 0.0
        for rail, volts in (("vdd", vdd), ("vddq", vddq)):
            key = f"i(v{domain}_{rail})"
            if key not in plot:
                raise measure.MeasureError(f"the run saved no {key}")
            energy[domain] += measure.energy(time, plot[key], volts, *window)
    strobe_share = (energy["txs"] + energy["rxs"]) / 9
    per_bit = (energy["txd"] + energy["rxd"] + strobe_share) / CHECKED_BITS

    figures.update({
        "errors": errors,
        "bits_checked": checked,
        "late_samples": late_count,
        "aggressor_edges": neighbour_edges,
        "buf_in_high_margin_mv": high * 1e3,
        "buf_in_low_margin_mv": low * 1e3,
        "buf_in_height_mv": eye_height(time, wave("xrxd.xfe.buf_in"), compared, first, lane.ui) * 1e3,
        "buf_in_width_ui": in_width / lane.ui,
        "trip_mv": trip * 1e3,
        "eye_width_ui": width / lane.ui,
        "rx_pad_spread_pp_ps": spread * 1e12,
        "rx_pad_rise_minus_fall_ps": rise_minus_fall * 1e12,
        "energy_pj_per_bit": per_bit * 1e12,
        "energy_tx_fj_per_bit": energy["txd"] / CHECKED_BITS * 1e15,
        "energy_rx_fj_per_bit": energy["rxd"] / CHECKED_BITS * 1e15,
        "energy_strobe_fj_per_bit": strobe_share / CHECKED_BITS * 1e15,
    })
    extra = {"window": window, "bit_start": first, "bits": compared.tolist(), "phase": phase}
    return figures, extra


def percent_error(model, lane):
    if not lane > 0:
        raise LaneError(f"the transistor eye is closed ({lane:.4g}), so the model has nothing to match")
    return 100.0 * abs(model - lane) / lane


# The model chain: calibration, pulses at the codes found, model, training

@dataclasses.dataclass
class Chain:
    codes: Codes
    pulse_codes: tuple
    figures: dict
    delay_ps: list            # strobe delay by code, from the model's own table
    eye: object               # eye(bits, neighbours) -> (height in V, width in s) at BUF_IN


def run_chain(corner):
    import linkmodel

    found = linkmodel.chain(corner)
    codes = Codes(*(int(found.codes[name]) for name in ("pu", "pd", "delay", "dtrim")))
    pulses = (int(found.pulse_codes["pu"]), int(found.pulse_codes["pd"]))
    return Chain(codes.check(), pulses, dict(found.figures), list(found.record["timing"]["delay_ps"]),
                 lambda bits, neighbours: linkmodel.pattern_eye(found.model, bits, neighbours))


def local_step(delay_ps, code):
    """Mean delay step in ps around CODE of a delay table."""
    delay_ps = np.asarray(delay_ps, dtype=float)
    if delay_ps.size != DELAY_CODES or not np.all(np.isfinite(delay_ps)):
        raise LaneError(f"the model's delay table holds {delay_ps.size} values, not {DELAY_CODES} finite ones")
    low, high = max(code - 2, 0), min(code + 2, DELAY_CODES - 1)
    step = (delay_ps[high] - delay_ps[low]) / (high - low)
    if not step > 0:
        raise LaneError(f"the model's delay table does not rise around code {code}")
    return float(step)


def parse_codes(text):
    try:
        pu, pd, delay, dtrim = (int(word) for word in text.split(","))
    except ValueError:
        raise LaneError(f"--codes takes PU,PD,DELAY,DTRIM as four integers, not {text!r}") from None
    return Codes(pu, pd, delay, dtrim).check()


def deck_cpu(cpu_s, simulated_ui, bits):
    """CPU seconds of the lane deck, a simulated UI and a compared bit."""
    if not (np.isfinite(cpu_s) and cpu_s > 0):
        raise LaneError(f"the lane deck's CPU time reads {cpu_s!r} s, so its cost is unknown")
    if not (simulated_ui > 0 and bits > 0):
        raise LaneError(f"the lane deck ran {simulated_ui!r} UI and compared {bits!r} bits")
    return {"lane_cpu_s": float(cpu_s), "cpu_s_per_ui": float(cpu_s / simulated_ui), "cpu_s_per_bit": float(cpu_s / bits)}


def children_cpu():
    used = os.times()
    return used.children_user + used.children_system


def lane_body(fixed_codes=None):
    corner = simulate.corner()
    folder = simulate.run_folder()
    lane = Lane(corner.rate_gbps)
    figures = {}

    chain = None
    if fixed_codes:
        codes = parse_codes(fixed_codes)
        print("lane: codes given on the command line, so the model chain and its comparison are not run")
    else:
        start = simulate.cpu_seconds()
        chain = run_chain(corner)
        codes = chain.codes
        figures["model_cpu_s"] = simulate.cpu_seconds() - start
        figures.update({f"model_{name}": value for name, value in chain.figures.items()})
        pulse_pu, pulse_pd = chain.pulse_codes
        print(f"driver codes: pulses taken at pu {pulse_pu} pd {pulse_pd}, lane runs at pu {codes.pu} pd {codes.pd}")
        figures["pulse_pu_code"], figures["pulse_pd_code"] = pulse_pu, pulse_pd
        if (pulse_pu, pulse_pd) != (codes.pu, codes.pd):
            raise LaneError(f"the model's pulses were taken at pu {pulse_pu} pd {pulse_pd}, "
                            f"but the lane would run at pu {codes.pu} pd {codes.pd}")
    figures.update({"pu_code": codes.pu, "pd_code": codes.pd, "delay_code": codes.delay, "dtrim_code": codes.dtrim})

    trip = trip_point()
    before = children_cpu()
    with simulate.step("lane deck"):
        _, raw = simulate.run(lane.deck(codes), "lane", timeout_s=3 * 3600, progress=("lane deck", lane.stop))
    lane_cpu = children_cpu() - before
    plot = simulate.read_raw(raw)[-1]
    measured, extra = analyse(lane, plot, trip, corner.vdd, corner.vddq)
    figures.update(measured)

    if chain:
        bits = np.array(extra["bits"])
        neighbours = [pattern[lane.first_data:lane.first_data + CHECKED_BITS] for pattern in lane.neighbours]
        height, width = chain.eye(bits, neighbours)
        figures["model_height_mv"] = height * 1e3
        figures["model_width_ui"] = width / lane.ui
        for name, model, transistors in (("height", height * 1e3, figures["buf_in_height_mv"]),
                                          ("width", width / lane.ui, figures["buf_in_width_ui"])):
            if transistors > 0:
                figures[f"model_{name}_error_pct"] = percent_error(model, transistors)
            else:
                print(f"lane: the transistor BUF_IN eye has no {name}, so the model's {name} cannot be compared")

        step = local_step(chain.delay_ps, codes.delay)
        for side in ("even", "odd"):
            for edge in ("early", "late"):
                if f"{side}_{edge}_ps" in figures:
                    figures[f"{side}_{edge}_codes"] = figures[f"{side}_{edge}_ps"] / step

    figures["simulated_ui"] = lane.simulated_ui
    figures.update(deck_cpu(lane_cpu, lane.simulated_ui, CHECKED_BITS))
    (folder / "lane.json").write_text(json.dumps({"figures": figures, **extra, "ui": lane.ui, "trip": trip,
                                                  "corner": corner.name, "fixed_codes": chain is None}, indent=1))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="brolane lane bench")
    parser.add_argument("--codes", default=os.environ.get("BROLANE_LANE_CODES"),
                        help="PU,PD,DELAY,DTRIM: run the lane on these codes without the model chain")
    args = parser.parse_args(argv)
    simulate.bench_main("lane", lambda: lane_body(args.codes), errors=(RuntimeError, TripError, measure.MeasureError, ImportError, OSError))


if __name__ == "__main__":
    main()
