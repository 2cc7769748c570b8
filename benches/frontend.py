"""Front-end bench: run test at a 3-sigma trip offset, reset from a latched state, levels, delays and loads.

The run test from the calibrated TX driver (benches/frontend_driver.py) takes its decks and measures from here."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import measure  # noqa: E402
import simulate  # noqa: E402
import trip as tripmod  # noqa: E402
import zq  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "channel" / "channel.sp"

SIGMA_PER_DEVICE = 0.015
MISMATCH_SEEDS = 64
SEED = 7
PROBE_DVT = 0.01
SOURCE_OHM = 50
EDGE_PS = 15
IDLE_BITS = 32
RESET_PS = 1000
LATCHED_HIGH_V = 0.22     # above VDDQ, where the start-high case sets buf_in

# Isolated ones and zeros around the two 64-bit runs
ISOLATED = [0, 1, 0, 1, 1, 0, 1, 0, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0, 1, 1, 0, 0, 1]
PATTERN = ISOLATED + [1] * 64 + [0, 1, 1, 0, 1] + [0] * 64 + [1, 0, 0, 1, 0, 1, 0, 1] + ISOLATED[::-1] + [0] * 4
RUN_ONES = (len(ISOLATED), len(ISOLATED) + 64)
RUN_ZEROS = (len(ISOLATED) + 69, len(ISOLATED) + 133)
LEVEL_BITS = 8            # bits averaged at the end of each run for the steady levels

# Driver case: the TX predriver and driver at the calibrated codes and at codes one and two steps
# weaker on both sides. After a run of ones and two or three zeros buf_in sits below VDDQ, so the
# isolated ones that follow reach the least overdrive; after a run of zeros the complement. The
# holders' time constant is longer than a run, so each run starts where the bits before it left
# buf_in: the zero run after the complement starts lower than a run after idle would, so the run
# of ones after it starts lower too.
AFTER_RUN = [0, 0, 0, 1, 0, 0, 1, 0, 0, 1, 1]
DRIVER_PATTERN = ([1] * 64 + [0] * 64 + [1 - bit for bit in AFTER_RUN] + [0] * 62 + [1] * 64 + AFTER_RUN
                  + [0] * 4)
WEAKER_STEPS = (0, 1, 2)
DRIVER_BITS = 6
SERIAL_SOURCE_OHM = 100   # serial data into the predriver, as the lane bench feeds its neighbours
CODE_OHM = 1000           # static code bits from the logic

# The nominal case goes on with PRBS7 and an 8 GHz clock after the run pattern
PRBS_BITS = 127
CLOCK_BITS = 64
CLOCK_LEVEL_BITS = 16     # bits at each end of the clock compared for drift
PRBS_SPAN = (len(PATTERN), len(PATTERN) + PRBS_BITS)
CLOCK_SPAN = (PRBS_SPAN[1], PRBS_SPAN[1] + CLOCK_BITS)
NOMINAL = PATTERN + [int(bit) for bit in measure.prbs7(PRBS_BITS)] + [1, 0] * (CLOCK_BITS // 2) + [0] * 4
EYE_PHASES = 64

STATES = ("low", "high")
AC_LOW_HZ = 1e3
AC_HIGH_HZ = 1e10
AC_PROBE_HZ = 1e9

# Next stage on buf_out: two samplers, written as two inverters whose gates outweigh the
# samplers' own inputs (0.3 to 0.4 fF each in the sampler bench), so the load errs on the heavy side
SAMPLER_LOAD = """.subckt frontend_load in vdd vss
Nload_p1 out1 in vdd vdd pmos_rvt l=20n nfin=4
Nload_n1 out1 in vss vss nmos_rvt l=20n nfin=4
Nload_p2 out2 in vdd vdd pmos_rvt l=20n nfin=4
Nload_n2 out2 in vss vss nmos_rvt l=20n nfin=4
Cout1 out1 vss {0.3f*wire_scale*cap_scale}
Cout2 out2 vss {0.3f*wire_scale*cap_scale}
.ends"""


class BenchError(RuntimeError):
    pass


def line_text():
    """The victim line of the channel as a subcircuit named frontend_line."""
    if not CHANNEL.is_file():
        raise BenchError(f"{CHANNEL} is missing")
    return f'.include "{CHANNEL}"\n.subckt frontend_line near far\nxline near far channel_single\n.ends'


def bit_pwl(bits, start, ui, high, edge):
    """PWL source text for BITS from time START, each UI long, with linear EDGE-long transitions."""
    levels = [0] + [high * bit for bit in bits]
    times = [0.0] + [start + index * ui for index in range(len(bits))]
    points = [(0.0, levels[0])]
    for moment, before, after in zip(times[1:], levels[:-1], levels[1:]):
        if after != before:
            points += [(moment, before), (moment + edge, after)]
    return "pwl(" + " ".join(f"{t * 1e12:.3f}p {v:.6g}" for t, v in points) + ")"


def sample_bits(time, value, level, first_centre, ui, count):
    """Logic value of VALUE against LEVEL at COUNT bit centres, the first at FIRST_CENTRE."""
    at = first_centre + ui * np.arange(count)
    return (measure.sample(time, value, at) > level).astype(int)


def edge_delay(time, value, level, source_edges):
    """Delay from the source edges to the crossings of LEVEL: the mean of the rising and falling medians.

    Edges are paired in order and alternate, the first one rising, since the line idles low.
    The output must cross exactly once for each source edge after the first one, so a missing
    or extra output edge fails instead of pairing the wrong edges. Averaging the two medians
    puts a sample at bit centre plus this delay in the middle of the output eye even when
    rising and falling delays differ.
    """
    rise, fall = rise_fall_delays(time, value, level, source_edges)
    return (rise + fall) / 2


def rise_fall_delays(time, value, level, reference_edges):
    """Median delays (rise, fall) from alternating reference edges, the first rising, to VALUE crossing LEVEL.

    Every reference edge must have exactly one crossing of VALUE after it, in order and in the
    same direction, so a lost, extra or inverted output edge fails.
    """
    reference_edges = np.sort(np.asarray(reference_edges, dtype=float))
    if reference_edges.size < 2:
        raise measure.MeasureError("a delay needs a rising and a falling reference edge")
    rising = measure.crossings(time, value, level, +1)
    falling = measure.crossings(time, value, level, -1)
    moments = np.concatenate([rising, falling])
    directions = np.concatenate([np.ones(rising.size), -np.ones(falling.size)])
    order = np.argsort(moments)
    moments, directions = moments[order], directions[order]
    after = moments > reference_edges[0]
    moments, directions = moments[after], directions[after]
    if moments.size != reference_edges.size:
        raise measure.MeasureError(f"{moments.size} output crossings for {reference_edges.size} reference edges")
    wanted = np.where(np.arange(moments.size) % 2 == 0, 1.0, -1.0)
    if np.any(directions != wanted):
        raise measure.MeasureError("an output crossing runs against its reference edge")
    delays = moments - reference_edges
    if np.any(delays <= 0):
        raise measure.MeasureError("an output crossing comes before its reference edge")
    return float(np.median(delays[0::2])), float(np.median(delays[1::2]))


def eye_levels(time, value, bits, first_bit_start, ui, phases=EYE_PHASES):
    """Highest zero and lowest one at the phase of the largest vertical opening, which needs no trip point.

    Bit k of BITS occupies [first_bit_start + k*ui, first_bit_start + (k+1)*ui). Returns
    (top_of_zeros, bottom_of_ones, phase); the opening is negative when the eye is closed.
    """
    bits = np.asarray(bits, dtype=int)
    if bits.size == 0 or not np.any(bits == 1) or not np.any(bits == 0):
        raise measure.MeasureError("the eye needs both ones and zeros")
    if ui <= 0 or phases < 1:
        raise measure.MeasureError("the unit interval and phase count must be positive")
    best = None
    for phase in (np.arange(phases) + 0.5) / phases * ui:
        levels = measure.sample(time, value, first_bit_start + np.arange(bits.size) * ui + phase)
        top, bottom = levels[bits == 0].max(), levels[bits == 1].min()
        if best is None or bottom - top > best[1] - best[0]:
            best = (float(top), float(bottom), float(phase))
    return best


def sigma_of_trip(trips):
    trips = np.asarray(trips, dtype=float)
    if trips.size < 8:
        raise measure.MeasureError("a trip sigma needs at least eight samples")
    return float(np.std(trips, ddof=1))


def white_draw(generator, count, sigma=SIGMA_PER_DEVICE, devices=2):
    """COUNT offsets a device whose sample mean is 0, deviation exactly SIGMA and correlation 0.

    A plain draw of 64 is up to about 15 % narrower or wider than its sigma and correlated by a few
    tenths, which moves the trip sigma as much, so the draw is whitened by its own covariance.
    """
    draw = generator.normal(0.0, 1.0, size=(count, devices))
    draw -= draw.mean(axis=0)
    factor = np.linalg.cholesky(np.cov(draw, rowvar=False))
    return sigma * np.linalg.solve(factor, draw.T).T


def mismatch(name="trip_mismatch"):
    """Trip sigma of the first stage at 15 mV a device, by a seeded draw and by the linear estimate.

    One DC sweep holds the probe copies (each device at +/-10 mV alone) and the seeded copies.
    Returns the sigma of the seeded trip points, the linear estimate 15 mV * sqrt(an^2 + ap^2)
    from the probed sensitivities (an, ap), and the sensitivities, in volts and V/V.
    """
    probe = PROBE_DVT
    probes = [(probe, 0.0), (-probe, 0.0), (0.0, probe), (0.0, -probe)]
    offsets = white_draw(np.random.default_rng(SEED), MISMATCH_SEEDS)
    trips = tripmod.trip_points(probes + [tuple(pair) for pair in offsets], name)
    sensitivities = [(trips[0] - trips[1]) / (2 * probe), (trips[2] - trips[3]) / (2 * probe)]
    return {"sigma": sigma_of_trip(trips[len(probes):]),
            "linear": zq.sigma_from_sensitivities(sensitivities, SIGMA_PER_DEVICE),
            "sensitivities": sensitivities}


def mismatch_sigma(name="trip_mismatch"):
    """Trip sigma over fixed seeds, 15 mV per device on both devices of the first stage."""
    return mismatch(name)["sigma"]


def shift_for(target):
    """The NMOS offset that moves the trip point by TARGET volts, from two probe sweeps."""
    probe = 0.02
    up, down = tripmod.trip_points([(probe, 0.0), (-probe, 0.0)], "trip_probe")
    slope = (up - down) / (2 * probe)
    # BSIM-CMG lowers the threshold for a positive delvtrand, so the slope is negative
    if abs(slope) < 0.1:
        raise BenchError(f"the trip point moves only {slope:.3f} V per volt of NMOS offset")
    return target / slope


def pattern_start(ui):
    return IDLE_BITS * ui + RESET_PS * 1e-12


def driver_source(source, codes):
    """Serial data from SOURCE through the predriver and driver at CODES (pu, pd) onto node near."""
    pins = {side: " ".join(f"{side}_code{bit}" for bit in range(DRIVER_BITS)) for side in ("pu", "pd")}
    gates = {side: f"{side}_gb " + " ".join(f"{side}_g{bit}" for bit in range(DRIVER_BITS)) for side in ("pu", "pd")}
    lines = [f"vdata data 0 {source}", f"rserial data ser {SERIAL_SOURCE_OHM}"]
    for side, code in zip(("pu", "pd"), codes):
        if not 0 <= code < 2 ** DRIVER_BITS:
            raise BenchError(f"{side} code {code} lies outside 0 to {2 ** DRIVER_BITS - 1}")
        for bit, level in enumerate(zq.bits(code, DRIVER_BITS)):
            lines.append(f"r{side}_code{bit} {side}_code{bit} {'vdd' if level else '0'} {CODE_OHM}")
    lines += [f"xpre ser {pins['pu']} {pins['pd']} {gates['pu']} {gates['pd']} vdd 0 tx_predriver",
              f"xdrv {gates['pu']} {gates['pd']} near vddq 0 tx_driver"]
    return lines


def transient_deck(corner, pattern, shift=0.0, start_high=False, driver=None):
    """Source, line, both pads, the front end and its load, for one pattern and trip shift.

    The source is an ideal 50 ohm one with EDGE_PS edges, or with DRIVER set to (pu, pd) codes
    the TX predriver and driver fed with serial data. Each case is a deck of its own, because
    ngspice's operating point failed at the cold corners with several copies of the lane in one
    deck. In the start-high case the block starts latched high by .ic and rst is asserted only
    from 300 ps on.
    """
    vdd, vddq, ui = corner.vdd, corner.vddq, corner.ui
    start = pattern_start(ui)
    stop = start + (len(pattern) + 2) * ui
    source = bit_pwl(pattern, start, ui, vdd if driver else vddq, EDGE_PS * 1e-12)
    feed = driver_source(source, driver) if driver else [f"vdata data 0 {source}", f"rsource data near {SOURCE_OHM}"]
    release = RESET_PS * 1e-12
    if start_high:
        assert_at = 0.3 * release
        reset = f"pwl(0 0 {assert_at:.4g} 0 {assert_at + 20e-12:.4g} {vdd} {release - 20e-12:.4g} {vdd} {release:.4g} 0)"
    else:
        reset = f"pwl(0 {vdd} {release - 20e-12:.4g} {vdd} {release:.4g} 0)"
    lines = ["* rx_frontend transient", simulate.header_and_netlist(), line_text(), SAMPLER_LOAD,
             f"vsupply vdd 0 {vdd}", f"vsupplyq vddq 0 {vddq}"] + feed + [
             "xpad_near near vddq 0 pad_esd",
             "xline near pad frontend_line",
             "xpad_far pad vddq 0 pad_esd",
             f"vreset rst_source 0 {reset}",
             "rreset rst_source rst 1k",
             f"xdut pad rst out vdd vddq 0 rx_frontend dvtn={shift:.6g}",
             "xload out vdd 0 frontend_load"]
    if start_high:
        lines.append(f".ic v(xdut.buf_in)={vddq + LATCHED_HIGH_V:.4g} v(xdut.stage1)={vddq:.4g} "
                     f"v(xdut.stage2)={vdd:.4g} v(xdut.stage3)=0 v(out)={vdd:.4g}")
    lines += [".options method=gear reltol=1e-3",
              f".tran 0.5p {stop:.4g} 0 1p",
              ".save v(data) v(pad) v(xdut.buf_in) v(out)",
              ".control", "set num_threads=1", ".endc",
              ".end", ""]
    return "\n".join(lines)


def run_case(corner, name, pattern=PATTERN, **case):
    """Run one transient case and return (time, {'pad', 'buf_in', 'out'} waveforms)."""
    _, raw = simulate.run(transient_deck(corner, pattern, **case), name)
    plot = simulate.read_raw(raw)[0]
    waves = {}
    for key, vector in (("pad", "v(pad)"), ("buf_in", "v(xdut.buf_in)"), ("out", "v(out)")):
        if vector not in plot:
            raise BenchError(f"{name}: the raw file holds no {vector}")
        waves[key] = np.real(plot[vector])
    return plot["time"], waves


SMALL_SIGNAL_COPIES = ("couple_low", "hold_low", "couple_high", "hold_high", "pad_esd")


def small_signal_deck(vdd, vddq, copy):
    """Operating point and AC run of one copy: coupling or holder impedance in one state, or the pad alone.

    Each copy is a deck of its own, because with all four front ends in one deck the operating
    point failed at ss and 0 C (NaN from buf_in of the first copy on). Each copy also has supplies
    of its own so that its static current can be read. A high-state copy has its feedback node
    stage2 pinned at VDD by a bench source, since a nodeset alone did not keep the latch high
    through ngspice's operating-point search. The pinned source carries no current at the
    solution, because stage2 is driven to VDD there anyway.
    """
    if copy not in SMALL_SIGNAL_COPIES:
        raise BenchError(f"no small-signal copy named {copy}")
    lines = [f"* rx_frontend small-signal run, {copy}", simulate.header_and_netlist()]
    if copy == "pad_esd":
        lines += [f"vddq_esd vddq_esd 0 {vddq}", f"vpad_esd pad_esd 0 dc {vddq / 2:.4g} ac 1",
                  "xpad_esd pad_esd vddq_esd 0 pad_esd"]
    else:
        use, state = copy.split("_")
        lines += [SAMPLER_LOAD, f"vdd_{copy} vdd_{copy} 0 {vdd}", f"vddq_{copy} vddq_{copy} 0 {vddq}",
                  f"vrst_{copy} rst_{copy} 0 0",
                  f"x{copy} pad_{copy} rst_{copy} out_{copy} vdd_{copy} vddq_{copy} 0 rx_frontend",
                  f"xload_{copy} out_{copy} vdd_{copy} 0 frontend_load"]
        if use == "couple":
            lines.append(f"vpad_{copy} pad_{copy} 0 dc 0 ac 1")
        else:
            lines += [f"vpad_{copy} pad_{copy} 0 0", f"iprobe_{copy} 0 x{copy}.buf_in dc 0 ac 1"]
        if state == "high":
            lines.append(f"vpin_{copy} x{copy}.stage2 0 {vdd}")
    lines += [".op", f".ac dec 1 {AC_LOW_HZ:.4g} {AC_HIGH_HZ:.4g}",
              ".control", "set num_threads=1", ".endc", ".end", ""]
    return "\n".join(lines)


def at_frequency(plot, name, frequency):
    freq = np.real(plot["frequency"])
    index = int(np.argmin(np.abs(freq - frequency)))
    if abs(freq[index] - frequency) > 1e-6 * frequency:
        raise BenchError(f"the AC run holds no point at {frequency:.3g} Hz")
    if name not in plot:
        raise BenchError(f"the AC run holds no {name}")
    return complex(plot[name][index])


def holder_tau(impedance_low, impedance_high, frequency):
    """Time constant R*C at buf_in from its impedance at a low and a high frequency.

    R is the real part at the low frequency, where the node capacitance no longer matters, and
    C = Im(1/Z) / (2 pi f) at the high one, where the holders no longer matter.
    """
    resistance = impedance_low.real
    capacitance = (1 / impedance_high).imag / (2 * np.pi * frequency)
    if resistance <= 0 or capacitance <= 0:
        raise measure.MeasureError(f"no holder time constant from R = {resistance:.3g} ohm and C = {capacitance:.3g} F")
    return resistance * capacitance


def static_current(op, name):
    """Current drawn from both supplies of copy NAME at its operating point (ngspice signs)."""
    total = 0.0
    for supply in (f"i(vdd_{name})", f"i(vddq_{name})"):
        if supply not in op:
            raise BenchError(f"the operating point holds no {supply}")
        total += max(0.0, -float(np.real(op[supply][0])))
    return total


def small_signal_figures(op, ac):
    """Worst coupling ratio, shortest holder time constant and largest static current over both states.

    OP and AC are the operating-point and AC plots of the small-signal copies, merged into dicts of arrays.
    """
    for key in ("v(xhold_high.buf_in)", "i(vpin_hold_high)"):
        if key not in op:
            raise BenchError(f"the operating point holds no {key}")
    coupling = min(abs(at_frequency(ac, f"v(xcouple_{state}.buf_in)", AC_PROBE_HZ)) for state in STATES)
    tau = min(holder_tau(at_frequency(ac, f"v(xhold_{state}.buf_in)", AC_LOW_HZ),
                         at_frequency(ac, f"v(xhold_{state}.buf_in)", AC_PROBE_HZ), AC_PROBE_HZ)
              for state in STATES)

    # The pin takes over stage2's own pull-up current, so it counts as drawn from VDD
    pin_current = max(0.0, -float(np.real(op["i(vpin_hold_high)"][0])))
    current = max(static_current(op, "hold_low"), static_current(op, "hold_high") + pin_current)

    pad_cap = abs(at_frequency(ac, "i(vpad_esd)", AC_PROBE_HZ).imag) / (2 * np.pi * AC_PROBE_HZ)
    return {"coupling": coupling, "tau": tau, "current": current, "pad_cap": pad_cap,
            "held_high": float(np.real(op["v(xhold_high.buf_in)"][0]))}


def merge_small_signal(runs):
    """One operating-point dict and one AC dict from the (op, ac) plots of the separate copies."""
    op, ac = {}, {}
    for copy_op, copy_ac in runs:
        if "frequency" in ac and not np.array_equal(np.real(ac["frequency"]), np.real(copy_ac["frequency"])):
            raise BenchError("the small-signal copies ran at different frequencies")
        op.update(copy_op)
        ac.update(copy_ac)
    return op, ac


def small_signal(corner, name="small_signal"):
    runs = []
    for copy in SMALL_SIGNAL_COPIES:
        _, raw = simulate.run(small_signal_deck(corner.vdd, corner.vddq, copy), f"{name}_{copy}")
        plots = simulate.read_raw(raw)
        op = next((plot for plot in plots if "frequency" not in plot), None)
        ac = next((plot for plot in plots if "frequency" in plot), None)
        if op is None or ac is None:
            raise BenchError(f"{name}_{copy}: the raw file lacks the operating point or the AC run")
        runs.append((op, ac))
    return small_signal_figures(*merge_small_signal(runs))


def source_edges(start, ui, pattern=PATTERN):
    levels = [0] + list(pattern)
    return np.array([start + index * ui + EDGE_PS * 0.5e-12
                     for index in range(len(pattern)) if levels[index + 1] != levels[index]])


def nominal_levels(time, waves, corner, trip):
    """Levels at buf_in, delays and the PRBS7 eye of the nominal case, in volts and seconds.

    Bit windows at buf_in are placed by the first pad crossing, so they carry the line delay.
    Levels after the runs are bit-centre averages over the last bits of each run. PRBS7 levels
    are taken at the phase of its largest opening, and the clock levels at that same phase.
    """
    vdd, vddq, ui = corner.vdd, corner.vddq, corner.ui
    start = pattern_start(ui)
    edges = source_edges(start, ui, NOMINAL)
    pad_rise, pad_fall = rise_fall_delays(time, waves["pad"], vddq / 2, edges)
    first = start + EDGE_PS * 0.5e-12 + (pad_rise + pad_fall) / 2
    buf_in = waves["buf_in"]

    def window(span):
        return first + span[0] * ui, NOMINAL[span[0]:span[1]]

    def run_level(end):
        return float(np.mean(measure.sample(time, buf_in, first + ui * (end - np.arange(LEVEL_BITS) - 0.5))))

    def early_level(begin):
        return float(np.mean(measure.sample(time, buf_in, first + ui * (begin + 2 + np.arange(LEVEL_BITS) + 0.5))))

    # Lowest point over the first bits of the zero run, which a one ends, against the run's own final level
    zero_run = (time >= first + RUN_ZEROS[0] * ui) & (time <= first + (RUN_ZEROS[0] + LEVEL_BITS) * ui)
    if not np.any(zero_run):
        raise measure.MeasureError("the waveform does not reach the run of zeros")

    prbs_start, prbs_bits = window(PRBS_SPAN)
    zero_top, one_bottom, phase = eye_levels(time, buf_in, prbs_bits, prbs_start, ui)
    prbs_levels = measure.sample(time, buf_in, prbs_start + np.arange(len(prbs_bits)) * ui + phase)
    prbs_bits = np.array(prbs_bits)

    clock_start, clock_bits = window(CLOCK_SPAN)
    clock_levels = measure.sample(time, buf_in, clock_start + np.arange(len(clock_bits)) * ui + phase)
    clock_bits = np.array(clock_bits)
    early, late = slice(0, CLOCK_LEVEL_BITS), slice(len(clock_bits) - CLOCK_LEVEL_BITS, len(clock_bits))

    def middle(part):
        bits, levels = clock_bits[part], clock_levels[part]
        return (levels[bits == 1].mean() + levels[bits == 0].mean()) / 2

    # Delays from the RX pad to buf_out, over every edge of the nominal case
    pad_edges = measure.crossings(time, waves["pad"], vddq / 2)
    pad_edges = pad_edges[pad_edges > start]
    rise, fall = rise_fall_delays(time, waves["out"], vdd / 2, pad_edges)
    source_rise, source_fall = rise_fall_delays(time, waves["out"], vdd / 2, edges)

    return {
        "runs_low": run_level(RUN_ZEROS[1]),
        "runs_high": run_level(RUN_ONES[1]),
        "zero_run_undershoot": float(buf_in[zero_run].min()) - run_level(RUN_ZEROS[1]),
        "zero_run_floor": float(buf_in[zero_run].min()) - vddq,
        "one_run_drift": run_level(RUN_ONES[1]) - early_level(RUN_ONES[0]),
        "prbs_zero_top": zero_top,
        "prbs_one_bottom": one_bottom,
        "prbs_middle": (zero_top + one_bottom) / 2,
        "prbs_zero_mean": float(prbs_levels[prbs_bits == 0].mean()),
        "prbs_one_mean": float(prbs_levels[prbs_bits == 1].mean()),
        "clock_low": float(clock_levels[late][clock_bits[late] == 0].mean()),
        "clock_high": float(clock_levels[late][clock_bits[late] == 1].mean()),
        "clock_drift": float(middle(late) - middle(early)),
        "trip_offset": trip - (zero_top + one_bottom) / 2,
        "rise_delay": rise,
        "fall_delay": fall,
        "source_rise_delay": source_rise,
        "source_fall_delay": source_fall,
        "pad_delay": (pad_rise + pad_fall) / 2,
    }


def model_parameters(prefix="frontend_model"):
    """Front-end parameters for the link model at the corner in the environment.

    The deck needs rx_frontend and pad_esd in the bench's netlist and runs in $SIGNOFF_DIR:
    the DC trip sweep, the 64-seed mismatch sweep, one transient through channel_single
    (runs, then 127 bits of PRBS7, then a 64-bit 1010 clock) and the small-signal runs.
    Returns a dict of floats in volts, seconds, amperes and plain ratios:

    coupling_ratio          buf_in over pad at 1 GHz, the smaller of the two held states
    holder_tau_s            R*C at buf_in, the shorter of the two held states
    trip_v                  DC trip point of the first stage
    trip_sigma_v            trip sigma from the whitened mismatch draw (15 mV a device, seed 7)
    trip_offset_3sigma_v    three times trip_sigma_v
    runs_low_v, runs_high_v levels after 64-bit runs of zeros and ones
    prbs_zero_top_v, prbs_one_bottom_v, prbs_middle_v
                            PRBS7 eye edges at buf_in and their middle, at its widest phase
    prbs_zero_mean_v, prbs_one_mean_v
                            mean levels of zeros and ones under PRBS7 at that phase
    clock_low_v, clock_high_v
                            levels under 1010 at 8 GHz, mean of the last 16 bits
    clock_drift_v           middle of the last 16 clock bits minus that of the first 16
    trip_offset_v           trip_v minus prbs_middle_v
    rise_delay_s, fall_delay_s
                            median delays from the RX pad at VDDQ/2 to buf_out at VDD/2
    static_current_a        larger static current of the two held states
    """
    corner = simulate.corner()
    trip = tripmod.trip_point(f"{prefix}_trip")
    sigma = mismatch_sigma(f"{prefix}_mismatch")
    time, waves = run_case(corner, f"{prefix}_nominal", NOMINAL)
    levels = nominal_levels(time, waves, corner, trip)
    small = small_signal(corner, f"{prefix}_small_signal")
    parameters = {
        "coupling_ratio": small["coupling"],
        "holder_tau_s": small["tau"],
        "trip_v": trip,
        "trip_sigma_v": sigma,
        "trip_offset_3sigma_v": 3 * sigma,
        "static_current_a": small["current"],
    }
    for key in ("runs_low", "runs_high", "prbs_zero_top", "prbs_one_bottom", "prbs_middle", "prbs_zero_mean",
                "prbs_one_mean", "clock_low", "clock_high", "clock_drift", "trip_offset"):
        parameters[f"{key}_v"] = levels[key]
    parameters["rise_delay_s"] = levels["rise_delay"]
    parameters["fall_delay_s"] = levels["fall_delay"]
    return parameters


def calibrated_codes(name="driver_zq"):
    """(pu, pd) codes of the logic's calibration on the transistor replica and comparator at the corner."""
    result = zq.calibrate(name=name)
    if result["error"]:
        raise BenchError(f"the calibration ended with error bits {result['error']}")
    return result["pu_code"], result["pd_code"]


