"""Lane bench: 127 bits of PRBS7 from the 8:4 stage through pads and channel to the 1:4 demux."""

import json
import os
import sys
import time as clock
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import measure  # noqa: E402
import simulate  # noqa: E402
from trip import trip_point  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]

CHECKED_BITS = 127
START_WORDS = 1           # supplies ramp and settle before the clocks start
IDLE_WORDS = 4            # line low after reset, at least 32 UI
STROBE_LEAD_WORDS = 2     # strobe toggles before the data starts
DATA_WORDS = 17
TRAIL_WORDS = 4
NEIGHBOUR_SKIP = 40       # start of the first neighbour's PRBS7, against the victim's

# Trim codes held fixed until calibration runs on the logic
PU_CODE = int(os.environ.get("BROLANE_PU_CODE", 32))
PD_CODE = int(os.environ.get("BROLANE_PD_CODE", 32))

# Strobe delay code held fixed until training runs on the model
DELAY_CODE = int(os.environ.get("BROLANE_DELAY_CODE", 34))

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
RAMP_PS = 200
EDGE_PS = 15


def thermometer(code, width=79):
    return [1 if index < code else 0 for index in range(width)]


def pwl(times, levels, edge):
    """A PWL source text that holds each level from its time until the next, with linear edges."""
    points = [(0.0, levels[0])]
    for moment, before, after in zip(times[1:], levels[:-1], levels[1:]):
        if after != before:
            points += [(moment, before), (moment + edge, after)]
    text = " ".join(f"{t * 1e12:.3f}p {v}" for t, v in points)
    return f"pwl({text})"


