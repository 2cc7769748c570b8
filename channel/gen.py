#!/usr/bin/env python3
"""Generate channel/channel.sp, the RLGC ladder model of the 3 mm interposer line."""

import argparse
import os
import sys
from pathlib import Path

# One thread for ngspice and BLAS, as every run on these machines
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402
from scipy.optimize import nnls  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import simulate  # noqa: E402

NETLIST = ROOT / "channel" / "channel.sp"
RUN_FOLDER = ROOT / "build" / "channel"

# Line, per mm. L, Lm and C are the values at 8 GHz, where the loss is fitted.
LENGTH_MM = 3.0
SECTIONS = 30
L_SELF = 0.40e-9
L_MUTUAL = 0.04e-9
C_SELF = 170e-15
C_MUTUAL = 10e-15
R_DC = 5.5
LOSS_TANGENT = 0.01
REFERENCE_HZ = 8e9

# Fit target
TARGET_LOSS_DB = 2.5
SKIN_START = 3.45
SKIN_DIGITS = 4

# Ladder branch corners. The skin corners span 1.5 to 150 GHz, so R(f) follows its target
# within 0.2 % from DC to 60 GHz. The dielectric corners give tan(delta) within 7 %.
SKIN_CORNERS_HZ = (1.5e9, 5e9, 15e9, 50e9, 150e9)
DIELECTRIC_CORNERS_HZ = (0.1e9, 1e9, 10e9, 100e9)
FIT_BAND_HZ = np.logspace(8, np.log10(60e9), 300)

PORT_OHM = 50.0
PAD_F = 120e-15
UI_S = 62.5e-12
SWING_V = 0.3
EDGE_S = 15e-12

# AC sweep for the pulse check: 25 MHz steps to 100 GHz, so a 40 ns window
SWEEP_STEP_HZ = 25e6
SWEEP_POINTS = 4000

LINES = ("a1", "v", "a2")


class ChannelError(RuntimeError):
    pass


# Line parameters

def outer_mutual():
    """Lm between the aggressors, two pitches apart, from wires over a ground plane.

    There Lm(s) = mu0/(4 pi) ln(1 + (2h/s)^2), and h is fitted to Lm at one pitch. The aggressors'
    coupling capacitance is screened by the victim between them and is left out."""
    mu_over_4pi = 1e-10
    image_ratio = np.exp(L_MUTUAL / mu_over_4pi) - 1
    return mu_over_4pi * np.log(1 + image_ratio / 2 ** 2)


def skin_resistance(frequency, skin):
    """R(f) per mm: Rdc at low frequency, skin * sqrt(f in GHz) well above the onset."""
    return (R_DC ** 4 + skin ** 4 * (np.asarray(frequency) / 1e9) ** 2) ** 0.25


def skin_branches(skin):
    """Parallel R-L branches in series with Rdc, fitted to R(f). Returns [(R, L)] per mm."""
    corners = np.array(SKIN_CORNERS_HZ)
    ratio = (FIT_BAND_HZ[:, None] / corners[None, :]) ** 2
    basis = ratio / (1 + ratio)
    target = skin_resistance(FIT_BAND_HZ, skin)
    excess = target - R_DC
    weight = 1 / target
    resistances, _ = nnls(basis * weight[:, None], excess * weight)
    return [(r, r / (2 * np.pi * fc)) for r, fc in zip(resistances, corners) if r > 1e-6]


def branch_impedance(branches, frequency):
    omega = 2j * np.pi * np.asarray(frequency)
    return sum(r * omega * l / (r + omega * l) for r, l in branches)


