"""Driver bench: ZQ calibration on transistor measurements, then resistance, return loss and edges at its codes."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import measure  # noqa: E402
import simulate  # noqa: E402
import zq  # noqa: E402

TARGET_OHM = 50.0
Z0 = 50.0

SOURCE_OHM = 500          # 4:1 mux output stage seen by the predriver input
CODE_SOURCE_OHM = 1000    # static code bits from the logic
EDGE_PS = 15
UI_PS = 62.5
PATTERN = [0, 1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1]

# Supply grid and local decoupling of the slice in the switching deck (1 to 2 mV of droop)
GRID_OHM = 0.5
DECAP_F = 5e-12

GATES = ["gb", "g0", "g1", "g2", "g3", "g4", "g5"]
AC_POINTS = "dec 40 0.1g 8g"


class BenchError(RuntimeError):
    pass


# Measurements

def resistance(volts, current):
    """Large-signal resistance VOLTS / CURRENT; the current must flow in the direction of the voltage."""
    volts, current = float(volts), float(current)
    if not (np.isfinite(volts) and np.isfinite(current)):
        raise BenchError("resistance: a value is not finite")
    if volts <= 0 or current <= 0:
        raise BenchError(f"resistance: expected a positive voltage and current, got {volts} V and {current} A")
    return volts / current


def best_code(resistances, target=TARGET_OHM):
    """Index of the resistance nearest TARGET, the lower code on a tie."""
    values = np.asarray(resistances, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("best_code: needs a non-empty list of finite resistances")
    return int(np.argmin(np.abs(values - target)))


def farthest(values, target=TARGET_OHM):
    """The value farthest from TARGET, the first one on a tie."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise BenchError("farthest: needs a non-empty list of finite values")
    return float(values[np.argmax(np.abs(values - target))])


def reflection(v_pad, z0=Z0):
    """Reflection at the pad from its AC voltage, with a 1 V source behind Z0 (so v_pad = Z/(Z+Z0))."""
    del z0
    v_pad = np.asarray(v_pad, dtype=complex)
    if v_pad.size == 0 or not np.all(np.isfinite(v_pad)):
        raise BenchError("reflection: no finite pad voltage")
    return 2 * v_pad - 1


def return_loss_db(v_pad):
    """Worst |S11| in dB over the points given."""
    gamma = np.abs(reflection(v_pad))
    return float(20 * np.log10(max(gamma.max(), 1e-12)))


def pad_capacitance(frequency, v_pad, i_pad):
    """Largest capacitance Im(Y)/omega over the band, from the pad voltage and the current into it."""
    frequency = np.real(np.asarray(frequency, dtype=complex))
    v_pad = np.asarray(v_pad, dtype=complex)
    i_pad = np.asarray(i_pad, dtype=complex)
    if frequency.size == 0 or frequency.shape != v_pad.shape or v_pad.shape != i_pad.shape:
        raise BenchError("pad_capacitance: frequency, voltage and current must match in length")
    if np.any(frequency <= 0) or np.any(v_pad == 0):
        raise BenchError("pad_capacitance: needs positive frequencies and a non-zero pad voltage")
    admittance = i_pad / v_pad
    return float(np.max(admittance.imag / (2 * np.pi * frequency)))


def edge_times(time, value, low, high):
    """20 to 80 % transition times of every full edge between LOW and HIGH, as (rises, falls)."""
    if high <= low:
        raise BenchError("edge_times: HIGH must lie above LOW")
    lower, upper = low + 0.2 * (high - low), low + 0.8 * (high - low)
    up_low = measure.crossings(time, value, lower, +1)
    up_high = measure.crossings(time, value, upper, +1)
    down_high = measure.crossings(time, value, upper, -1)
    down_low = measure.crossings(time, value, lower, -1)
    rises = [t_high - t_low for t_low in up_low for t_high in up_high[up_high > t_low][:1]
             if not np.any((down_low > t_low) & (down_low < t_high))]
    falls = [t_low - t_high for t_high in down_high for t_low in down_low[down_low > t_high][:1]
             if not np.any((up_high > t_high) & (up_high < t_low))]
    return np.array(rises), np.array(falls)


