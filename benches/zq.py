"""ZQ calibration on transistor measurements: replica tables, comparator thresholds, the RTL search."""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import simulate  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "brolane_zq_cal.sv"
HARNESS = ROOT / "tb" / "zq_cal_replay.sv"

CODE_BITS = 6
OS_BITS = 8
CODES = 1 << CODE_BITS
OS_CODES = 1 << OS_BITS
CELLS = ["zq_replica", "zq_comparator", "tx_driver", "pad_esd"]

# Mismatch: 15 mV a device on the six devices that set the comparator's offset
SIGMA_PER_DEVICE = 0.015
MISMATCH_DEVICES = ("inp", "inn", "latch_p", "latch_n", "cross_p", "cross_n")
PROBE_DVT = 0.02
CHECK_SEEDS = 4
SEED = 11

# Comparator runs
INP_SOURCE_OHM = 100      # the replica node seen through the select device
REF_SOURCE_OHM = 500      # the reference divider in zq_replica
CLOCK_SOURCE_OHM = 100
CODE_SOURCE_OHM = 1000
EDGE_PS = 15
DECISION_PS = 150
FULL_RANGE_V = 0.2
FULL_STEPS = 11
FINE_RANGE_V = 0.004
FINE_STEPS = 8
TRIM_CODES = (64, 128, 192)

# Replica
SWEEP_STEP_V = 0.002
RZQ_OPEN_OHM = 1e9
RZQ_SHORT_OHM = 1e-3
DIRECT_CHECK_V = 2e-4


class ZqError(RuntimeError):
    pass


# Measurements

def bits(code, count):
    if not 0 <= code < (1 << count):
        raise ZqError(f"code {code} does not fit in {count} bits")
    return [(code >> bit) & 1 for bit in range(count)]


def threshold_from_decisions(levels, decisions):
    """Input level where the output turns from 0 to 1: midway between the highest level
    decided 0 and the lowest decided 1. Both must occur and must not overlap."""
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions)
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size == 0:
        raise ZqError("threshold: levels and decisions must be matching non-empty lists")
    if not np.all(np.isfinite(levels)):
        raise ZqError("threshold: a level is not finite")
    ones = levels[decisions.astype(bool)]
    zeros = levels[~decisions.astype(bool)]
    if ones.size == 0 or zeros.size == 0:
        raise ZqError("threshold: the output never turned inside the range searched")
    if zeros.max() >= ones.min():
        raise ZqError(f"threshold: decided 0 at {zeros.max():.6g} V but 1 at {ones.min():.6g} V")
    return float((zeros.max() + ones.min()) / 2)