def dielectric_branches(capacitance):
    """Series R-C shunt branches giving G = w C tan(delta). Returns (C_inf, [(R, C)]) per mm.

    C_inf is set so the total capacitance at 8 GHz is exactly CAPACITANCE."""
    corners = np.array(DIELECTRIC_CORNERS_HZ)
    omega = 2 * np.pi * FIT_BAND_HZ
    ratio = FIT_BAND_HZ[:, None] / corners[None, :]
    basis = omega[:, None] * ratio / (1 + ratio ** 2) / (omega * capacitance * LOSS_TANGENT)[:, None]
    capacitances, _ = nnls(basis, np.ones_like(FIT_BAND_HZ))
    branches = [(1 / (2 * np.pi * fc * c), c) for c, fc in zip(capacitances, corners) if c > 0]
    omega_ref = 2j * np.pi * REFERENCE_HZ
    dispersive = sum((c / (1 + omega_ref * r * c)).real for r, c in branches)
    return capacitance - dispersive, branches


def line_parameters(skin):
    """Per-mm values that go into the ladder for a given skin coefficient."""
    skin_set = skin_branches(skin)
    internal = branch_impedance(skin_set, REFERENCE_HZ).imag / (2 * np.pi * REFERENCE_HZ)
    return {
        "skin": skin,
        "skin_branches": skin_set,
        "l_internal_8g": internal,
        "l_internal_dc": sum(l for _, l in skin_set),
        "l_external": L_SELF - internal,
        "coupling": L_MUTUAL / (L_SELF - internal),
        "outer_coupling": outer_mutual() / (L_SELF - internal),
    }


# Netlist

def value(number):
    return f"{number:.6g}"


def scaled(number, scale):
    return f"{{{value(number)}*{scale}}}"


class Writer:
    def __init__(self, parameters, section_mm, ports):
        self.p = parameters
        self.dx = section_mm
        self.ports = ports
        self.lines = []

    def node(self, line, index):
        if index == 0:
            return self.ports[line][0]
        if index == SECTIONS:
            return self.ports[line][1]
        return f"{line}_{index}"

    def add(self, text):
        self.lines.append(text)

    def series(self, line, index):
        dx, p = self.dx, self.p
        start, end = self.node(line, index - 1), self.node(line, index)
        self.add(f"R{line}_{index} {start} {line}_{index}_r {scaled(R_DC * dx, 'res_scale')}")
        branches = p["skin_branches"]
        after_l = f"{line}_{index}_l" if branches else end
        self.add(f"L{line}_{index} {line}_{index}_r {after_l} {value(p['l_external'] * dx)}")
        node = after_l
        for k, (r, l) in enumerate(branches, 1):
            nxt = end if k == len(branches) else f"{line}_{index}_s{k}"
            self.add(f"R{line}_{index}_s{k} {node} {nxt} {scaled(r * dx, 'res_scale')}")
            self.add(f"L{line}_{index}_s{k} {node} {nxt} {value(l * dx)}")
            node = nxt

    def shunt(self, line, index, capacitance, share):
        c_inf, branches = dielectric_branches(capacitance)
        length = self.dx * share
        node = self.node(line, index)
        self.add(f"C{line}_{index} {node} 0 {scaled(c_inf * length, 'cap_scale')}")
        for k, (r, c) in enumerate(branches, 1):
            self.add(f"R{line}_{index}_d{k} {node} {line}_{index}_d{k} {scaled(r / length, 'res_scale')}")
            self.add(f"C{line}_{index}_d{k} {line}_{index}_d{k} 0 {scaled(c * length, 'cap_scale')}")


def ladder(ports, ground, couplings, parameters, outer=None):
    """Sections for the lines in PORTS, with per-mm ground capacitance GROUND and coupled pairs.

    OUTER names a pair coupled only magnetically."""
    writer = Writer(parameters, LENGTH_MM / SECTIONS, ports)
    lines = list(ports)
    for index in range(SECTIONS + 1):
        share = 0.5 if index in (0, SECTIONS) else 1.0
        for line in lines:
            writer.shunt(line, index, ground[line], share)
        for first, second in couplings:
            writer.add(f"C{first}{second}_{index} {writer.node(first, index)} {writer.node(second, index)} "
                       f"{scaled(C_MUTUAL * writer.dx * share, 'cap_scale')}")
        if index == 0:
            continue
        for line in lines:
            writer.series(line, index)
        for first, second in couplings:
            writer.add(f"K{first}{second}_{index} L{first}_{index} L{second}_{index} "
                       f"{value(parameters['coupling'])}")
        if outer:
            first, second = outer
            writer.add(f"K{first}{second}_{index} L{first}_{index} L{second}_{index} "
                       f"{value(parameters['outer_coupling'])}")
    return writer.lines