def isolated_margin(time, buf_in, first, ui, bits, trip):
    """Smallest distance of buf_in past TRIP over the isolated bits of BITS, in volts.

    Bit k starts at FIRST + k*UI at buf_in. An isolated one counts by its highest point above TRIP,
    an isolated zero by its lowest point below it, each over its bit and a quarter UI either side.
    """
    bits = np.asarray(bits, dtype=int)
    margins = []
    for index in range(1, bits.size - 1):
        if bits[index - 1] == bits[index] or bits[index + 1] == bits[index]:
            continue
        window = (time >= first + (index - 0.25) * ui) & (time <= first + (index + 1.25) * ui)
        if not np.any(window):
            raise measure.MeasureError(f"the waveform does not reach bit {index}")
        margins.append(buf_in[window].max() - trip if bits[index] else trip - buf_in[window].min())
    if not margins:
        raise measure.MeasureError("the pattern holds no isolated bit")
    return float(min(margins))


def driver_run_test(corner, trips, pad_to_out, codes):
    """Wrong bits of DRIVER_PATTERN from the TX driver at CODES and at each weaker step.

    TRIPS holds (label, NMOS offset of the first stage, the trip point it gives). Each case is
    sampled at the bit centre plus the delay from the source to its own RX pad crossings plus
    PAD_TO_OUT, the pad-to-output delay of the nominal case, so it is sampled where the nominal
    case is. Returns (errors, bits checked, {case name: errors}, {case name: isolated margin}).
    """
    ui, start = corner.ui, pattern_start(corner.ui)
    edges = source_edges(start, ui, DRIVER_PATTERN)
    sent = np.array(DRIVER_PATTERN[:-2])
    errors, checked, cases, margins = 0, 0, {}, {}
    for step in WEAKER_STEPS:
        pair = (codes[0] - step, codes[1] - step)
        for label, offset, trip in trips:
            name = f"driver_pu{pair[0]}_pd{pair[1]}_{label}"
            time, case = run_case(corner, name, DRIVER_PATTERN, shift=offset, driver=pair)
            pad_rise, pad_fall = rise_fall_delays(time, case["pad"], corner.vddq / 2, edges)
            pad_delay = (pad_rise + pad_fall) / 2
            got = sample_bits(time, case["out"], corner.vdd / 2, start + ui / 2 + pad_delay + pad_to_out, ui, sent.size)
            cases[name] = int(np.count_nonzero(got != sent))
            margins[name] = isolated_margin(time, case["buf_in"], start + EDGE_PS * 0.5e-12 + pad_delay, ui,
                                            sent, trip)
            errors += cases[name]
            checked += sent.size
    return errors, checked, cases, margins


