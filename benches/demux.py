"""Demux bench: both samplers, the divider and both 1:4 demuxes on PRBS7 at 16 Gb/s, with the strobe swept around the eye centre."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import measure  # noqa: E402
import simulate  # noqa: E402

# Both ends of the sweep and its middle. The data edge comes closest to a strobe edge at the ends.
# The flop inputs follow the strobe, not the data, so the edge distance came out the same at every
# shift of a 5 ps sweep from -20 to +20 ps, within 0.9 ps.
SHIFTS_PS = [-20, 0, 20]
WORDS_PER_SHIFT = 2
EDGE_PS = 15                # 0 to 100 % data and strobe ramps, about 12 ps from 10 to 90 %
DATA_SOURCE_OHM = 200       # BUF_OUT inverter output
STROBE_SOURCE_OHM = 100
RESET_PS = 150
SETTLE_WORDS = 2            # reset release to the first word that is compared
RECOVERY_CYCLES = 10
# ck stays high this much longer than half a strobe period, the most that the strobe merge may
# leave after its trim, so the demux is held to the worst duty cycle it can get
DUTY_ERROR_PS = 2.0

# Retimed word as the logic reads it on rx_clk, earliest bit first
RX_CLOCK = "ph1"
WORD_ORDER = ["qo0", "qe0", "qo1", "qe1", "qo2", "qe2", "qo3", "qe3"]

# Capture flops of one demux: (data net, clock net) inside the copy, for the even (e) and odd (o) halves
def flop_pins(copy, half):
    phase = "phl" if half == "e" else "ph"
    demux = f"xd{half}{copy}"
    pins = [(f"q{half}_{copy}", f"{phase}{k}_{copy}") for k in range(4)]
    pins += [(f"{demux}.f{k}", f"{phase}3_{copy}") for k in range(3)]
    return pins


class BenchError(RuntimeError):
    pass


# Measurements

def edge_distance(data_edges, clock_edges):
    """Smallest distance from any data edge to its nearest capturing clock edge."""
    data_edges = np.asarray(data_edges, dtype=float)
    clock_edges = np.sort(np.asarray(clock_edges, dtype=float))
    if clock_edges.size == 0:
        raise BenchError("no capturing clock edge to measure against")
    if data_edges.size == 0:
        raise BenchError("no data edge at the flop input to measure")
    index = np.searchsorted(clock_edges, data_edges)
    after = clock_edges[np.minimum(index, clock_edges.size - 1)]
    before = clock_edges[np.maximum(index - 1, 0)]
    return float(np.min(np.minimum(np.abs(after - data_edges), np.abs(data_edges - before))))


def stable_window(clock_edges, changes):
    """Time that every output is still before each clock edge and after it, worst over the edges.

    Returns (before, after). An edge with no change on one side does not bound that side.
    """
    clock_edges = np.asarray(clock_edges, dtype=float)
    changes = np.sort(np.asarray(changes, dtype=float))
    if clock_edges.size == 0:
        raise BenchError("no clock edge to measure the stable window at")
    if changes.size == 0:
        raise BenchError("the outputs never change, so their stable window cannot be measured")
    before, after = [], []
    for edge in clock_edges:
        index = np.searchsorted(changes, edge)
        if index > 0:
            before.append(edge - changes[index - 1])
        if index < changes.size:
            after.append(changes[index] - edge)
    if not before or not after:
        raise BenchError("the outputs change on one side of the clock edges only")
    return float(min(before)), float(min(after))


def cyclic_alignment(received, pattern):
    """Shift of the repeating PATTERN that best matches RECEIVED, and the bit errors there."""
    received = np.asarray(received, dtype=int)
    pattern = np.asarray(pattern, dtype=int)
    if pattern.size == 0:
        raise BenchError("the pattern is empty")
    if received.size < pattern.size // 4 or received.size < 8:
        raise BenchError(f"only {received.size} bits received, too few to align")
    if not np.all((received == 0) | (received == 1)):
        raise BenchError("received bits must be 0 or 1")
    positions = np.arange(received.size)
    best = None
    for shift in range(pattern.size):
        errors = int(np.count_nonzero(received != pattern[(shift + positions) % pattern.size]))
        if best is None or errors < best[1]:
            best = (shift, errors)
    return best


def johnson_recovery(states):
    """Clock edges until a stream of (ph0, ph1, ph2, ph3, phl0, phl1, phl2, phl3) states follows the count for good.

    STATES[0] is the state before the first edge. A state is in the count when ph2 and ph3 are
    the complements of ph0 and ph1 and the late phases equal the early ones, and a step follows
    the count when ph0 takes the old complement of ph1 and ph1 the old ph0.
    """
    states = np.asarray(states, dtype=int)
    if states.ndim != 2 or states.shape[1] != 8 or states.shape[0] < 6:
        raise BenchError("the recovery check needs at least six states of eight phases")

    def legal(state):
        return (state[2] == 1 - state[0] and state[3] == 1 - state[1]
                and np.array_equal(state[4:], state[:4]))

    def step(old, new):
        return new[0] == 1 - old[1] and new[1] == old[0]

    first = len(states) - 1
    if not legal(states[first]):
        raise BenchError("the divider is still outside the count at the end of the run")
    while first > 0 and legal(states[first - 1]) and step(states[first - 1], states[first]):
        first -= 1
    if first > len(states) - 5:
        raise BenchError("the divider is still outside the count near the end of the run")
    return first


# Decks

def corner():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        rate = float(os.environ.get("SIGNOFF_RATE_GBPS", "16"))
    except (KeyError, ValueError) as error:
        raise BenchError("SIGNOFF_VDD or SIGNOFF_RATE_GBPS is missing or not a number") from error
    return vdd, 1e3 / rate


def pwl_bits(bits, first_edge_ps, ui_ps, vdd, shifts=None):
    """PWL text for BITS, each edge a ramp centred on its bit boundary moved by SHIFTS (ps, one per bit)."""
    shifts = np.zeros(len(bits)) if shifts is None else np.asarray(shifts, dtype=float)
    points = [(0.0, vdd * bits[0])]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            middle = first_edge_ps + index * ui_ps + shifts[index]
            points += [(middle - EDGE_PS / 2, vdd * bits[index - 1]), (middle + EDGE_PS / 2, vdd * bits[index])]
    return "pwl(" + " ".join(f"{t:.3f}p {v:.4f}" for t, v in points) + ")"


def strobe_source(ui_ps):
    period = 2 * ui_ps
    # the stand-in for the delay line inverts, so ck is high while the source is low
    return (f"Vstrobe strobe 0 pulse(0 {{vdd}} 20p {EDGE_PS}p {EDGE_PS}p {period / 2 - EDGE_PS - DUTY_ERROR_PS}p {period}p)\n"
            f"Vrst rst_src 0 pwl(0 {{vdd}} {RESET_PS}p {{vdd}} {RESET_PS + 20}p 0)\n"
            f"Rrst rst_src rst {{{STROBE_SOURCE_OHM}*res_scale}}\n")


def receiver_copy(index, data_source):
    """One receiver: strobe stand-in, rx_clkbuf, both samplers, divider, both demuxes and their loads."""
    i = index
    lines = [
        f"* copy {i}",
        f"Rs{i} strobe s{i} {{{STROBE_SOURCE_OHM}*res_scale}}",
        # Stands in for the last stage of the delay line
        f"Nsp{i} sd{i} s{i} vdd vdd pmos_rvt l=20n nfin=3",
        f"Nsn{i} sd{i} s{i} 0 0 nmos_rvt l=20n nfin=3",
        f"Csd{i} sd{i} 0 {{0.15f*wire_scale*cap_scale}}",
        f"Xck{i} sd{i} ck{i} ckb{i} vdd 0 rx_clkbuf",
        f"Vd{i} dsrc{i} 0 {data_source}",
        f"Rd{i} dsrc{i} d{i} {{{DATA_SOURCE_OHM}*res_scale}}",
        f"Cd{i} d{i} 0 {{0.15f*wire_scale*cap_scale}}",
        f"Xse{i} d{i} ck{i} qe_{i} vdd 0 rx_sampler",
        f"Xso{i} d{i} ckb{i} qo_{i} vdd 0 rx_sampler",
        f"Xdiv{i} ck{i} ckb{i} rst " + " ".join(f"ph{k}_{i}" for k in range(4)) + " "
        + " ".join(f"phl{k}_{i}" for k in range(4)) + " vdd 0 rx_div4",
        f"Xdo{i} qo_{i} " + " ".join(f"ph{k}_{i}" for k in range(4)) + " "
        + " ".join(f"qo{k}_{i}" for k in range(4)) + " vdd 0 rx_demux1to4",
        f"Xde{i} qe_{i} " + " ".join(f"phl{k}_{i}" for k in range(4)) + " "
        + " ".join(f"qe{k}_{i}" for k in range(4)) + " vdd 0 rx_demux1to4",
    ]
    # The logic's input flops and its clock tree, as gate loads
    for name in [f"q{half}{k}_{i}" for half in "oe" for k in range(4)]:
        lines += [f"Nl{name}p l{name} {name} vdd vdd pmos_rvt l=20n nfin=2",
                  f"Nl{name}n l{name} {name} 0 0 nmos_rvt l=20n nfin=2",
                  f"Cl{name} l{name} 0 {{0.15f*wire_scale*cap_scale}}"]
    lines += [f"Nlclk{i}p lclk{i} ph1_{i} vdd vdd pmos_rvt l=20n nfin=4",
              f"Nlclk{i}n lclk{i} ph1_{i} 0 0 nmos_rvt l=20n nfin=4",
              f"Clclk{i} lclk{i} 0 {{0.15f*wire_scale*cap_scale}}"]
    return lines


def saved_nets(index):
    i = index
    nets = [f"ck{i}", f"ckb{i}", f"d{i}", f"qe_{i}", f"qo_{i}"]
    nets += [f"ph{k}_{i}" for k in range(4)] + [f"phl{k}_{i}" for k in range(4)]
    nets += [f"q{half}{k}_{i}" for half in "oe" for k in range(4)]
    nets += [f"xd{half}{i}.f{k}" for half in "oe" for k in range(3)]
    return nets


def deck(title, body, nets, stop_ps, initial=False):
    # The operating point with the divider in reset does not converge in ngspice with the
    # kit's models once the deck grows, so long runs start from zero with uic.
    saves = " ".join(f"v({net})" for net in nets)
    return "\n".join([
        f"* {title}",
        simulate.header_and_netlist(),
        ".options method=gear",
        "Vdd vdd 0 {vdd}",
        *body,
        f".save {saves}",
        f".tran 0.5p {stop_ps:.1f}p 0 1p" + (" uic" if initial else ""),
        ".end",
        "",
    ])


def waveforms(raw):
    plot = simulate.read_raw(raw)[-1]
    if "time" not in plot:
        raise BenchError(f"{raw}: no time vector")

    def wave(net):
        key = f"v({net})"
        if key not in plot:
            raise BenchError(f"{raw}: net {net} was not saved")
        return plot[key]
    return plot["time"] * 1e12, wave


# Strobe placement

def calibrate(vdd, ui_ps):
    """Times of the rising ck edge at the even sampler and of a data edge at d, against their sources."""
    bits = [0, 1] * 8
    body = [strobe_source(ui_ps)] + receiver_copy(0, pwl_bits(bits, 100.0, ui_ps, vdd))
    log, raw = simulate.run(deck("demux bench: strobe placement", body, saved_nets(0), 700, initial=True), "demux_place")
    time, wave = waveforms(raw)
    ck = measure.crossings(time, wave("ck0"), vdd / 2, +1)
    ckb = measure.crossings(time, wave("ckb0"), vdd / 2, +1)
    data = measure.crossings(time, wave("d0"), vdd / 2)
    ck, ckb = ck[ck > 300], ckb[ckb > 300]
    if ck.size < 2 or ckb.size < 2 or data.size < 6:
        raise BenchError("the placement run gave too few strobe or data edges")
    period = 2 * ui_ps
    duty_error = (np.median((ckb[0] - ck[0]) % period) - ui_ps)
    delay = float(np.median(data - (100.0 + ui_ps * np.round((data - 100.0) / ui_ps))))
    return float(ck[0] % period), delay, float(duty_error)


# Runs

def sweep(vdd, ui_ps):
    """One receiver from reset, with the data phase stepped through SHIFTS_PS, WORDS_PER_SHIFT words each."""
    ck_phase, data_delay, duty_error = calibrate(vdd, ui_ps)
    print(f"strobe at the even sampler: rising edge at {ck_phase:.2f} ps modulo the period, "
          f"ck_b off by {duty_error:+.2f} ps from half a period, data pin delay {data_delay:.2f} ps")
    pattern = measure.prbs7(127)
    word_ps = 8 * ui_ps
    start = RESET_PS + SETTLE_WORDS * word_ps
    stop = start + (len(SHIFTS_PS) * WORDS_PER_SHIFT + 0.6) * word_ps
    # Data edges halfway between strobe edges at the pins
    first_edge = (ck_phase + ui_ps / 2 - data_delay) % ui_ps - ui_ps
    count = int((stop - first_edge) / ui_ps) + 2
    stream = np.resize(pattern, count)
    # Each shift holds from a little before its first word is captured to the end of its last
    edge_times = first_edge + np.arange(count) * ui_ps
    group = np.clip(np.floor((edge_times - start + word_ps / 2) / (WORDS_PER_SHIFT * word_ps)), 0, len(SHIFTS_PS) - 1)
    shifts = np.array(SHIFTS_PS, dtype=float)[group.astype(int)]
    body = [strobe_source(ui_ps)] + receiver_copy(0, pwl_bits(stream, first_edge, ui_ps, vdd, shifts))
    log, raw = simulate.run(deck("demux bench: PRBS7 with the data phase stepped against the strobe",
                                 body, saved_nets(0), stop, initial=True), "demux_sweep")
    time, wave = waveforms(raw)

    rx_clock = measure.crossings(time, wave(f"{RX_CLOCK}_0"), vdd / 2, +1)
    rx_clock = rx_clock[(rx_clock > start) & (rx_clock < time[-1] - 20)]
    expected = len(SHIFTS_PS) * WORDS_PER_SHIFT
    if rx_clock.size < expected:
        raise BenchError(f"rx_clk gave {rx_clock.size} edges where {expected} words were to be read")
    rx_clock = rx_clock[:expected]
    outputs = [f"{name[:2]}{name[2]}_0" for name in WORD_ORDER]
    words = np.array([measure.sample(time, wave(net), rx_clock) > vdd / 2 for net in outputs], dtype=int)
    received = words.T.reshape(-1)
    shift_found, errors = cyclic_alignment(received, pattern)
    wrong = received != pattern[(shift_found + np.arange(received.size)) % pattern.size]
    changes = np.concatenate([measure.crossings(time, wave(net), vdd / 2) for net in outputs])
    before, after = stable_window(rx_clock, changes[changes > start - word_ps])

    # Edge distance per shift, over the words captured while that shift held
    distance = np.inf
    for index, shift in enumerate(SHIFTS_PS):
        low = start + index * WORDS_PER_SHIFT * word_ps - word_ps / 2
        high = low + WORDS_PER_SHIFT * word_ps
        shift_distance = np.inf
        for half in "oe":
            for data_net, clock_net in flop_pins(0, half):
                clock_edges = measure.crossings(time, wave(clock_net), vdd / 2, +1)
                data_edges = measure.crossings(time, wave(data_net), vdd / 2)
                data_edges = data_edges[(data_edges > low) & (data_edges <= high)]
                if data_edges.size:
                    shift_distance = min(shift_distance, edge_distance(data_edges, clock_edges))
        if not np.isfinite(shift_distance):
            raise BenchError(f"no data edge at any demux flop while the shift was {shift:+d} ps")
        bits = slice(index * WORDS_PER_SHIFT * 8, (index + 1) * WORDS_PER_SHIFT * 8)
        print(f"shift {shift:+3d} ps: edge distance {shift_distance:.1f} ps, "
              f"{int(np.count_nonzero(wrong[bits]))} errors in {WORDS_PER_SHIFT * 8} bits")
        distance = min(distance, shift_distance)
    print(f"words aligned at PRBS7 bit {shift_found}; q stable {before:.1f} ps before and {after:.1f} ps after rx_clk")
    return distance, errors, received.size, before, after


def recovery(vdd, ui_ps):
    """The divider from forced wrong states, reset held low throughout."""
    flops = ["xa", "xb", "xal", "xbl"]
    starts = [
        # late latches opposite to the counter, masters opposite to their slaves
        {"xa": (1, 0, 1), "xb": (0, 1, 0), "xal": (0, 1, 0), "xbl": (1, 0, 1)},
        # both slave sides high in every flop
        {name: (0, 1, 1) for name in flops},
        # both slave sides low in every flop
        {name: (1, 0, 0) for name in flops},
        # every q high, masters low
        {name: (0, 0, 1) for name in flops},
    ]
    body = [f"Vstrobe strobe 0 pulse(0 {{vdd}} 20p {EDGE_PS}p {EDGE_PS}p {ui_ps - EDGE_PS - DUTY_ERROR_PS}p {2 * ui_ps}p)"]
    conditions, nets = [], []
    for index, start in enumerate(starts):
        i = index
        body += [
            f"Rs{i} strobe s{i} {{{STROBE_SOURCE_OHM}*res_scale}}",
            f"Nsp{i} sd{i} s{i} vdd vdd pmos_rvt l=20n nfin=3",
            f"Nsn{i} sd{i} s{i} 0 0 nmos_rvt l=20n nfin=3",
            f"Csd{i} sd{i} 0 {{0.15f*wire_scale*cap_scale}}",
            f"Xck{i} sd{i} ck{i} ckb{i} vdd 0 rx_clkbuf",
            f"Xdiv{i} ck{i} ckb{i} 0 " + " ".join(f"ph{k}_{i}" for k in range(4)) + " "
            + " ".join(f"phl{k}_{i}" for k in range(4)) + " vdd 0 rx_div4",
        ]
        # Sampler and demux clock loads stand in for the two demuxes and the samplers
        for k in range(4):
            for early in ("ph", "phl"):
                body += [f"Nl{early}{k}_{i}p l{early}{k}_{i} {early}{k}_{i} vdd vdd pmos_rvt l=20n nfin=6",
                         f"Nl{early}{k}_{i}n l{early}{k}_{i} {early}{k}_{i} 0 0 nmos_rvt l=20n nfin=6",
                         f"Cl{early}{k}_{i} l{early}{k}_{i} 0 {{0.15f*wire_scale*cap_scale}}"]
        for name, (master, side1, side2) in start.items():
            # The late copies are latches with no master
            if name in ("xa", "xb"):
                conditions.append(f"v(xdiv{i}.{name}.m1)={vdd * master:.3f}")
            conditions += [f"v(xdiv{i}.{name}.s1)={vdd * side1:.3f}",
                           f"v(xdiv{i}.{name}.s2)={vdd * side2:.3f}"]
        nets += [f"ck{i}", f"ckb{i}"] + [f"ph{k}_{i}" for k in range(4)] + [f"phl{k}_{i}" for k in range(4)]
        # Clock nets start at their level for a low strobe, so the first ck edge is a real one
        conditions += [f"v(sd{i})={vdd:.3f}", f"v(ck{i})={vdd:.3f}", f"v(ckb{i})=0"]
    body.append(".ic " + " ".join(conditions))
    stop = (RECOVERY_CYCLES + 1) * 2 * ui_ps + 40
    log, raw = simulate.run(deck("demux bench: divider recovery without reset", body, nets, stop, initial=True),
                            "demux_recovery")
    time, wave = waveforms(raw)
    worst = 0
    for index in range(len(starts)):
        ck = measure.crossings(time, wave(f"ck{index}"), vdd / 2, +1)
        ck = ck[(ck > 20.0) & (ck < time[-1] - 2 * ui_ps)]
        if ck.size < 8:
            raise BenchError(f"recovery copy {index}: only {ck.size} strobe edges")
        # Early phases read just before the next ck edge, late ones just before the next ck_b edge after that
        moments = ck - 10.0
        early = [measure.sample(time, wave(f"ph{k}_{index}"), moments) for k in range(4)]
        late = [measure.sample(time, wave(f"phl{k}_{index}"), moments + ui_ps) for k in range(4)]
        levels = np.array(early + late).T
        if np.any((levels[1:] > 0.2 * vdd) & (levels[1:] < 0.8 * vdd)):
            raise BenchError(f"recovery copy {index}: a phase is between levels when read")
        cycles = johnson_recovery((levels > vdd / 2).astype(int))
        print(f"recovery start {index}: in the count after {cycles} strobe cycles")
        worst = max(worst, cycles)
    return worst


def main():
    vdd, ui_ps = corner()
    distance, errors, checked, before, after = sweep(vdd, ui_ps)
    cycles = recovery(vdd, ui_ps)
    return {
        "min_edge_distance_ps": round(distance, 2),
        "word_errors": errors,
        "bits_checked": checked,
        "window_ps": round(before + after, 2),
        "window_before_ps": round(before, 2),
        "window_after_ps": round(after, 2),
        "div_recovery_cycles": cycles,
    }


if __name__ == "__main__":
    simulate.bench_main("demux", main, errors=(measure.MeasureError, BenchError))