def netlist(skin):
    p = line_parameters(skin)
    head = [
        "* Generated by channel/gen.py from its line parameters and loss fit. Do not edit by hand.",
        f"* 3 mm interposer line, {SECTIONS} RLGC sections, per mm at 8 GHz: "
        f"L {L_SELF * 1e9:.2f} nH, C {C_SELF * 1e15:.0f} fF, Lm {L_MUTUAL * 1e9:.2f} nH, "
        f"Cm {C_MUTUAL * 1e15:.0f} fF",
        f"* R(f)^4 = Rdc^4 + (ks^2 f)^2 with Rdc {R_DC} ohm/mm, tan(delta) {LOSS_TANGENT}",
        f"* fitted skin coefficient ks = {skin:.{SKIN_DIGITS}f} ohm/mm/sqrt(GHz), "
        f"victim |S21| {TARGET_LOSS_DB} dB at 8 GHz between 50 ohm ports",
        f"* R at 8 GHz {skin_resistance(REFERENCE_HZ, skin):.3f} ohm/mm, external L "
        f"{p['l_external'] * 1e9:.4f} nH/mm, internal L {p['l_internal_dc'] * 1e9:.4f} nH/mm at DC "
        f"and {p['l_internal_8g'] * 1e9:.4f} nH/mm at 8 GHz",
        f"* The aggressors, 12 um apart, share Lm {outer_mutual() * 1e9:.4f} nH/mm and no capacitance.",
        "* Every R is scaled by res_scale and every C by cap_scale, which the bench defines.",
        "",
    ]
    coupled = [".subckt channel_coupled a1_near v_near a2_near a1_far v_far a2_far"]
    ports = {line: (f"{line}_near", f"{line}_far") for line in LINES}
    ground = {"a1": C_SELF - C_MUTUAL, "v": C_SELF - 2 * C_MUTUAL, "a2": C_SELF - C_MUTUAL}
    coupled += ladder(ports, ground, [("a1", "v"), ("v", "a2")], p, outer=("a1", "a2"))
    coupled += [".ends channel_coupled", ""]
    single = [".subckt channel_single near far"]
    single += ladder({"s": ("near", "far")}, {"s": C_SELF}, [], p)
    single += [".ends channel_single", ""]
    return "\n".join(head + coupled + single)


# Benches

def deck(title, channel, body, analysis, saves, scales=(1, 1)):
    return "\n".join([
        title,
        f".param res_scale={scales[0]:g} cap_scale={scales[1]:g}",
        channel,
        *body,
        ".options noacct",
        f".save {' '.join(saves)}",
        analysis,
        ".control",
        "set num_threads=1",
        ".endc",
        ".end",
        "",
    ])


def port_bench(driven, prefix, source):
    """One coupled channel with every port at 50 ohm and the near end of DRIVEN fed by SOURCE."""
    body = [f"X{prefix} {prefix}a1n {prefix}vn {prefix}a2n {prefix}a1f {prefix}vf {prefix}a2f channel_coupled",
            f"V{prefix} {prefix}src 0 {source}",
            f"R{prefix}_src {prefix}src {prefix}{driven}n {value(PORT_OHM)}"]
    for line in LINES:
        for end in "nf":
            if (line, end) != (driven, "n"):
                body.append(f"R{prefix}{line}{end} {prefix}{line}{end} 0 {value(PORT_OHM)}")
    return body