class Lane:
    def __init__(self, rate_gbps):
        self.ui = 1e-9 / rate_gbps
        self.word = 8 * self.ui
        self.quarter = 4 * self.ui
        self.words = IDLE_WORDS + STROBE_LEAD_WORDS + DATA_WORDS + TRAIL_WORDS
        self.stop = (START_WORDS + self.words + 1.5) * self.word

        data_bits = DATA_WORDS * 8 + TRAIL_WORDS * 8
        self.prbs = measure.prbs7(data_bits)
        self.data = [[0] * 8] * (IDLE_WORDS + STROBE_LEAD_WORDS) + [list(self.prbs[8 * w:8 * w + 8]) for w in range(DATA_WORDS + TRAIL_WORDS)]
        self.strobe = [[0] * 8] * IDLE_WORDS + [[1, 0] * 4] * (self.words - IDLE_WORDS)

        serial_start = self.ck2g_edge(0) + TX_LATENCY_UI * self.ui
        count = self.words * 8
        self.neighbour_times = serial_start + (np.arange(count) + MUX_DELAY_UI) * self.ui
        idle = (IDLE_WORDS + STROBE_LEAD_WORDS) * 8
        first = np.concatenate([np.zeros(idle, int), measure.prbs7(count - idle + NEIGHBOUR_SKIP)[NEIGHBOUR_SKIP:]])
        second = np.concatenate([np.zeros(idle, int), measure.prbs7_mirror(count - idle)])
        self.neighbours = [first, second]

    def ck2g_edge(self, index):
        return (START_WORDS + index) * self.word + CK2G_OFFSET_UI * self.ui

    def launch(self, index):
        return self.ck2g_edge(index) + WORD_LAUNCH_UI * self.ui

    def clocks(self):
        lines = []
        ck2g_delay = self.ck2g_edge(0)
        lines.append(f"vck2g ck2g_src 0 pulse(0 {{vdd}} {ck2g_delay * 1e12:.3f}p {EDGE_PS}p {EDGE_PS}p "
                     f"{self.word / 2 * 1e12 - EDGE_PS:.3f}p {self.word * 1e12:.3f}p)")
        for phase in range(4):
            delay = START_WORDS * self.word + phase * self.ui
            lines.append(f"vck4g{phase} ck4g_src{phase} 0 pulse(0 {{vdd}} {delay * 1e12:.3f}p {EDGE_PS}p {EDGE_PS}p "
                         f"{self.quarter / 2 * 1e12 - EDGE_PS:.3f}p {self.quarter * 1e12:.3f}p)")
        return lines

    def words_source(self, prefix, words):
        lines = []
        times = [0.0] + [self.launch(index) for index in range(len(words))]
        for bit in range(8):
            levels = [0] + [word[bit] for word in words]
            text = pwl(times, [f"{{vdd*{level}}}" for level in levels], EDGE_PS * 1e-12)
            lines.append(f"v{prefix}d{bit} {prefix}d{bit}_src 0 {text}")
            lines.append(f"r{prefix}d{bit} {prefix}d{bit}_src {prefix}d{bit} {SOURCE_OHM}")
        return lines

    def deck(self):
        pu = [(PU_CODE >> bit) & 1 for bit in range(6)]
        pd = [(PD_CODE >> bit) & 1 for bit in range(6)]
        codes = " ".join(f"pu{bit}" for bit in range(6)) + " " + " ".join(f"pd{bit}" for bit in range(6))
        enables = " ".join(f"en{index}" for index in range(79))
        lines = [
            f"* brolane lane, {CHECKED_BITS} bits of PRBS7, both neighbours switching",
            simulate.header_and_netlist(),
            f'.include "{ROOT}/circuits/top/tx_lane.sp"',
            f'.include "{ROOT}/circuits/top/rx_lane.sp"',
            f'.include "{ROOT}/channel/channel.sp"',
            "",
            "* supplies, one pair a domain so energy can be split. They ramp up from zero, since the",
            "* operating point of the whole lane does not converge; reset holds the receivers meanwhile.",
        ]
        for domain in ("txd", "txs", "rxd", "rxs", "nb"):
            lines.append(f"v{domain}_vdd {domain}_vdd 0 pwl(0 0 {RAMP_PS}p {{vdd}})")
            lines.append(f"v{domain}_vddq {domain}_vddq 0 pwl(0 0 {RAMP_PS}p {{vddq}})")
        lines += ["", "* static codes through resistors"]
        for bit in range(6):
            lines.append(f"rpu{bit} pu{bit} {'txd_vdd' if pu[bit] else '0'} 1k")
            lines.append(f"rpd{bit} pd{bit} {'txd_vdd' if pd[bit] else '0'} 1k")
        for index, level in enumerate(thermometer(DELAY_CODE)):
            lines.append(f"ren{index} en{index} {'rxs_vdd' if level else '0'} 1k")

        lines += ["", "* bench clocks"] + self.clocks()
        for lane in ("txd", "txs"):
            lines.append(f"r{lane}_ck2g ck2g_src {lane}_ck2g {SOURCE_OHM}")
            for phase in range(4):
                lines.append(f"r{lane}_ck4g{phase} ck4g_src{phase} {lane}_ck4g{phase} {SOURCE_OHM}")

        lines += ["", "* words from the 16:8 stage"] + self.words_source("txd", self.data) + self.words_source("txs", self.strobe)
        lines += ["", "* reset, released before the strobe starts"]
        release = 1.5 * self.word
        lines.append(f"vrst rst_src 0 pwl(0 {{vdd}} {release * 1e12:.1f}p {{vdd}} {(release + EDGE_PS * 1e-12) * 1e12:.1f}p 0)")
        lines.append(f"rrst rst_src rst {SOURCE_OHM}")

        lines += ["", "* transmitters"]
        for lane in ("txd", "txs"):
            dwords = " ".join(f"{lane}d{bit}" for bit in range(8))
            clocks = f"{lane}_ck2g " + " ".join(f"{lane}_ck4g{phase}" for phase in range(4))
            lines.append(f"x{lane} {dwords} {clocks} {codes} {lane}_pad {lane}_vdd {lane}_vddq 0 tx_lane")
        for index, pattern in enumerate(self.neighbours):
            levels = [f"{{vdd*{level}}}" for level in pattern]
            lines.append(f"vnb{index} nb{index}_src 0 {pwl(list(self.neighbour_times), levels, EDGE_PS * 1e-12)}")
            lines.append(f"rnb{index} nb{index}_src nb{index}_ser {SOURCE_OHM}")
            lines.append(f"xnb{index} nb{index}_ser {codes} nb{index}_pad nb_vdd nb_vddq 0 tx_neighbour")

        lines += ["", "* interposer lines"]
        lines.append("xline nb0_pad txd_pad nb1_pad nb0_far rxd_pad nb1_far channel_coupled")
        lines.append("xstrobe_line txs_pad rxs_pad channel_single")

        lines += ["", "* receivers"]
        for index in range(2):
            lines.append(f"xnb{index}_pad nb{index}_far nb_vddq 0 pad_esd")
            lines.append(f"xnb{index}_fe nb{index}_far rst nb{index}_out nb_vdd nb_vddq 0 rx_frontend")
        lines.append(f"xrxs rxs_pad rst {enables} ck ck_b ph0 ph1 ph2 ph3 phl0 phl1 phl2 phl3 rxs_vdd rxs_vddq 0 rx_strobe")
        lines.append("xrxd rxd_pad rst ck ck_b ph0 ph1 ph2 ph3 phl0 phl1 phl2 phl3 qe0 qe1 qe2 qe3 qo0 qo1 qo2 qo3 rxd_vdd rxd_vddq 0 rx_lane")

        lines += ["", "* the logic's input flops and its clock tree, as gate loads"]
        for node in RX_BITS + [RX_CLOCK]:
            fins = 4 if node == RX_CLOCK else 2
            lines.append(f"nload_{node}_p load_{node} {node} rxd_vdd rxd_vdd pmos_rvt l=20n nfin={fins}")
            lines.append(f"nload_{node}_n load_{node} {node} 0 0 nmos_rvt l=20n nfin={fins}")

        saved = ["txd_pad", "rxd_pad", "nb0_far", "nb1_far", "rxs_pad", "xrxd.xfe.buf_in", "xrxd.buf_out", "ck", "ck_b",
                 RX_CLOCK] + RX_BITS
        currents = [f"i(v{domain}_{rail})" for domain in ("txd", "txs", "rxd", "rxs") for rail in ("vdd", "vddq")]
        lines += [
            "",
            ".options method=gear maxord=2 reltol=1e-3 rshunt=1e10",
            f".tran 1p {self.stop * 1e12:.1f}p 0 1p uic",
            ".save " + " ".join(f"v({node})" for node in saved) + " " + " ".join(currents),
            ".end",
        ]
        return "\n".join(lines) + "\n"