def overlap(time, pull_up, pull_down, level):
    """Total time that both gate drives sit above LEVEL, with the time of each crossing interpolated."""
    time, pull_up, pull_down = (np.asarray(values, dtype=float) for values in (time, pull_up, pull_down))
    if time.size < 2 or not time.shape == pull_up.shape == pull_down.shape:
        raise BenchError("overlap: waveforms and time must match")
    above = np.minimum(pull_up, pull_down) - level
    start, end, span = above[:-1], above[1:], np.diff(time)
    inside = np.where((start > 0) & (end > 0), span, 0.0)
    enters, leaves = (start <= 0) & (end > 0), (start > 0) & (end <= 0)
    inside[enters] = span[enters] * end[enters] / (end[enters] - start[enters])
    inside[leaves] = span[leaves] * start[leaves] / (start[leaves] - end[leaves])
    return float(np.sum(inside))


def input_charge(time, current, start, stop):
    """Charge delivered by the input source between START and STOP (ngspice's source current is negative)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError("input_charge: the window lies outside the run")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    return float(-np.trapezoid(np.interp(grid, time, current), grid))


# Deck pieces

def bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


def dut(tag, data, pu_code, pd_code, vdd, esd=True):
    """Predriver and driver fed from sources through real resistance; DATA is a source value."""
    pu = " ".join(f"pu_code{bit}_{tag}" for bit in range(6))
    pd = " ".join(f"pd_code{bit}_{tag}" for bit in range(6))
    gates = " ".join(f"{side}_{gate}_{tag}" for side in ("pu", "pd") for gate in GATES)
    lines = [f"Vin_{tag} in_src_{tag} 0 {data}", f"Rin_{tag} in_src_{tag} in_{tag} {SOURCE_OHM}"]
    for side, code in (("pu", pu_code), ("pd", pd_code)):
        for bit, level in enumerate(bits(code)):
            lines.append(f"V{side}c{bit}_{tag} {side}_src{bit}_{tag} 0 {vdd * level}")
            lines.append(f"R{side}c{bit}_{tag} {side}_src{bit}_{tag} {side}_code{bit}_{tag} {CODE_SOURCE_OHM}")
    lines.append(f"Xpre_{tag} in_{tag} {pu} {pd} {gates} vdd vss tx_predriver")
    lines.append(f"Xdrv_{tag} {gates} pad_{tag} vddq vss tx_driver")
    if esd:
        lines.append(f"Xesd_{tag} pad_{tag} vddq vss pad_esd")
    return lines


def supplies():
    return ["Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}", "Vss vss 0 0"]


def supply_network():
    """Both supplies through a grid resistance onto on-die decoupling, for the switching deck.

    With ideal sources the transient at ff with res_scale and cap_scale at 1.15 stopped on a
    data edge (timestep too small at vdd#branch), because every charge the predriver moves
    lands on the source branch in zero time.
    """
    lines = []
    for net, value in (("vdd", "{vdd}"), ("vddq", "{vddq}")):
        lines += [f"V{net} {net}_src 0 {value}", f"R{net}_grid {net}_src {net} {{{GRID_OHM}*res_scale}}",
                  f"C{net}_decap {net} 0 {{{DECAP_F}*cap_scale}}"]
    return lines + ["Vss vss 0 0"]


def deck(title, body, control=(), ideal_supplies=True):
    lines = [f"* {title}", simulate.header_and_netlist(), *(supplies() if ideal_supplies else []), *body]
    if control:
        lines += [".control", "set num_threads=1", *control, ".endc"]
    return "\n".join([*lines, ".end", ""])


# Resistance and code sweep

def code_resistances(base, legs):
    """Resistance at every code from the base-leg current and each trim leg's own current.

    The pad is held by a source and every gate sits at a rail, so the legs are independent and
    the current at a code is the base current plus the currents of the legs it enables.
    """
    base = float(base)
    legs = np.asarray(legs, dtype=float)
    if legs.shape != (6,) or not np.isfinite(base) or not np.all(np.isfinite(legs)):
        raise BenchError("code_resistances: needs a base current and six leg currents")
    if base <= 0 or np.any(legs <= 0):
        raise BenchError("code_resistances: every leg must add current")
    return np.array([base + sum(legs[bit] for bit in range(6) if (code >> bit) & 1) for code in range(64)])


def sweep_codes(vdd, vddq, check_codes):
    """Pull-up and pull-down resistance at mid-swing at every code, with direct runs at CHECK_CODES."""
    body = dut("s", 0, 0, 0, vdd) + [f"Vpad pad_s 0 {vddq / 2}"]
    singles = [0] + [1 << bit for bit in range(6)]
    control = []
    for state, side in ((vdd, "pu"), (0.0, "pd")):
        control.append(f"alter vin_s dc = {state}")
        for code in singles + list(check_codes):
            for bit, level in enumerate(bits(code)):
                control.append(f"alter v{side}c{bit}_s dc = {vdd * level}")
            control += ["op", f"let {side}_current_{code} = vpad#branch", f"print {side}_current_{code}"]
        for bit in range(6):
            control.append(f"alter v{side}c{bit}_s dc = 0")
    log, _ = simulate.run(deck("driver code sweep", body, control), "driver_sweep")
    values = simulate.measures(log)
    result = {}
    for side, sign in (("pu", 1.0), ("pd", -1.0)):
        current = {}
        for code in singles + list(check_codes):
            key = f"{side}_current_{code}"
            if key not in values:
                raise BenchError(f"the code sweep printed no {key}")
            # Pull-up current flows into the pad source, pull-down current out of it
            current[code] = sign * values[key]
        legs = [current[1 << bit] - current[0] for bit in range(6)]
        total = code_resistances(current[0], legs)
        for code in check_codes:
            if abs(total[code] / current[code] - 1) > 1e-4:
                raise BenchError(f"{side} current at code {code}: {current[code]:.6g} A run, {total[code]:.6g} A summed")
        result[side] = np.array([resistance(vddq / 2, value) for value in total])
    return result


# Return loss and pad capacitance

def small_signal(vdd, vddq, pu_code, pd_code):
    """Worst |S11| with pad_esd, driving high and low with the port at the rail and at mid-swing; driver's own pad capacitance."""
    body, cases = [], []
    for state_name, data in (("high", vdd), ("low", 0.0)):
        rail = vddq if state_name == "high" else 0.0
        for bias_name, bias in (("rail", rail), ("mid", vddq / 2)):
            tag = f"{state_name}_{bias_name}"
            body += dut(tag, data, pu_code, pd_code, vdd)
            body += [f"Vport_{tag} port_{tag} 0 dc {bias} ac 1", f"Rport_{tag} port_{tag} pad_{tag} {Z0}"]
            cases.append(tag)
        tag = f"cap_{state_name}"
        body += dut(tag, data, pu_code, pd_code, vdd, esd=False)
        body += [f"Vport_{tag} port_{tag} 0 dc {rail} ac 1", f"Vsense_{tag} port_{tag} pad_{tag} 0"]
    body.append(f".ac {AC_POINTS}")
    _, raw = simulate.run(deck("driver return loss", body), "driver_ac")
    plot = simulate.read_raw(raw)[-1]
    frequency = plot.get("frequency")
    if frequency is None:
        raise BenchError("the AC run wrote no frequency vector")
    worst = {}
    for tag in cases:
        key = f"v(pad_{tag})"
        if key not in plot:
            raise BenchError(f"the AC run wrote no {key}")
        worst[tag] = return_loss_db(plot[key])
    capacitance = []
    for state_name in ("high", "low"):
        tag = f"cap_{state_name}"
        key_v, key_i = f"v(pad_{tag})", f"i(vsense_{tag})"
        if key_v not in plot or key_i not in plot:
            raise BenchError(f"the AC run wrote no {key_v} or {key_i}")
        capacitance.append(pad_capacitance(frequency, plot[key_v], plot[key_i]))
    return worst, max(capacitance)


# Predriver edges

def data_source(vdd):
    points = [(0.0, 0.0)]
    for index in range(1, len(PATTERN)):
        if PATTERN[index] != PATTERN[index - 1]:
            start = 100 + index * UI_PS
            points += [(start, vdd * PATTERN[index - 1]), (start + EDGE_PS / 0.6, vdd * PATTERN[index])]
    return "pwl(" + " ".join(f"{t:.3f}p {v}" for t, v in points) + ")"


def transient(vdd, vddq):
    """Every leg enabled so each gate switches; the pad sees the line's 50 ohm to mid-swing."""
    body = supply_network()
    body += dut("t", data_source(vdd), 63, 63, vdd)
    body += [f"Vline line 0 {vddq / 2}", f"Rline pad_t line {Z0}"]
    stop = 100 + (len(PATTERN) + 1) * UI_PS
    saves = " ".join([f"v({side}_{gate}_t)" for side in ("pu", "pd") for gate in GATES] + ["v(pad_t)", "v(in_t)", "i(vin_t)"])
    # Gear integration: the trapezoidal rule stalled on a data edge at tt (timestep too small).
    # A 0.5 ps step limit moved the gate edges by 0.02 ps against 0.2 ps at every point of the
    # clean run, in less than half the CPU time.
    body += [f".save {saves}", ".options method=gear maxord=2", f".tran 0.2p {stop:.1f}p 0 0.5p"]
    _, raw = simulate.run(deck("driver predriver edges", body, ideal_supplies=False), "driver_tran")
    plot = simulate.read_raw(raw)[-1]
    time = plot["time"]
    edges, settle = [], 100e-12
    keep = time > settle
    for side in ("pu", "pd"):
        for gate in GATES:
            key = f"v({side}_{gate}_t)"
            if key not in plot:
                raise BenchError(f"the transient wrote no {key}")
            rises, falls = edge_times(time[keep], plot[key][keep], 0.0, vdd)
            if rises.size == 0 or falls.size == 0:
                raise BenchError(f"{key} made no full edge")
            edges += list(rises) + list(falls)
    gate_overlap = overlap(time[keep], plot["v(pu_gb_t)"][keep], plot["v(pd_gb_t)"][keep], 0.3 * vdd)
    pad = plot["v(pad_t)"][keep]
    pad_rises, pad_falls = edge_times(time[keep], pad, pad.min(), pad.max())
    if pad_rises.size == 0 or pad_falls.size == 0:
        raise BenchError("the pad made no full edge")

    # Input capacitance as charge over swing on the first rising input edge
    first = 100e-12 + PATTERN.index(1) * UI_PS * 1e-12
    charge = input_charge(time, plot["i(vin_t)"], first - 5e-12, first + 45e-12)
    return max(edges), gate_overlap, charge / vdd, pad_rises, pad_falls


# Calibration

def calibrations(corner):
    """The logic's search on replica and comparator measurements, with the comparator at +3 and
    -3 sigma of its own offset, then with RZQ open and shorted."""
    replica = zq.measure_replica(corner)
    spread = zq.mismatch(corner)
    figures = {"zq_offset_sigma_mv": 1e3 * spread["sigma"],
               "zq_offset_prediction_error_mv": 1e3 * spread["prediction_error"]}
    for device, value in zip(zq.MISMATCH_DEVICES, spread["sensitivities"]):
        print(f"offset per volt of threshold shift, {device}: {value:+.3f}")

    results = {}
    for label, sigmas in (("plus3", 3.0), ("minus3", -3.0)):
        shifts = dict(zip(zq.MISMATCH_DEVICES, zq.worst_case_shifts(spread["sensitivities"], sigmas)))
        table, autozero, shorted, slope, linearity = zq.trim_table(corner, shifts, f"zq_trim_{label}",
                                                                   source_stepping=True)
        measurement = {"corner": corner, "replica": replica, "thresholds": table, "autozero": autozero,
                       "shorted": shorted, "shifts": shifts}
        result = zq.calibrate(measurement, name=f"zq_cal_{label}")
        if result["error"]:
            raise BenchError(f"calibration at {sigmas:+.0f} sigma flagged error {result['error']} with RZQ at {corner.rzq} ohm")
        figures[f"zq_shorted_turn_errors_{label}"] = int(result["shorted"] != (False, True))
        print(f"{label}: os_code {result['os_code']}, pu_code {result['pu_code']}, pd_code {result['pd_code']}, "
              f"{result['decisions']} decisions, replica check {result['replica_check_mv']:.4f} mV")
        figures[f"zq_untrimmed_offset_{label}_mv"] = -1e3 * float(table[zq.OS_CODES // 2 - 1] + table[zq.OS_CODES // 2]) / 2
        figures[f"zq_residual_{label}_signed_mv"] = result["residual_mv"]
        figures[f"zq_residual_{label}_mv"] = abs(result["residual_mv"])
        # Part of the residual that auto-zero cannot see: the comparator's input current in the
        # source resistances of the sense node and the reference
        figures[f"zq_input_current_offset_{label}_mv"] = 1e3 * float(autozero[result["os_code"]] - table[result["os_code"]])
        figures[f"zq_trim_step_{label}_mv"] = -1e3 * slope
        figures[f"zq_trim_linearity_{label}_mv"] = 1e3 * linearity
        results[label] = (measurement, result)

    # RZQ open and shorted, on the +3 sigma comparator
    measurement = results["plus3"][0]
    image = zq.build_search(simulate.run_folder())
    flagged, unflagged_ends = 0, sum(zq.ended_without_flag(result) for _, result in results.values())
    for label, rzq in (("open", zq.RZQ_OPEN_OHM), ("shorted", zq.RZQ_SHORT_OHM)):
        zq_v, mid_v = zq.replica_voltages(replica, rzq)
        result = zq.run_search(image, replica["reference"], zq_v, mid_v, measurement["thresholds"],
                               measurement["shorted"], f"zq_cal_rzq_{label}")
        print(f"rzq {label}: error {result['error']}, pu_code {result['pu_code']}, pd_code {result['pd_code']}")
        flagged += bool(result["error"])
        unflagged_ends += zq.ended_without_flag(result)
    figures["zq_rzq_faults_flagged"] = flagged
    figures["zq_unflagged_end_codes"] = unflagged_ends
    return results, replica, figures


def main():
    corner = simulate.corner()
    vdd, vddq = corner.vdd, corner.vddq
    results, replica, figures = calibrations(corner)
    pairs = sorted({(result["pu_code"], result["pd_code"]) for _, result in results.values()})
    codes = sorted({code for pair in pairs for code in pair} | {63})

    sweep = sweep_codes(vdd, vddq, codes)
    replica_up, replica_down = zq.replica_resistances(replica)
    worst, capacitance = {}, []
    for pu_code, pd_code in pairs:
        cases, cap = small_signal(vdd, vddq, pu_code, pd_code)
        worst.update({f"{tag} at {pu_code}/{pd_code}": value for tag, value in cases.items()})
        capacitance.append(cap)
    edge, gate_overlap, input_cap, pad_rises, pad_falls = transient(vdd, vddq)

    for tag, value in worst.items():
        print(f"s11 {tag}: {value:.2f} dB")
    print(f"pull-up at codes 0 and 63: {sweep['pu'][0]:.1f} and {sweep['pu'][63]:.1f} ohm")
    print(f"pull-down at codes 0 and 63: {sweep['pd'][0]:.1f} and {sweep['pd'][63]:.1f} ohm")
    print(f"pad 20-80 % edges into 50 ohm to mid-swing, all legs on: rise {1e12 * pad_rises.max():.1f} ps, fall {1e12 * pad_falls.max():.1f} ps")
    print(f"base-leg gates both above 30 % of vdd for {1e12 * gate_overlap:.2f} ps over {len(PATTERN)} bits")

    # Worst over the calibrations: the resistance farthest from 50 ohm
    pull_up = [sweep["pu"][pu_code] for pu_code, _ in pairs]
    pull_down = [sweep["pd"][pd_code] for _, pd_code in pairs]
    tracking = [abs(replica_up[pu_code] * 5 / 24 / sweep["pu"][pu_code] - 1) for pu_code, _ in pairs]
    tracking += [abs(replica_down[pd_code] * 5 / 24 / sweep["pd"][pd_code] - 1) for _, pd_code in pairs]
    for label, (_, result) in results.items():
        figures[f"pu_code_{label}"] = result["pu_code"]
        figures[f"pd_code_{label}"] = result["pd_code"]
        figures[f"os_code_{label}"] = result["os_code"]
    figures.update({
        "pullup_ohm": farthest(pull_up),
        "pulldown_ohm": farthest(pull_down),
        "pu_code_best": best_code(sweep["pu"]),
        "pd_code_best": best_code(sweep["pd"]),
        "replica_to_driver_pct": 100 * max(tracking),
        "s11_max_db": max(worst.values()),
        "pad_cap_ff": 1e15 * max(capacitance),
        "predriver_edge_ps": 1e12 * edge,
        "input_cap_ff": 1e15 * input_cap,
    })
    return figures


if __name__ == "__main__":
    simulate.bench_main("driver", main, errors=(BenchError, measure.MeasureError, zq.ZqError))