def ac_sweep(channel, analysis, folder, name, scales=(1, 1)):
    """Victim thru and aggressor a1 crosstalk, in one run. Returns (f, S11, S21, NEXT, FEXT)."""
    body = port_bench("v", "t", "dc 0 ac 1") + port_bench("a1", "x", "dc 0 ac 1")
    saves = ["v(tvn)", "v(tvf)", "v(xvn)", "v(xvf)"]
    text = deck("* channel ports", channel, body, analysis, saves, scales)
    _, raw = simulate.run(text, name, folder=folder)
    plot = ac_plot(simulate.read_raw(raw), saves)
    frequency = np.real(plot["frequency"])
    return (frequency, 2 * plot["v(tvn)"] - 1, 2 * plot["v(tvf)"],
            2 * plot["v(xvn)"], 2 * plot["v(xvf)"])


def ac_plot(plots, names):
    for plot in plots:
        if "frequency" in plot and all(name in plot for name in names):
            return plot
    raise ChannelError(f"no AC plot holds {', '.join(names)}")


def loss_at_8g(channel, folder, scales=(1, 1)):
    frequency, _, s21, _, _ = ac_sweep(channel, f".ac lin 1 {REFERENCE_HZ:g} {REFERENCE_HZ:g}",
                                       folder, "channel_fit", scales)
    return loss_db(frequency, s21, REFERENCE_HZ)


def sweep(channel, folder):
    return ac_sweep(channel, f".ac lin {SWEEP_POINTS} {SWEEP_STEP_HZ:g} {SWEEP_STEP_HZ * SWEEP_POINTS:g}",
                    folder, "channel_sweep")


def pulse_source(amplitude=1.0, delay=50e-12):
    width = UI_S - EDGE_S
    return f"pulse(0 {amplitude:g} {delay:g} {EDGE_S:g} {EDGE_S:g} {width:g} 1)"


def pulse_transient(channel, folder, stop=1.5e-9):
    """Victim pulse at the far end between 50 ohm ports. Returns (time, v_far)."""
    body = port_bench("v", "t", pulse_source())
    saves = ["v(tvf)"]
    text = deck("* channel pulse", channel, body, f".tran 0.1p {stop:g} 0 0.25p", saves)
    _, raw = simulate.run(text, "channel_pulse", folder=folder)
    plot = transient_plot(simulate.read_raw(raw), saves)
    return plot["time"], np.real(plot["v(tvf)"])


def transient_plot(plots, names):
    for plot in plots:
        if "time" in plot and all(name in plot for name in names):
            return plot
    raise ChannelError(f"no transient plot holds {', '.join(names)}")


NEIGHBOURS = ("quiet", "alike", "opposite")


def step_transient(channel, folder, neighbours, stop=1.0e-9, delay=20e-12):
    """Victim step 0 to 0.3 V through 50 ohm, pads at both ends, far ends open."""
    rise = f"pulse(0 {SWING_V:g} {delay:g} {EDGE_S:g} {EDGE_S:g} 1 2)"
    fall = f"pulse({SWING_V:g} 0 {delay:g} {EDGE_S:g} {EDGE_S:g} 1 2)"
    aggressor = {"quiet": "dc 0", "alike": rise, "opposite": fall}[neighbours]
    body = ["Xline a1_pad v_pad a2_pad a1_rx v_rx a2_rx channel_coupled"]
    for line in LINES:
        body.append(f"V{line} {line}_src 0 {rise if line == 'v' else aggressor}")
        body.append(f"R{line} {line}_src {line}_pad {value(PORT_OHM)}")
        body.append(f"C{line}_tx {line}_pad 0 {scaled(PAD_F, 'cap_scale')}")
        body.append(f"C{line}_rx {line}_rx 0 {scaled(PAD_F, 'cap_scale')}")
    saves = ["v(v_rx)"]
    text = deck(f"* channel far-end step, {neighbours} neighbours", channel, body,
                f".tran 0.1p {stop:g} 0 0.5p", saves)
    _, raw = simulate.run(text, f"channel_step_{neighbours}", folder=folder)
    plot = transient_plot(simulate.read_raw(raw), saves)
    return plot["time"], np.real(plot["v(v_rx)"])