def offsets_and_nominal(corner):
    """Trip point, trip sigma, the 3-sigma NMOS offset and the trip points it gives, and the nominal case.

    Returns (trip, mismatch() result, offset, (raised trip, lowered trip), time, waves, nominal_levels(),
    delay), the delay being the mean of the median rise and fall delays from the source to buf_out.
    """
    nominal = tripmod.trip_point("trip")
    spread = mismatch()
    sigma = spread["sigma"]
    print(f"trip sigma: {1e3 * sigma:.2f} mV from {MISMATCH_SEEDS} seeded stages, {1e3 * spread['linear']:.2f} mV "
          f"linear from sensitivities of {spread['sensitivities'][0]:+.3f} (NMOS) and {spread['sensitivities'][1]:+.3f} (PMOS)")
    shift = shift_for(3 * sigma)
    shifted = tripmod.trip_points([(shift, 0.0), (-shift, 0.0)], "trip_shifted")
    print(f"trip shifts applied: {1e3 * (shifted[0] - nominal):+.1f} mV and {1e3 * (shifted[1] - nominal):+.1f} mV "
          f"(NMOS offset {1e3 * shift:.1f} mV)")

    # Nominal case: runs, PRBS7 and clock levels, delays
    time, waves = run_case(corner, "nominal", NOMINAL)
    levels = nominal_levels(time, waves, corner, nominal)
    delay = (levels["source_rise_delay"] + levels["source_fall_delay"]) / 2
    return nominal, spread, shift, shifted, time, waves, levels, delay


