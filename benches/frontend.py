"""Front-end bench: run test at a 3-sigma trip offset, reset from a latched state, levels and loads."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import measure  # noqa: E402
import simulate  # noqa: E402
import trip as tripmod  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CHANNEL = ROOT / "channel" / "channel.sp"

SIGMA_PER_DEVICE = 0.015
MISMATCH_SEEDS = 64
SEED = 7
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
STATES = ("low", "high")
AC_LOW_HZ = 1e3
AC_HIGH_HZ = 1e10
AC_PROBE_HZ = 1e9
LEVEL_BITS = 8            # bits averaged at the end of each run for the steady levels

# Next stage on buf_out: two samplers, written as two inverters whose gates outweigh the
# samplers' own inputs (0.3 to 0.4 fF each in the sampler bench), so the load errs on the heavy side
SAMPLER_LOAD = """.subckt frontend_load in vdd vss
Nload_p1 out1 in vdd vdd pmos_rvt l=20n nfin=4
Nload_n1 out1 in vss vss nmos_rvt l=20n nfin=4
Nload_p2 out2 in vdd vdd pmos_rvt l=20n nfin=4
Nload_n2 out2 in vss vss nmos_rvt l=20n nfin=4
Cout1 out1 vss {0.3f*cap_scale}
Cout2 out2 vss {0.3f*cap_scale}
.ends"""

# Stand-in for the 3 mm line while channel/channel.sp is missing: 16 ohm, 0.5 pF, 24 sections
LADDER_SECTIONS = 24


class BenchError(RuntimeError):
    pass


def corner():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddq = float(os.environ["SIGNOFF_VDDQ"])
        rate = float(os.environ["SIGNOFF_RATE_GBPS"])
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set; run the bench through signoff") from None
    return vdd, vddq, 1e-9 / rate


def line_text():
    """The victim line, or the stand-in ladder, as a subcircuit named frontend_line."""
    if CHANNEL.is_file():
        return (f'.include "{CHANNEL}"\n.subckt frontend_line near far\n'
                "xline near far channel_single\n.ends"), "channel_single"
    lines = [".subckt frontend_line near far"]
    for index in range(LADDER_SECTIONS):
        left = "near" if index == 0 else f"n{index}"
        right = "far" if index == LADDER_SECTIONS - 1 else f"n{index + 1}"
        lines.append(f"R{index} {left} {right} {{16/{LADDER_SECTIONS}*res_scale}}")
        lines.append(f"C{index} {right} 0 {{0.5p/{LADDER_SECTIONS}*cap_scale}}")
    lines.append(".ends")
    return "\n".join(lines), "RC ladder stand-in"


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
    source_edges = np.sort(np.asarray(source_edges, dtype=float))
    if source_edges.size < 2:
        raise measure.MeasureError("a delay needs a rising and a falling source edge")
    crossings = measure.crossings(time, value, level)
    crossings = crossings[crossings > source_edges[0]]
    if crossings.size != source_edges.size:
        raise measure.MeasureError(f"{crossings.size} output crossings for {source_edges.size} source edges")
    delays = crossings - source_edges
    if np.any(delays <= 0):
        raise measure.MeasureError("an output crossing comes before its source edge")
    return float((np.median(delays[0::2]) + np.median(delays[1::2])) / 2)


def sigma_of_trip(trips):
    trips = np.asarray(trips, dtype=float)
    if trips.size < 8:
        raise measure.MeasureError("a trip sigma needs at least eight samples")
    return float(np.std(trips, ddof=1))


def mismatch_sigma():
    """Trip sigma over fixed seeds, 15 mV per device on both devices of the first stage."""
    generator = np.random.default_rng(SEED)
    offsets = generator.normal(0.0, SIGMA_PER_DEVICE, size=(MISMATCH_SEEDS, 2))
    trips = tripmod.trip_points([tuple(pair) for pair in offsets], "trip_mismatch")
    return sigma_of_trip(trips)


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


def transient_deck(vdd, vddq, ui, line, shift=0.0, start_high=False):
    """Source, line, both pads, the front end and its load, for one trip shift.

    Each case is a deck of its own, because ngspice's operating point failed at the cold
    corners with several copies of the lane in one deck. In the start-high case the block
    starts latched high by .ic and rst is asserted only from 300 ps on.
    """
    start = pattern_start(ui)
    stop = start + (len(PATTERN) + 2) * ui
    source = bit_pwl(PATTERN, start, ui, vddq, EDGE_PS * 1e-12)
    release = RESET_PS * 1e-12
    if start_high:
        assert_at = 0.3 * release
        reset = f"pwl(0 0 {assert_at:.4g} 0 {assert_at + 20e-12:.4g} {vdd} {release - 20e-12:.4g} {vdd} {release:.4g} 0)"
    else:
        reset = f"pwl(0 {vdd} {release - 20e-12:.4g} {vdd} {release:.4g} 0)"
    lines = ["* rx_frontend run test", simulate.header_and_netlist(), line, SAMPLER_LOAD,
             f"vsupply vdd 0 {vdd}", f"vsupplyq vddq 0 {vddq}", f"vdata data 0 {source}",
             f"rsource data near {SOURCE_OHM}",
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
              ".end", ""]
    return "\n".join(lines)


def run_case(vdd, vddq, ui, line, name, **case):
    """Run one transient case and return (time, {'pad', 'buf_in', 'out'} waveforms)."""
    _, raw = simulate.run(transient_deck(vdd, vddq, ui, line, **case), name)
    plot = simulate.read_raw(raw)[0]
    waves = {}
    for key, vector in (("pad", "v(pad)"), ("buf_in", "v(xdut.buf_in)"), ("out", "v(out)")):
        if vector not in plot:
            raise BenchError(f"{name}: the raw file holds no {vector}")
        waves[key] = np.real(plot[vector])
    return plot["time"], waves


def small_signal_deck(vdd, vddq):
    """Operating points and AC runs: coupling and holder impedance in both states, and the pad alone.

    Each copy has supplies of its own so that its static current can be read. A high-state copy
    has its feedback node stage2 pinned at VDD by a bench source, since a nodeset alone did not
    keep the latch high through ngspice's operating-point search. The pinned source carries no
    current at the solution, because stage2 is driven to VDD there anyway.
    """
    lines = ["* rx_frontend small-signal runs", simulate.header_and_netlist(), SAMPLER_LOAD]
    for state in STATES:
        for use in ("couple", "hold"):
            name = f"{use}_{state}"
            lines += [f"vdd_{name} vdd_{name} 0 {vdd}", f"vddq_{name} vddq_{name} 0 {vddq}",
                      f"vrst_{name} rst_{name} 0 0",
                      f"x{name} pad_{name} rst_{name} out_{name} vdd_{name} vddq_{name} 0 rx_frontend",
                      f"xload_{name} out_{name} vdd_{name} 0 frontend_load"]
            if use == "couple":
                lines.append(f"vpad_{name} pad_{name} 0 dc 0 ac 1")
            else:
                lines += [f"vpad_{name} pad_{name} 0 0", f"iprobe_{name} 0 x{name}.buf_in dc 0 ac 1"]
            if state == "high":
                lines.append(f"vpin_{name} x{name}.stage2 0 {vdd}")
    lines += [f"vpad_esd pad_esd 0 dc {vddq / 2:.4g} ac 1", "xpad_esd pad_esd vddq_couple_low 0 pad_esd",
              ".op", f".ac dec 1 {AC_LOW_HZ:.4g} {AC_HIGH_HZ:.4g}", ".end", ""]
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

    OP is the operating-point plot and AC the AC plot of small_signal_deck, as dicts of arrays.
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


def source_edges(start, ui):
    levels = [0] + PATTERN
    return np.array([start + index * ui + EDGE_PS * 0.5e-12
                     for index in range(len(PATTERN)) if levels[index + 1] != levels[index]])


def main():
    vdd, vddq, ui = corner()
    line, line_name = line_text()
    print(f"line: {line_name}")

    nominal = tripmod.trip_point("trip")
    sigma = mismatch_sigma()
    shift = shift_for(3 * sigma)
    shifted = tripmod.trip_points([(shift, 0.0), (-shift, 0.0)], "trip_shifted")
    print(f"trip shifts applied: {1e3 * (shifted[0] - nominal):+.1f} mV and {1e3 * (shifted[1] - nominal):+.1f} mV "
          f"(NMOS offset {1e3 * shift:.1f} mV)")

    start = pattern_start(ui)
    time, nominal_waves = run_case(vdd, vddq, ui, line, "run_nominal")
    delay = edge_delay(time, nominal_waves["out"], vdd / 2, source_edges(start, ui))
    first_centre = start + ui / 2 + delay
    sent = np.array(PATTERN[:-2])

    errors, checked = 0, 0
    for name, offset in (("run_plus", shift), ("run_minus", -shift)):
        time_case, waves = run_case(vdd, vddq, ui, line, name, shift=offset)
        got = sample_bits(time_case, waves["out"], vdd / 2, first_centre, ui, sent.size)
        errors += int(np.count_nonzero(got != sent))
        checked += sent.size

    time_case, waves = run_case(vdd, vddq, ui, line, "start_high", start_high=True)
    if measure.sample(time_case, waves["out"], [RESET_PS * 0.25e-12])[0] < vdd / 2:
        raise BenchError("the start-high case did not start latched high")
    got = sample_bits(time_case, waves["out"], vdd / 2, first_centre, ui, sent.size)
    start_high_errors = int(np.count_nonzero(got != sent))

    buf_in = nominal_waves["buf_in"]
    ones_end = start + RUN_ONES[1] * ui
    zeros_end = start + RUN_ZEROS[1] * ui
    level_high = float(np.mean(measure.sample(time, buf_in, ones_end - ui * (np.arange(LEVEL_BITS) + 0.5))))
    level_low = float(np.mean(measure.sample(time, buf_in, zeros_end - ui * (np.arange(LEVEL_BITS) + 0.5))))

    _, raw = simulate.run(small_signal_deck(vdd, vddq), "small_signal")
    plots = simulate.read_raw(raw)
    op = next((plot for plot in plots if "frequency" not in plot), None)
    ac = next((plot for plot in plots if "frequency" in plot), None)
    if op is None or ac is None:
        raise BenchError("small_signal: the raw file lacks the operating point or the AC run")
    small = small_signal_figures(op, ac)
    print(f"high state at DC: buf_in {1e3 * small['held_high']:.1f} mV")
    if small["held_high"] < nominal:
        raise BenchError("the high-state operating point lies below the trip point")

    plain = tripmod.plain_inverter_trip("trip_plain")

    figures = {
        "run_errors": errors,
        "bits_checked": checked,
        "start_high_errors": start_high_errors,
        "trip_mv": 1e3 * nominal,
        "trip_sigma_mv": 1e3 * sigma,
        "level_low_mv": 1e3 * level_low,
        "level_high_mv": 1e3 * level_high,
        "high_margin_mv": 1e3 * (level_high - nominal),
        "low_margin_mv": 1e3 * (nominal - level_low),
        "coupling_ratio": small["coupling"],
        "holder_tau_ps": 1e12 * small["tau"],
        "static_current_ua": 1e6 * small["current"],
        "pad_cap_ff": 1e15 * small["pad_cap"],
        "delay_ps": 1e12 * delay,
        "plain_trip_mv": 1e3 * plain,
        "plain_high_margin_mv": 1e3 * (level_high - plain),
        "plain_low_margin_mv": 1e3 * (plain - level_low),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (simulate.SimulationError, tripmod.TripError, measure.MeasureError, BenchError) as error:
        print(f"frontend bench failed: {error}", file=sys.stderr)
        sys.exit(1)