# Measurements

def checked(name, *arrays):
    """Arrays as numpy, all the same non-zero length, finite, or ChannelError."""
    result = []
    for array in arrays:
        if array is None:
            raise ChannelError(f"{name}: an input is missing")
        array = np.asarray(array)
        if array.ndim != 1 or array.size == 0:
            raise ChannelError(f"{name}: an input is empty or not a 1-D array")
        if not np.all(np.isfinite(array)):
            raise ChannelError(f"{name}: an input holds NaN or infinity")
        result.append(array)
    if len({array.size for array in result}) > 1:
        raise ChannelError(f"{name}: inputs differ in length")
    return result


def loss_db(frequency, s21, at):
    """Insertion loss in dB at frequency AT, interpolated in dB between sweep points."""
    frequency, s21 = checked("loss_db", frequency, s21)
    if np.any(np.diff(frequency) <= 0):
        raise ChannelError("loss_db: frequencies do not rise")
    if not frequency[0] <= at <= frequency[-1]:
        raise ChannelError(f"loss_db: {at:g} Hz is outside the sweep")
    if np.any(np.abs(s21) == 0):
        raise ChannelError("loss_db: |S21| is zero")
    return float(np.interp(at, frequency, -20 * np.log10(np.abs(s21))))


def peak(time, voltage):
    """Largest excursion from zero as (time, value), keeping its sign."""
    time, voltage = checked("peak", time, voltage)
    index = int(np.argmax(np.abs(voltage)))
    return float(time[index]), float(voltage[index])


def crossing(time, voltage, level):
    """First time VOLTAGE passes LEVEL, linearly interpolated."""
    time, voltage = checked("crossing", time, voltage)
    sign = np.sign(voltage - level)
    for index in np.nonzero((sign[1:] != sign[:-1]) & (sign[:-1] != 0))[0]:
        t0, t1, v0, v1 = time[index], time[index + 1], voltage[index], voltage[index + 1]
        return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    raise ChannelError(f"crossing: the waveform never passes {level:g}")


def level_at(time, voltage, at):
    time, voltage = checked("level_at", time, voltage)
    if not time[0] <= at <= time[-1]:
        raise ChannelError(f"level_at: {at:g} s is outside the waveform")
    return float(np.interp(at, time, voltage))


def rms_error(time, voltage, reference_time, reference):
    """RMS of VOLTAGE minus REFERENCE, the reference interpolated onto TIME."""
    time, voltage = checked("rms_error", time, voltage)
    reference_time, reference = checked("rms_error", reference_time, reference)
    if time[0] < reference_time[0] or time[-1] > reference_time[-1]:
        raise ChannelError("rms_error: the reference does not cover the waveform")
    difference = voltage - np.interp(time, reference_time, reference)
    return float(np.sqrt(np.mean(difference ** 2)))


def trapezoid_spectrum(frequency, amplitude, width, edge, delay):
    """Fourier transform of a trapezoid pulse with WIDTH at half height and equal EDGE times."""
    centre = delay + edge / 2 + width / 2
    return (amplitude * width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-2j * np.pi * frequency * centre))


def fft_pulse(frequency, s21, amplitude=1.0, delay=50e-12, step=0.25e-12):
    """Far-end pulse between 50 ohm ports from S21, extrapolated to DC with scikit-rf."""
    import skrf

    frequency, s21 = checked("fft_pulse", frequency, s21)
    spacing = np.diff(frequency)
    if not np.allclose(spacing, spacing[0], rtol=1e-6) or not np.isclose(frequency[0], spacing[0], rtol=1e-6):
        raise ChannelError("fft_pulse: the sweep must be linear and start at one step")
    s = np.zeros((frequency.size, 2, 2), dtype=complex)
    s[:, 1, 0] = s[:, 0, 1] = s21
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=PORT_OHM)
    network = network.extrapolate_to_dc(kind="linear")
    transfer = network.s[:, 1, 0]
    df = spacing[0]
    count = int(round(1 / (df * step)))
    bins = count // 2 + 1
    full = np.zeros(bins, dtype=complex)
    full[:transfer.size] = transfer
    full[0] = full[0].real
    grid = np.arange(bins) * df
    # The source drives through 50 ohm, so the far-end voltage is S21/2 of its open-circuit value.
    spectrum = full * trapezoid_spectrum(grid, amplitude, UI_S, EDGE_S, delay) / 2
    voltage = np.fft.irfft(spectrum, n=count) * count * df
    return np.arange(count) * step, voltage