def body():
    corner = simulate.corner()
    nominal, spread, shift, _, time, waves, levels, delay = offsets_and_nominal(corner)
    sigma = spread["sigma"]
    start = pattern_start(corner.ui)
    first_centre = start + corner.ui / 2 + delay
    sent = np.array(NOMINAL[:-2])
    nominal_errors = int(np.count_nonzero(sample_bits(time, waves["out"], corner.vdd / 2, first_centre,
                                                      corner.ui, sent.size) != sent))

    # Run test at both trip offsets
    sent = np.array(PATTERN[:-2])
    errors, checked = 0, 0
    for name, offset in (("run_plus", shift), ("run_minus", -shift)):
        time_case, case = run_case(corner, name, shift=offset)
        got = sample_bits(time_case, case["out"], corner.vdd / 2, first_centre, corner.ui, sent.size)
        errors += int(np.count_nonzero(got != sent))
        checked += sent.size

    # Start-high case
    time_case, case = run_case(corner, "start_high", start_high=True)
    if measure.sample(time_case, case["out"], [RESET_PS * 0.25e-12])[0] < corner.vdd / 2:
        raise BenchError("the start-high case did not start latched high")
    got = sample_bits(time_case, case["out"], corner.vdd / 2, first_centre, corner.ui, sent.size)
    start_high_errors = int(np.count_nonzero(got != sent))

    small = small_signal(corner)
    print(f"high state at DC: buf_in {1e3 * small['held_high']:.1f} mV")
    if small["held_high"] < nominal:
        raise BenchError("the high-state operating point lies below the trip point")

    plain = tripmod.plain_inverter_trip("trip_plain")

    def millivolts(key):
        return 1e3 * levels[key]

    return {
        "run_errors": errors,
        "bits_checked": checked,
        "start_high_errors": start_high_errors,
        "nominal_errors": nominal_errors,
        "trip_mv": 1e3 * nominal,
        "trip_sigma_mv": 1e3 * sigma,
        "trip_sigma_linear_mv": 1e3 * spread["linear"],
        "trip_sigma_ratio": sigma / spread["linear"],
        "trip_sensitivity_n": spread["sensitivities"][0],
        "trip_sensitivity_p": spread["sensitivities"][1],
        "level_low_mv": millivolts("runs_low"),
        "level_high_mv": millivolts("runs_high"),
        "zero_run_undershoot_mv": millivolts("zero_run_undershoot"),
        "zero_run_floor_mv": millivolts("zero_run_floor"),
        "one_run_drift_mv": millivolts("one_run_drift"),
        "high_margin_mv": 1e3 * (levels["runs_high"] - nominal),
        "low_margin_mv": 1e3 * (nominal - levels["runs_low"]),
        "prbs_zero_top_mv": millivolts("prbs_zero_top"),
        "prbs_one_bottom_mv": millivolts("prbs_one_bottom"),
        "prbs_middle_mv": millivolts("prbs_middle"),
        "prbs_high_margin_mv": 1e3 * (levels["prbs_one_bottom"] - nominal),
        "prbs_low_margin_mv": 1e3 * (nominal - levels["prbs_zero_top"]),
        "trip_offset_mv": millivolts("trip_offset"),
        "clock_low_mv": millivolts("clock_low"),
        "clock_high_mv": millivolts("clock_high"),
        "clock_middle_offset_mv": 1e3 * ((levels["clock_low"] + levels["clock_high"]) / 2 - levels["prbs_middle"]),
        "clock_drift_mv": millivolts("clock_drift"),
        "coupling_ratio": small["coupling"],
        "holder_tau_ps": 1e12 * small["tau"],
        "static_current_ua": 1e6 * small["current"],
        "pad_cap_ff": 1e15 * small["pad_cap"],
        "rise_delay_ps": 1e12 * levels["rise_delay"],
        "fall_delay_ps": 1e12 * levels["fall_delay"],
        "rise_minus_fall_ps": 1e12 * (levels["rise_delay"] - levels["fall_delay"]),
        "delay_ps": 1e12 * delay,
        "plain_trip_mv": 1e3 * plain,
        "plain_high_margin_mv": 1e3 * (levels["runs_high"] - plain),
        "plain_low_margin_mv": 1e3 * (plain - levels["runs_low"]),
    }


if __name__ == "__main__":
    simulate.bench_main("frontend", body, errors=(tripmod.TripError, measure.MeasureError, BenchError, zq.ZqError))