def analyse(lane, plot, trip, vdd, vddq):
    time = plot["time"]

    def wave(node):
        key = f"v({node})"
        if key not in plot:
            raise measure.MeasureError(f"the run saved no {key}")
        return plot[key]

    # BUF_IN eye of the first PRBS bits, placed by their launch: the slot with the widest eye
    compared = lane.prbs[:CHECKED_BITS]
    launched = lane.ck2g_edge(IDLE_WORDS + STROBE_LEAD_WORDS) + TX_LATENCY_UI * lane.ui
    best = None
    for slot in range(16):
        first = launched + slot * lane.ui
        if first + (CHECKED_BITS + 1) * lane.ui > time[-1]:
            break
        high, low, phase = measure.vertical_margins(time, wave("xrxd.xfe.buf_in"), compared, first, lane.ui, trip)
        if best is None or min(high, low) > min(best[0], best[1]):
            best = (high, low, phase, first)
    if best is None:
        raise measure.MeasureError("the compared bits do not fit inside the run")
    high, low, phase, first = best
    window = (first, first + CHECKED_BITS * lane.ui)

    out_edges = measure.crossings(time, wave("xrxd.buf_out"), vdd / 2)
    out_edges = out_edges[(out_edges > window[0]) & (out_edges < window[1] + 2 * lane.ui)]
    width = measure.eye_width(out_edges, lane.ui)

    # Words as the logic's flop reads them. With too few rx_clk edges no word arrives, and every
    # compared bit counts as an error.
    figures = {}
    edges = measure.crossings(time, wave(RX_CLOCK), vdd / 2, +1)
    edges = edges[edges < time[-1] - lane.ui]
    if edges.size * 8 < CHECKED_BITS + 16:
        print(f"lane: rx_clk rose {edges.size} times, too few to carry the compared bits, so none of them arrived")
        errors, late_count, checked = CHECKED_BITS, 0, 0
    else:
        halves = {}
        for half in ("qe", "qo"):
            bits, late = [], []
            for index in range(4):
                value, violation = measure.stable_samples(time, wave(f"{half}{index}"), vdd / 2, edges,
                                                          RX_SETUP_PS * 1e-12, RX_HOLD_PS * 1e-12)
                bits.append(value)
                late.append(violation)
            halves[half] = (np.array(bits).T.reshape(-1), np.array(late).T.reshape(-1))
        errors, _, _, late_count, _ = measure.align_halves(halves, lane.prbs, CHECKED_BITS)
        errors += late_count
        checked = CHECKED_BITS

        # Strobe edges at the samplers against the middle of the BUF_OUT eye, positive when late
        centre = measure.eye_centre(out_edges, lane.ui)
        offsets = []
        for clock_node in ("ck", "ck_b"):
            strobe = measure.crossings(time, wave(clock_node), vdd / 2, +1)
            strobe = strobe[(strobe > window[0]) & (strobe < window[1])]
            if strobe.size == 0:
                raise measure.MeasureError(f"no {clock_node} edge inside the compared bits")
            offsets.append(np.mod(strobe - centre + lane.ui / 2, lane.ui) - lane.ui / 2)
        figures["sample_offset_ps"] = float(np.mean(np.concatenate(offsets))) * 1e12

    neighbour_edges = sum(measure.count_edges(time, wave(f"nb{index}_far"), vddq / 2, *window) for index in range(2))

    energy = {}
    for domain in ("txd", "txs", "rxd", "rxs"):
        energy[domain] = sum(measure.energy(time, plot[f"i(v{domain}_{rail})"], volts, *window)
                             for rail, volts in (("vdd", vdd), ("vddq", vddq)))
    per_bit = (energy["txd"] + energy["rxd"] + (energy["txs"] + energy["rxs"]) / 9) / CHECKED_BITS

    return {
        **figures,
        "errors": errors,
        "bits_checked": checked,
        "late_samples": late_count,
        "aggressor_edges": neighbour_edges,
        "buf_in_high_margin_mv": high * 1e3,
        "buf_in_low_margin_mv": low * 1e3,
        "trip_mv": trip * 1e3,
        "eye_width_ui": width / lane.ui,
        "energy_pj_per_bit": per_bit * 1e12,
        "energy_tx_fj_per_bit": energy["txd"] / CHECKED_BITS * 1e15,
        "energy_rx_fj_per_bit": energy["rxd"] / CHECKED_BITS * 1e15,
        "energy_strobe_fj_per_bit": (energy["txs"] + energy["rxs"]) / 9 / CHECKED_BITS * 1e15,
        "delay_code": DELAY_CODE,
        "pu_code": PU_CODE,
        "pd_code": PD_CODE,
    }, {"window": window, "bit_start": first, "bits": compared.tolist(), "phase": phase}


def main():
    folder = simulate.run_folder()
    rate = float(os.environ.get("SIGNOFF_RATE_GBPS", "16"))
    vdd = float(os.environ["SIGNOFF_VDD"])
    vddq = float(os.environ["SIGNOFF_VDDQ"])
    lane = Lane(rate)

    trip = trip_point()
    wall = clock.time()
    _, raw = simulate.run(lane.deck(), "lane", timeout_s=3 * 3600)
    plot = simulate.read_raw(raw)[-1]
    figures, extra = analyse(lane, plot, trip, vdd, vddq)
    (folder / "lane.json").write_text(json.dumps({"figures": figures, **extra, "ui": lane.ui, "trip": trip}, indent=1))

    children = os.times()
    simulated = lane.words * 8
    figures["cpu_s_per_bit"] = (children.children_user + children.children_system) / simulated
    print(f"lane run: {simulated} bits simulated in {clock.time() - wall:.0f} s")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (simulate.SimulationError, measure.MeasureError, KeyError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