def sigma_from_sensitivities(sensitivities, sigma_device=SIGMA_PER_DEVICE):
    """Offset sigma from d(offset)/d(Vt) of each device, each device independent."""
    values = np.asarray(sensitivities, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise ZqError("sigma: needs a finite sensitivity for each device")
    return float(sigma_device * np.sqrt(np.sum(values ** 2)))


def worst_case_shifts(sensitivities, sigmas, sigma_device=SIGMA_PER_DEVICE):
    """Threshold shifts of each device that give SIGMAS of offset along the most likely direction."""
    values = np.asarray(sensitivities, dtype=float)
    norm = np.sqrt(np.sum(values ** 2))
    if not np.isfinite(norm) or norm == 0:
        raise ZqError("worst case: the offset moves with no device")
    return sigmas * sigma_device * values / norm


def by_code(base, legs, count):
    """Per-code sum of a base value and the values each set bit adds (arrays add elementwise)."""
    base = np.asarray(base, dtype=float)
    legs = [np.asarray(leg, dtype=float) for leg in legs]
    if len(legs) != count or any(leg.shape != base.shape for leg in legs):
        raise ZqError(f"by_code: needs a base and {count} legs of the same shape")
    if not (np.all(np.isfinite(base)) and all(np.all(np.isfinite(leg)) for leg in legs)):
        raise ZqError("by_code: a value is not finite")
    return np.array([base + sum(legs[bit] for bit in range(count) if (code >> bit) & 1)
                     for code in range(1 << count)])


def root(volts, net):
    """Node voltage where the net current into it is zero, from a sweep; exactly one crossing."""
    volts = np.asarray(volts, dtype=float)
    net = np.asarray(net, dtype=float)
    if volts.ndim != 1 or volts.shape != net.shape or volts.size < 2:
        raise ZqError("root: voltage and current must be matching sweeps")
    if not (np.all(np.isfinite(volts)) and np.all(np.isfinite(net))):
        raise ZqError("root: the sweep holds a value that is not finite")
    if np.any(np.diff(volts) <= 0):
        raise ZqError("root: the sweep voltage must rise")
    positive = net > 0
    index = np.nonzero(positive[:-1] != positive[1:])[0]
    if index.size != 1:
        raise ZqError(f"root: the net current changes sign {index.size} times over the sweep")
    i = index[0]
    return float(volts[i] + net[i] / (net[i] - net[i + 1]) * (volts[i + 1] - volts[i]))


def linear_fit(codes, values):
    """Slope and intercept of VALUES against CODES, and the worst deviation from the line."""
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(values, dtype=float)
    if codes.shape != values.shape or codes.size < 2 or np.unique(codes).size < 2:
        raise ZqError("linear fit: needs at least two distinct codes with a value each")
    if not np.all(np.isfinite(values)):
        raise ZqError("linear fit: a value is not finite")
    slope, intercept = np.polyfit(codes, values, 1)
    return float(slope), float(intercept), float(np.max(np.abs(values - (slope * codes + intercept))))


def ended_without_flag(result):
    """Searches of one calibration that stopped at an end of their range with no error bit."""
    count = 0
    for key, bit, top in (("os_code", 0, OS_CODES - 1), ("pu_code", 1, CODES - 1), ("pd_code", 2, CODES - 1)):
        searched = result["done"] and not any((result["error"] >> lower) & 1 for lower in range(bit))
        if searched and not (result["error"] >> bit) & 1 and result[key] in (0, top):
            count += 1
    return count


# Replica

def replica_deck(vdd, vddq, raw_name):
    """Both replica nodes forced from one sweep source; the control loop runs one sweep per code bit."""
    pu = " ".join(f"pu{bit}" for bit in range(CODE_BITS))
    pd = " ".join(f"pd{bit}" for bit in range(CODE_BITS))
    lines = ["* zq replica currents", simulate.header_and_netlist(),
             f"Vdd vdd 0 {vdd}", f"Vddq vddq 0 {vddq}", "Vss vss 0 0", "Vsel sel_src 0 0",
             f"Rsel sel_src sel {CODE_SOURCE_OHM}"]
    for side in ("pu", "pd"):
        for bit in range(CODE_BITS):
            lines += [f"V{side}{bit} {side}{bit}_src 0 0", f"R{side}{bit} {side}{bit}_src {side}{bit} {CODE_SOURCE_OHM}"]
    lines += [f"Xreplica {pu} {pd} sel zq mid ref sense vdd vddq vss zq_replica",
              "Xesd zq vddq vss pad_esd",
              "Vsweep force 0 0", "Vzq force zq 0", "Vmid force mid 0",
              # The sweep's operating point failed at ff (0 C) with a singular code buffer node;
              # a 1 Tohm shunt on every node cures it and moves under a picoampere
              ".options rshunt=1e12"]
    # A little past both rails, so that the nodes with RZQ open and shorted stay inside the sweep
    start, stop = -0.05 * vddq, 1.1 * vddq
    control = ["set num_threads=1", "set appendwrite", "op", "let reference = v(ref)", "print reference"]
    for label, side, bit in [("base", None, None)] + [(f"{s}{b}", s, b) for s in ("pu", "pd") for b in range(CODE_BITS)]:
        if side is not None:
            control.append(f"alter v{side}{bit} dc = {vdd}")
        control += [f"dc vsweep {start:.6f} {stop:.6f} {SWEEP_STEP_V}", f"write {raw_name} v(force) i(vzq) i(vmid)"]
        if side is not None:
            control.append(f"alter v{side}{bit} dc = 0")
    lines += [".control", *control, ".endc", ".end", ""]
    return "\n".join(lines)


def measure_replica(corner, name="zq_replica"):
    """Pull-up current into zq and net current into mid against their voltage, for every code."""
    # ngspice's own -r file is emptied at exit, so the sweeps go to a file of their own
    sweeps = simulate.run_folder() / f"{name}_sweeps.raw"
    sweeps.unlink(missing_ok=True)
    log, _ = simulate.run(replica_deck(corner.vdd, corner.vddq, sweeps.name), name)
    reference = simulate.measures(log).get("reference")
    if reference is None:
        raise ZqError("the replica run printed no reference voltage")
    plots = [plot for plot in simulate.read_raw(sweeps) if "i(vzq)" in plot]
    if len(plots) != 1 + 2 * CODE_BITS:
        raise ZqError(f"the replica run wrote {len(plots)} sweeps, not {1 + 2 * CODE_BITS}")
    volts = np.real(plots[0]["v(force)"])
    # Current leaves each forced node through its source, so the branch current is the node's outflow
    zq = [-np.real(plot["i(vzq)"]) for plot in plots]
    mid = [-np.real(plot["i(vmid)"]) for plot in plots]
    base_zq, base_mid = zq[0], mid[0]
    pu_legs = [(zq[1 + bit] - base_zq, mid[1 + bit] - base_mid) for bit in range(CODE_BITS)]
    pd_legs = [mid[1 + CODE_BITS + bit] - base_mid for bit in range(CODE_BITS)]
    return {
        "vddq": corner.vddq, "reference": reference, "volts": volts,
        "zq": by_code(base_zq, [leg[0] for leg in pu_legs], CODE_BITS),
        "mid_pu": by_code(base_mid, [leg[1] for leg in pu_legs], CODE_BITS),
        "mid_pd": by_code(np.zeros_like(base_mid), pd_legs, CODE_BITS),
    }


def replica_resistances(replica):
    """Pull-up and pull-down replica resistance at mid-swing by code (ohm)."""
    half = replica["vddq"] / 2
    volts = replica["volts"]
    pull_up = np.array([np.interp(half, volts, current) for current in replica["zq"]])
    # The pull-down current is what each pd code takes out of mid beyond the base pull-down,
    # plus the base pull-down itself, which is the pull-up at code 0 less the net at code 0
    base_pd = np.interp(half, volts, replica["zq"][0]) - np.interp(half, volts, replica["mid_pu"][0])
    pull_down = np.array([base_pd - np.interp(half, volts, current) for current in replica["mid_pd"]])
    if np.any(pull_up <= 0) or np.any(pull_down <= 0):
        raise ZqError("a replica side carries no current at mid-swing")
    return half / pull_up, half / pull_down


def replica_voltages(replica, rzq):
    """V(zq) by pull-up code against RZQ to ground, and V(mid) by pull-up and pull-down code."""
    volts = replica["volts"]
    zq = np.array([root(volts, current - volts / rzq) for current in replica["zq"]])
    mid = np.array([[root(volts, replica["mid_pu"][pu] + replica["mid_pd"][pd]) for pd in range(CODES)]
                    for pu in range(CODES)])
    return zq, mid


def check_replica(corner, rzq, pu_code, pd_code, expected_zq, expected_mid, name="zq_replica_check"):
    """Direct operating point at the chosen codes, against the voltages built from the sweeps."""
    pu = " ".join(f"pu{bit}" for bit in range(CODE_BITS))
    pd = " ".join(f"pd{bit}" for bit in range(CODE_BITS))
    lines = ["* zq replica at the chosen codes", simulate.header_and_netlist(),
             f"Vdd vdd 0 {corner.vdd}", f"Vddq vddq 0 {corner.vddq}", "Vss vss 0 0",
             "Vsel sel_src 0 0", f"Rsel sel_src sel {CODE_SOURCE_OHM}"]
    for side, code in (("pu", pu_code), ("pd", pd_code)):
        for bit, level in enumerate(bits(code, CODE_BITS)):
            lines += [f"V{side}{bit} {side}{bit}_src 0 {corner.vdd * level}",
                      f"R{side}{bit} {side}{bit}_src {side}{bit} {CODE_SOURCE_OHM}"]
    lines += [f"Xreplica {pu} {pd} sel zq mid ref sense vdd vddq vss zq_replica", "Xesd zq vddq vss pad_esd",
              f"Rzq zq 0 {rzq}", ".options rshunt=1e12", ".control", "set num_threads=1", "op", "let zq_node = v(zq)", "let mid_node = v(mid)",
              "print zq_node mid_node", ".endc", ".end", ""]
    log, _ = simulate.run("\n".join(lines), name)
    values = simulate.measures(log)
    if "zq_node" not in values or "mid_node" not in values:
        raise ZqError("the replica check printed no node voltage")
    error = max(abs(values["zq_node"] - expected_zq), abs(values["mid_node"] - expected_mid))
    if error > DIRECT_CHECK_V:
        raise ZqError(f"replica nodes differ from the swept tables by {1e3 * error:.3f} mV")
    return error


# Comparator

def comparator_deck(corner, shifts, cases, source_stepping=False):
    """One comparator with threshold shifts SHIFTS; each case bisects its input or reads one
    decision with the inputs shorted. Every decision is echoed for the bench to read, with
    the source level and the difference at the comparator's own pins. SOURCE_STEPPING finds
    each decision's operating point by source stepping instead of gmin stepping."""
    vdd, vddq = corner.vdd, corner.vddq
    reference = vddq / 2
    dvt = " ".join(f"dvt_{device}={shifts.get(device, 0.0):.6g}" for device in MISMATCH_DEVICES)
    codes = " ".join(f"os{bit}" for bit in range(OS_BITS))
    stop = DECISION_PS
    clock = f"pwl(0 0 10p 0 {10 + EDGE_PS / 0.6:.1f}p {vdd})"
    lines = ["* zq comparator thresholds", simulate.header_and_netlist(),
             f"Vdd vdd 0 {vdd}", "Vss vss 0 0",
             f"Vref ref 0 {reference}", f"Rref ref inn {REF_SOURCE_OHM}",
             f"Vinp inp_src 0 {reference}", f"Rinp inp_src inp {INP_SOURCE_OHM}",
             "Vshort short_src 0 0", f"Rshort short_src short {CODE_SOURCE_OHM}",
             f"Vclk clk_src 0 {clock}", f"Rclk clk_src clk {CLOCK_SOURCE_OHM}"]
    for bit in range(OS_BITS):
        lines += [f"Vos{bit} os{bit}_src 0 0", f"Ros{bit} os{bit}_src os{bit} {CODE_SOURCE_OHM}"]
    lines += [f"Xcmp inp inn short {codes} clk out vdd vss zq_comparator {dvt}",
              "Xload out load vdd vss zq_comparator_inv",
              # The decision latch holds the last result; start it at 0 so no run starts metastable
              ".ic v(out)=0", ".control", "set num_threads=1"]
    if source_stepping:
        # Plain Newton fails on this operating point and gmin stepping takes half of every
        # decision's CPU time. Source stepping reaches the same point, to 0.1 uV at the pins,
        # in half the time.
        lines.append("option gminsteps=0")
    read = [f"tran 1p {stop}p", "let d = v(out)[length(v(out)) - 1]",
            "let sb = v(xcmp.set_b)[length(v(out)) - 1]", "let rb = v(xcmp.reset_b)[length(v(out)) - 1]"]
    for index, case in enumerate(cases):
        for bit, level in enumerate(bits(case["code"], OS_BITS)):
            lines.append(f"alter vos{bit} dc = {vdd * level}")
        if case.get("shorted"):
            # inp back at the reference, so a shorted decision never depends on the case before it
            lines += [f"alter vinp dc = {reference}", "alter vshort dc = " + str(vdd), *read,
                      f'echo "shorted {index} $&d $&sb $&rb"', "destroy all", "alter vshort dc = 0"]
            continue
        low, high = case["range"]
        lines += [f"set lo = {low:.9f}", f"set hi = {high:.9f}", f"repeat {case['steps']}",
                  "let mid = (($lo) + ($hi)) / 2", f"let level = {reference} + mid", "alter vinp dc = $&level",
                  *read, "let pin = v(inp)[0] - v(inn)[0]", f'echo "decision {index} $&mid $&pin $&d $&sb $&rb"',
                  f"if d > {vdd / 2}", 'set hi = "$&mid"', "else", 'set lo = "$&mid"', "end",
                  "destroy all", "end"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


LINE = re.compile(r"^(decision|shorted)\s+(\d+)\s+(.*)$", re.MULTILINE)


def parse_decisions(text, vdd, count):
    """Per case, the source levels, pin differences and decisions of a comparator run; a
    decision the latch inputs do not confirm is an error."""
    results = [{"levels": [], "pins": [], "decisions": [], "shorted": None} for _ in range(count)]
    for kind, index, rest in LINE.findall(text):
        index = int(index)
        if index >= count:
            raise ZqError(f"comparator run: case {index} was never asked for")
        try:
            numbers = [float(field) for field in rest.split()]
        except ValueError:
            raise ZqError(f"comparator run: a garbled line for case {index}: {rest!r}") from None
        if len(numbers) != (5 if kind == "decision" else 3):
            raise ZqError(f"comparator run: a garbled line for case {index}: {rest!r}")
        out, set_b, reset_b = numbers[-3:]
        decision = out > vdd / 2
        # set_b low means xn won and out was set; reset_b low means out was cleared
        if (set_b < vdd / 2) == (reset_b < vdd / 2) or (set_b < vdd / 2) != decision:
            raise ZqError(f"comparator run: case {index} made no clean decision (out {out:.3f} V)")
        if kind == "shorted":
            results[index]["shorted"] = decision
        else:
            results[index]["levels"].append(numbers[0])
            results[index]["pins"].append(numbers[1])
            results[index]["decisions"].append(decision)
    return results


def run_comparator(corner, shifts, cases, name, pins=False, source_stepping=False):
    """Thresholds (input-referred, V) or shorted-input decisions of one comparator, by case.
    With PINS a threshold is the pair (at the sources, at the comparator's pins)."""
    log, _ = simulate.run(comparator_deck(corner, shifts, cases, source_stepping), name)
    parsed = parse_decisions(log, corner.vdd, len(cases))
    answers = []
    for case, result in zip(cases, parsed):
        if case.get("shorted"):
            if result["shorted"] is None:
                raise ZqError(f"{name}: no shorted decision at code {case['code']}")
            answers.append(result["shorted"])
        else:
            if len(result["levels"]) != case["steps"]:
                raise ZqError(f"{name}: {len(result['levels'])} decisions at code {case['code']}, not {case['steps']}")
            source = threshold_from_decisions(result["levels"], result["decisions"])
            answers.append((source, threshold_from_decisions(result["pins"], result["decisions"])) if pins else source)
    return answers


def full_range(code):
    return {"code": code, "range": (-FULL_RANGE_V, FULL_RANGE_V), "steps": FULL_STEPS}


def near(code, expected):
    return {"code": code, "range": (expected - FINE_RANGE_V, expected + FINE_RANGE_V), "steps": FINE_STEPS}


def trim_table(corner, shifts, name, source_stepping=False):
    """Threshold at every os_code, at the sources and at the comparator's pins.

    Thresholds at TRIM_CODES give a parabola over the whole range, and the three codes around
    the zero of the pin table, where auto-zero turns, are measured and put in. Returns both
    tables, the shorted comparator's decision at every os_code, the slope of a line through
    TRIM_CODES and the worst distance from it.
    """
    coarse = run_comparator(corner, shifts, [full_range(code) for code in TRIM_CODES], name, pins=True,
                            source_stepping=source_stepping)
    source_coarse = [source for source, _ in coarse]
    slope, _, worst = linear_fit(TRIM_CODES, source_coarse)
    if slope >= 0:
        raise ZqError(f"{name}: a larger os_code must lower the threshold")
    everything = np.arange(OS_CODES)
    source = np.polyval(np.polyfit(TRIM_CODES, source_coarse, 2), everything)
    pin = np.polyval(np.polyfit(TRIM_CODES, [pin for _, pin in coarse], 2), everything)

    # The shorted comparator sees no source resistance, so auto-zero turns on the pin table
    below = np.nonzero(pin < 0)[0]
    turn = int(below[0]) if below.size else OS_CODES - 1
    codes = [code for code in (turn - 1, turn, turn + 1) if 0 <= code < OS_CODES]
    fine = run_comparator(corner, shifts, [near(code, source[code]) for code in codes], f"{name}_turn", pins=True,
                          source_stepping=source_stepping)
    for code, (at_source, at_pin) in zip(codes, fine):
        source[code], pin[code] = at_source, at_pin
    if np.any(np.diff(source) >= 0) or np.any(np.diff(pin) >= 0):
        raise ZqError(f"{name}: the threshold does not fall at every os_code step")

    # A pin threshold within the bisection's resolution of zero leaves the shorted decision
    # open, so the codes around the turn are decided by the shorted comparator itself
    measured = {}
    low, high = codes[0], codes[-1]
    while True:
        wanted = [code for code in range(low, high + 1) if code not in measured]
        if wanted:
            cases = [{"code": code, "shorted": True} for code in wanted]
            answers = run_comparator(corner, shifts, cases, f"{name}_shorted_{low}_{high}",
                                     source_stepping=source_stepping)
            measured.update(zip(wanted, answers))
        if measured[low] and low > 0:
            low -= 1
        elif not measured[high] and high < OS_CODES - 1:
            high += 1
        else:
            break
    return source, pin, shorted_by_code(pin, measured, name), slope, worst


def shorted_by_code(pin, measured, name="shorted"):
    """Shorted decision at every os_code: MEASURED ({code: decision}) where it was run, else
    the sign of the pin table. The decisions must turn from 0 to 1 exactly once."""
    shorted = np.asarray(pin, dtype=float) < 0
    for code, decision in measured.items():
        if not 0 <= code < shorted.size:
            raise ZqError(f"{name}: os_code {code} is out of range")
        shorted[code] = bool(decision)
    steps = np.diff(shorted.astype(int))
    if np.any(steps < 0) or np.count_nonzero(steps) > 1:
        raise ZqError(f"{name}: the shorted comparator does not turn exactly once over the os_codes")
    return shorted


def mismatch(corner):
    """Offset sensitivity to each device's threshold, the 3-sigma shift vector, and a seeded check."""
    middle = OS_CODES // 2
    cases = [full_range(middle)]
    nominal = run_comparator(corner, {}, cases, "zq_cmp_nominal", source_stepping=True)[0]
    sensitivities = []
    for device in MISMATCH_DEVICES:
        shifted = run_comparator(corner, {device: PROBE_DVT}, cases, f"zq_cmp_probe_{device}",
                                 source_stepping=True)[0]
        sensitivities.append((shifted - nominal) / PROBE_DVT)
    sigma = sigma_from_sensitivities(sensitivities)

    # A few seeded comparators against the linear prediction
    generator = np.random.default_rng(SEED)
    worst = 0.0
    for seed in range(CHECK_SEEDS):
        draw = generator.normal(0.0, SIGMA_PER_DEVICE, size=len(MISMATCH_DEVICES))
        shifts = dict(zip(MISMATCH_DEVICES, draw))
        measured = run_comparator(corner, shifts, cases, f"zq_cmp_seed{seed}", source_stepping=True)[0]
        predicted = nominal + float(np.dot(sensitivities, draw))
        worst = max(worst, abs(measured - predicted))
    return {"nominal": nominal, "sensitivities": sensitivities, "sigma": sigma, "prediction_error": worst}


# The RTL search

def build_search(folder):
    """Compile the calibration RTL with the replay harness; a missing tool or file fails."""
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        raise ZqError("iverilog or vvp is not installed")
    for path in (RTL, HARNESS):
        if not path.is_file():
            raise ZqError(f"{path.relative_to(ROOT)} is missing")
    image = Path(folder) / "zq_cal.vvp"
    done = subprocess.run(["iverilog", "-g2012", f"-Pzq_cal_replay.OsBits={OS_BITS}", "-o", str(image), str(RTL), str(HARNESS)],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise ZqError(f"iverilog failed: {(done.stdout + done.stderr).strip()[:400]}")
    return image


def write_tables(path, reference, zq, mid, thresholds, shorted):
    values = [reference, *zq, *np.asarray(mid).ravel(), *thresholds, *np.asarray(shorted, dtype=float)]
    if len(values) != 1 + CODES + CODES * CODES + 2 * OS_CODES or not np.all(np.isfinite(values)):
        raise ZqError("search tables are incomplete or not finite")
    Path(path).write_text("\n".join(f"{value:.9e}" for value in values) + "\n")


RESULT = re.compile(r"^result done=(\d) os=(\d+) pu=(\d+) pd=(\d+) error=(\d+) decisions=(\d+)$", re.MULTILINE)


def parse_search(text):
    found = RESULT.findall(text)
    if len(found) != 1:
        raise ZqError(f"the search printed {len(found)} result lines")
    done, os_code, pu, pd, error, decisions = (int(field) for field in found[0])
    return {"done": bool(done), "os_code": os_code, "pu_code": pu, "pd_code": pd, "error": error,
            "decisions": decisions}


def run_search(image, reference, zq, mid, thresholds, shorted, name):
    """The RTL's calibration run in Icarus, answering cmp_i from the measured tables: THRESHOLDS
    (at the sources) while a node is compared, SHORTED (the decision by os_code) while the
    inputs are shorted."""
    folder = image.parent
    tables = folder / f"{name}.txt"
    write_tables(tables, reference, zq, mid, thresholds, shorted)
    done = subprocess.run(["vvp", "-n", str(image), f"+tables={tables}"], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ZqError(f"{name}: vvp exited with {done.returncode}")
    result = parse_search(done.stdout)
    if not result["done"]:
        raise ZqError(f"{name}: the search never finished")
    return result


# Entry points for the benches

def measure(corner=None, shifts=None, name="zq"):
    """Replica tables and the comparator's trim table, on transistors at the corner."""
    corner = corner or simulate.corner()
    replica = measure_replica(corner, f"{name}_replica")
    table, autozero, shorted, slope, worst = trim_table(corner, shifts or {}, f"{name}_trim")
    return {"corner": corner, "replica": replica, "thresholds": table, "autozero": autozero, "shorted": shorted,
            "slope": slope, "linearity": worst, "shifts": shifts or {}}


def calibrate(measurement=None, rzq=None, name="zq_cal"):
    """Run the logic's calibration on transistor measurements at the corner in the environment.

    MEASUREMENT comes from measure() (taken here when None). RZQ defaults to the corner's rzq.
    Returns a dict: pu_code, pd_code and os_code as the logic left them, error (bit 0 offset
    search, bit 1 pull-up, bit 2 pull-down, set when a search ended at an end of its range),
    done, decisions (comparator clocks used), residual_mv (the comparator's input-referred
    offset left at os_code, measured again on transistors; positive raises the output),
    shorted (its decisions at os_code - 1 and os_code with the inputs shorted, which must be
    0 and 1), and zq_v and mid_v (the replica nodes at the chosen codes, in volts).
    """
    measurement = measurement or measure(name=name)
    corner = measurement["corner"]
    rzq = corner.rzq if rzq is None else rzq
    folder = simulate.run_folder()
    image = build_search(folder)
    zq, mid = replica_voltages(measurement["replica"], rzq)
    result = run_search(image, measurement["replica"]["reference"], zq, mid, measurement["thresholds"],
                        measurement["shorted"], f"{name}_search")
    result["zq_v"] = float(zq[result["pu_code"]])
    result["mid_v"] = float(mid[result["pu_code"], result["pd_code"]])
    if result["error"] & 1:
        return result

    # The offset left at the chosen code, and the turn itself, on transistors
    os_code = result["os_code"]
    expected = float(measurement["thresholds"][os_code])
    cases = [near(os_code, expected), {"code": os_code - 1, "shorted": True}, {"code": os_code, "shorted": True}]
    threshold, below, at = run_comparator(corner, measurement["shifts"], cases, f"{name}_residual")
    result["residual_mv"] = -1e3 * threshold
    result["shorted"] = (below, at)
    if result["error"] == 0:
        result["replica_check_mv"] = 1e3 * check_replica(corner, rzq, result["pu_code"], result["pd_code"],
                                                         result["zq_v"], result["mid_v"], f"{name}_check")
    return result


def zq_parameters(measurement):
    """The zq section of a corner file: replica resistance by code, untrimmed offset and trim table."""
    corner = measurement["corner"]
    pull_up, pull_down = replica_resistances(measurement["replica"])
    thresholds = np.asarray(measurement["thresholds"])
    # Offset is input-referred and raises the output, so it is minus the threshold
    untrimmed = -(thresholds[OS_CODES // 2 - 1] + thresholds[OS_CODES // 2]) / 2
    trim = -thresholds - untrimmed
    return {"vddq": corner.vddq, "rzq_ohm": corner.rzq,
            "pullup_ohm": [float(value) for value in pull_up],
            "pulldown_ohm": [float(value) for value in pull_down],
            "comparator_offset_mv": float(1e3 * untrimmed),
            "trim_mv": [float(1e3 * value) for value in trim]}