def single_loss_at_8g(channel, folder):
    body = ["Xline near far channel_single",
            "Vs src 0 dc 0 ac 1",
            f"Rs src near {value(PORT_OHM)}",
            f"Rl far 0 {value(PORT_OHM)}"]
    text = deck("* strobe line ports", channel, body,
                f".ac lin 1 {REFERENCE_HZ:g} {REFERENCE_HZ:g}", ["v(far)"])
    _, raw = simulate.run(text, "channel_single", folder=folder)
    plot = ac_plot(simulate.read_raw(raw), ["v(far)"])
    return loss_db(np.real(plot["frequency"]), 2 * plot["v(far)"], REFERENCE_HZ)


def far_end_steps(channel, folder):
    """First far-end step for each neighbour case, sampled one UI after the quiet 50 % crossing.

    Also returns the sample time and the largest difference of each case from quiet."""
    waves = {name: step_transient(channel, folder, name) for name in NEIGHBOURS}
    time, quiet = waves["quiet"]
    at = crossing(time, quiet, SWING_V / 2) + UI_S
    steps = {name: level_at(t, v, at) for name, (t, v) in waves.items()}
    deviation = {name: peak(time, np.interp(time, t, v) - quiet)[1] for name, (t, v) in waves.items()}
    return steps, at, deviation


def pulse_agreement(channel, folder):
    """Ladder transient against the FFT of its S21: (peak error, RMS error), both over the peak."""
    frequency, _, s21, _, _ = sweep(channel, folder)
    time, voltage = pulse_transient(channel, folder)
    reference_time, reference = fft_pulse(frequency, s21)
    keep = reference_time <= time[-1] + 1e-12
    _, ladder_peak = peak(time, voltage)
    _, fft_peak = peak(reference_time[keep], reference[keep])
    error = rms_error(time, voltage, reference_time[keep], reference[keep])
    return (ladder_peak - fft_peak) / fft_peak, error / abs(fft_peak), fft_peak


# Fit

def fit(folder):
    """Skin coefficient that puts the victim at the target loss, by secant on ngspice AC runs."""
    def error(skin):
        return loss_at_8g(netlist(skin), folder) - TARGET_LOSS_DB

    previous, current = SKIN_START, SKIN_START * 0.97
    error_previous, error_current = error(previous), error(current)
    for _ in range(20):
        if abs(error_current) < 1e-6:
            break
        if error_current == error_previous:
            raise ChannelError("fit: the loss does not move with the skin coefficient")
        following = current - error_current * (current - previous) / (error_current - error_previous)
        previous, error_previous = current, error_current
        current, error_current = following, error(following)
    else:
        raise ChannelError(f"fit: no convergence, {error_current:+.4f} dB off after 20 runs")
    if not 0 < current < 10:
        raise ChannelError(f"fit: skin coefficient {current:g} is not physical")
    return round(current, SKIN_DIGITS)


# Report and plot

def report(channel, folder):
    frequency, s11, s21, near, far = ac_sweep(channel, f".ac lin 1 {REFERENCE_HZ:g} {REFERENCE_HZ:g}",
                                               folder, "channel_report")
    steps, at, deviation = far_end_steps(channel, folder)
    peak_error, rms, fft_peak = pulse_agreement(channel, folder)
    lines = [
        f"victim |S21| at 8 GHz        {loss_db(frequency, s21, REFERENCE_HZ):.3f} dB",
        f"strobe line |S21| at 8 GHz   {single_loss_at_8g(channel, folder):.3f} dB",
        f"victim |S11| at 8 GHz        {20 * np.log10(abs(s11[0])):.2f} dB",
        f"NEXT from a1 at 8 GHz        {20 * np.log10(abs(near[0])):.2f} dB",
        f"FEXT from a1 at 8 GHz        {20 * np.log10(abs(far[0])):.2f} dB",
        f"pulse peak (FFT of S21)      {fft_peak * 1e3:.1f} mV for a 1 V source",
        f"pulse peak, ladder vs FFT    {peak_error * 100:+.2f} %",
        f"pulse RMS error / peak       {rms * 100:.3f} %",
        f"far-end step sampled at      {at * 1e12:.1f} ps",
    ]
    for name, level in steps.items():
        lines.append(f"far-end step, {name:9s}     {level * 1e3:.1f} mV ({level / steps['quiet'] * 100:.1f} % of quiet), "
                     f"largest difference from quiet {deviation[name] * 1e3:+.1f} mV")
    for scales in ((0.85, 0.85), (1.15, 1.15), (1.15, 0.85), (0.85, 1.15)):
        lines.append(f"victim loss at res_scale {scales[0]}, cap_scale {scales[1]}: "
                     f"{loss_at_8g(channel, folder, scales):.3f} dB")
    return "\n".join(lines)


def plot(channel, folder, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency, _, s21, near, far = sweep(channel, folder)
    keep = (frequency >= 0.1e9) & (frequency <= 20e9)
    gigahertz = frequency[keep] / 1e9
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.plot(gigahertz, 20 * np.log10(np.abs(s21[keep])), label="victim insertion loss")
    axes.plot(gigahertz, 20 * np.log10(np.abs(near[keep])), label="NEXT, one aggressor")
    axes.plot(gigahertz, 20 * np.log10(np.abs(far[keep])), label="FEXT, one aggressor")
    axes.axvline(8, color="grey", linewidth=0.8, linestyle=":")
    axes.set_xscale("log")
    axes.set_xlim(0.1, 20)
    axes.set_ylim(-80, 2)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("dB, 50 ohm ports")
    axes.set_title("channel/channel.sp, victim loss and crosstalk, ngspice AC at res_scale = cap_scale = 1\n"
                   "made by python3 channel/gen.py --plot doc/channel_loss.png", fontsize=8)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--check", action="store_true", help="refit and compare with channel.sp, writing nothing")
    parser.add_argument("--plot", metavar="PNG", help="plot loss and crosstalk of channel.sp, writing nothing else")
    parser.add_argument("--report", action="store_true", help="print the figures of channel.sp")
    parser.add_argument("--folder", default=str(RUN_FOLDER), help="where the ngspice runs go")
    arguments = parser.parse_args()
    folder = Path(arguments.folder)

    if arguments.plot or arguments.report:
        if not NETLIST.is_file():
            raise SystemExit(f"{NETLIST} is missing; run channel/gen.py first")
        channel = NETLIST.read_text()
        if arguments.plot:
            plot(channel, folder, arguments.plot)
        if arguments.report:
            print(report(channel, folder))
        return

    skin = fit(folder)
    text = netlist(skin)
    loss = loss_at_8g(text, folder)
    print(f"skin coefficient {skin:.{SKIN_DIGITS}f} ohm/mm/sqrt(GHz), victim loss {loss:.4f} dB at 8 GHz")
    if arguments.check:
        if not NETLIST.is_file() or NETLIST.read_text() != text:
            raise SystemExit(f"{NETLIST} differs from what channel/gen.py writes now")
        print(f"{NETLIST.relative_to(ROOT)} is up to date")
        return
    NETLIST.write_text(text)


if __name__ == "__main__":
    main()
