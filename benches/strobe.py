#!/usr/bin/env python3
"""Strobe bench: the complementary strobe through two front ends and rx_strobe_merge, its duty trim and the clocks at the samplers."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import frontend  # noqa: E402
import measure  # noqa: E402
import simulate  # noqa: E402
import trip as tripmod  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
RX_TOP = ROOT / "circuits" / "top" / "rx_lane.sp"

PERIOD_PS = 125.0
TRIM_BITS = 6
TRIM_CODES = 2 ** TRIM_BITS
TRIM_MIDDLE = TRIM_CODES // 2
DELAY_CODES = 80
ENABLES = 79
SPACING_CODES = (0, 40, 79)
PATH_CODES = (0, 40, 79)
PATH_HOLD_PERIODS = 7       # longer than the pad-to-ck delay at code 79 and ss, plus a period
PATH_MIN_DELAY_PS = 250.0   # below the pad-to-ck delay at code 0 at every corner
PATH_STEP_GUESS_PS = 1.9    # a delay step between the ff and ss figures of rx_delay
PATH_TRIM_CODES = (0, 16, 32, 48, 63)

# Pad waveform of a 1010 strobe as the first lane showed it at ss, scaled with VDDQ at the other
# corners: 0.063 to 0.239 V at VDDQ 0.285 V, above VDDQ/2 for 75.8 to 77 ps of each period.
PAD_LOW = 0.063 / 0.285
PAD_HIGH = 0.239 / 0.285
PAD_ABOVE_PS = 76.4
PAD_EDGE_PS = 25.0          # 0 to 100 %, as steep as a 76 ps high time in a 125 ps period allows
SOURCE_OHM = 50
# Rising and falling edges move by 0.3 ps in turn, so the time above VDDQ/2 alternates
# between 75.8 and 77 ps and both edges move.
RISE_SPREAD_PS = (0.3, -0.3)
FALL_SPREAD_PS = (-0.3, 0.3)

RAMP_PS = 100.0
RESET_PS = 300.0
STROBE_START_PS = 500.0
# The duty loops of the strobe front ends pull opposite trip offsets in over 15 to 30 periods
SETTLE_PERIODS = 40
MEASURED_PERIODS = 8
SETTLED_PS = 0.3
SPACING_PERIODS = 2         # the pads repeat every two periods, and four gave the same spacing within 0.02 ps

# Merge inputs for the trim table, a stand-in for the front end's output stage
TABLE_SOURCE_OHM = 100
TABLE_EDGE_PS = 15.0
TABLE_START_PS = 50.0
TABLE_SWITCH_PS = 20.0
TABLE_COPIES = 4

# The trimmed deck goes on from the settled state of the middle-code deck instead of settling
# the front ends again. It starts STATE_LAG_PS after a rising edge of the merge output.
STATE_LAG_PS = 20.0
STATE_WARMUP_PERIODS = 1
# The first spacing window opens where it did with the old 500 ps waits, so that the path at
# code 0 is measured on the same edge as before.
FIRST_WINDOW_EXTRA_PERIODS = 2
STARTUP_PS = 30.0           # the delay line and clock buffer settle from zero within this

# The trimmed deck only. The trim table and the middle-code deck keep ngspice's own tolerances,
# because the codes chosen rest on them, and at ff the minus copy's two nearest codes lie 0.03 ps
# apart in predicted error. With these options and B sources in both decks it took code 59 there
# instead of 60, which moved the duty after trim by 0.22 ps.
TRIMMED_OPTIONS = "method=gear maxord=2 vntol=1e-5 abstol=1e-10 klu"


class BenchError(RuntimeError):
    pass


# measurement

def high_times(rises, falls, start, count):
    """High times of the first COUNT periods that start on a rising edge after START.

    Each period runs from one rising edge to the next and must hold exactly one falling edge.
    """
    rises = np.sort(np.asarray(rises, dtype=float))
    falls = np.sort(np.asarray(falls, dtype=float))
    rises = rises[rises >= start]
    if rises.size < count + 1:
        raise measure.MeasureError(f"need {count + 1} rising edges after {start:.1f}, have {rises.size}")
    highs, periods = [], []
    for begin, end in zip(rises[:count], rises[1:count + 1]):
        inside = falls[(falls > begin) & (falls < end)]
        if inside.size != 1:
            raise measure.MeasureError(f"the period from {begin:.1f} holds {inside.size} falling edges")
        highs.append(inside[0] - begin)
        periods.append(end - begin)
    return np.array(highs), np.array(periods)


def duty_error(rises, falls, start, count, settled=SETTLED_PS):
    """Mean high time minus half the mean period, over COUNT periods.

    The mean high times of the first and second half of those periods must agree to within
    SETTLED, or the duty cycle is still drifting.
    """
    if count < 2:
        raise measure.MeasureError("a duty error needs at least two periods")
    highs, periods = high_times(rises, falls, start, count)
    half = count // 2
    drift = np.mean(highs[half:]) - np.mean(highs[:half])
    if abs(drift) > settled:
        raise measure.MeasureError(f"the high time has not settled: it moved {drift:+.2f} ps over the measured periods")
    return float(np.mean(highs) - np.mean(periods) / 2)


def spacing(rises, complement_rises, start, count):
    """Mean time from each rising edge of ck after START to the next rising edge of ck_b."""
    rises = np.sort(np.asarray(rises, dtype=float))
    complement_rises = np.sort(np.asarray(complement_rises, dtype=float))
    rises = rises[rises >= start]
    if rises.size < count + 1:
        raise measure.MeasureError(f"need {count + 1} rising edges of ck after {start:.1f}, have {rises.size}")
    gaps = []
    for begin, end in zip(rises[:count], rises[1:count + 1]):
        inside = complement_rises[(complement_rises > begin) & (complement_rises < end)]
        if inside.size != 1:
            raise measure.MeasureError(f"the ck period from {begin:.1f} holds {inside.size} rising edges of ck_b")
        gaps.append(inside[0] - begin)
    return float(np.mean(gaps))


def trim_figures(table):
    """Step and reach figures of a duty-trim table (high time or edge shift by code, in ps)."""
    table = np.asarray(table, dtype=float)
    if table.shape != (TRIM_CODES,):
        raise measure.MeasureError(f"a trim table needs {TRIM_CODES} codes, not {table.size}")
    if not np.all(np.isfinite(table)):
        raise measure.MeasureError("the trim table holds a value that is not finite")
    steps = np.diff(table)
    return {
        "trim_step_max_ps": float(steps.max()),
        "trim_step_min_ps": float(steps.min()),
        "trim_nonmonotonic_steps": int(np.count_nonzero(steps <= 0)),
        "trim_down_ps": float(table[TRIM_MIDDLE] - table[0]),
        "trim_up_ps": float(table[-1] - table[TRIM_MIDDLE]),
        "trim_range_ps": float(min(table[TRIM_MIDDLE] - table[0], table[-1] - table[TRIM_MIDDLE])),
    }


def nearest_code(table, error_at_middle):
    """The trim code that best cancels a duty error measured at the middle code.

    TABLE gives the high time (or shift of the trimmed edge) by code. A duty error e at the
    middle code m becomes e + table[k] - table[m] at code k. Returns (code, predicted error
    there); a code at either end of the table is returned only when it is the nearest.
    """
    table = np.asarray(table, dtype=float)
    if table.shape != (TRIM_CODES,) or not np.all(np.isfinite(table)):
        raise measure.MeasureError(f"the trim search needs a finite table of {TRIM_CODES} codes")
    if not np.isfinite(error_at_middle):
        raise measure.MeasureError("the duty error to trim is not finite")
    predicted = error_at_middle + table - table[TRIM_MIDDLE]
    code = int(np.argmin(np.abs(predicted)))
    return code, float(predicted[code])


def interpolate_table(codes, shifts):
    """Shift for every trim code, linear between the measured ones (which must include the first and last)."""
    codes = np.asarray(codes, dtype=float)
    shifts = np.asarray(shifts, dtype=float)
    if codes.shape != shifts.shape or codes.size < 2:
        raise measure.MeasureError("the measured trim codes and shifts do not pair up")
    if np.any(np.diff(codes) <= 0) or codes[0] != 0 or codes[-1] != TRIM_CODES - 1:
        raise measure.MeasureError(f"the measured trim codes must rise from 0 to {TRIM_CODES - 1}")
    return np.interp(np.arange(TRIM_CODES), codes, shifts)


def follow_delays(sources, outputs, windows, expected):
    """Delay from a source edge to the output edge it causes, one for each window.

    WINDOWS holds (begin, end) pairs. In each, the first source edge after BEGIN is taken, and
    the output edge it causes is the one within half a period of the delay EXPECTED for that
    window. It must come before END.
    """
    sources = np.sort(np.asarray(sources, dtype=float))
    outputs = np.sort(np.asarray(outputs, dtype=float))
    if len(expected) != len(windows):
        raise measure.MeasureError("one expected delay is needed for each window")
    delays = []
    for (begin, end), guess in zip(windows, expected):
        after = sources[sources >= begin]
        if after.size == 0:
            raise measure.MeasureError(f"no source edge after {begin:.1f}")
        near = outputs[np.abs(outputs - after[0] - guess) < PERIOD_PS / 2]
        if near.size != 1 or near[0] > end:
            raise measure.MeasureError(f"no single output edge near {after[0] + guess:.1f} before {end:.1f}")
        delays.append(near[0] - after[0])
    return np.array(delays)


def first_delay(sources, outputs, start, minimum):
    """Delay from the first source edge after START to the first output edge at least MINIMUM later."""
    sources = np.sort(np.asarray(sources, dtype=float))
    outputs = np.sort(np.asarray(outputs, dtype=float))
    first = sources[sources >= start]
    if first.size == 0:
        raise measure.MeasureError(f"no source edge after {start:.1f}")
    later = outputs[outputs >= first[0] + minimum]
    if later.size == 0:
        raise measure.MeasureError(f"no output edge {minimum:.0f} ps or more after the source edge at {first[0]:.1f}")
    return float(later[0] - first[0])


# stimulus

def pad_points(start_ps, stop_ps, vddq, delay_ps=0.0, spread_offset=0):
    """PWL points of one strobe line: low until START_PS, then the 1010 pad waveform until STOP_PS."""
    low, high = PAD_LOW * vddq, PAD_HIGH * vddq
    middle = vddq / 2

    # Time from the start of a rise to the start of the fall that puts the line above VDDQ/2 for PAD_ABOVE_PS
    flat = PAD_ABOVE_PS - PAD_EDGE_PS * (high + low - 2 * middle) / (high - low)
    points = [(0.0, 0.0)]
    level = 0.0
    period = 0
    while True:
        begin = start_ps + delay_ps + period * PERIOD_PS
        if begin + PERIOD_PS > stop_ps:
            break
        rise = begin + RISE_SPREAD_PS[(period + spread_offset) % 2]
        fall = begin + flat + FALL_SPREAD_PS[(period + spread_offset) % 2]
        points += [(rise, level), (rise + PAD_EDGE_PS, high), (fall, high), (fall + PAD_EDGE_PS, low)]
        level = low
        period += 1
    return points


def pwl(points):
    return "pwl(" + " ".join(f"{t:.3f}p {v:.5f}" for t, v in points) + ")"


def thermometer(code):
    return [1 if index < code else 0 for index in range(ENABLES)]


def code_bits(code):
    if not 0 <= code < TRIM_CODES:
        raise BenchError(f"trim code {code} is outside 0 to {TRIM_CODES - 1}")
    return [(code >> bit) & 1 for bit in range(TRIM_BITS)]


# decks

def header(title):
    # The supplies ramp from zero and the run starts there, because the operating point of the
    # front ends with their pads did not converge at tt. Reset holds the front ends meanwhile.
    return [f"* {title}", simulate.header_and_netlist(), f'.include "{RX_TOP}"',
            f"Vdd vdd 0 pwl(0 0 {RAMP_PS:.0f}p {{vdd}})", f"Vddq vddq 0 pwl(0 0 {RAMP_PS:.0f}p {{vddq}})"]


def sources(stop_ps, vddq):
    return [
        f"Vpad_t line_t 0 {pwl(pad_points(STROBE_START_PS, stop_ps, vddq))}",
        f"Vpad_c line_c 0 {pwl(pad_points(STROBE_START_PS, stop_ps, vddq, PERIOD_PS / 2, 1))}",
        f"Vrst rst_src 0 pwl(0 {{vdd}} {RESET_PS:.1f}p {{vdd}} {RESET_PS + 15:.1f}p 0)",
        "Rrst rst_src rst 100",
    ]


def path_copy(name, trim_code, shift_t, shift_c, delay_code=None, switches=None):
    """Pads, both front ends and the merge, with rx_delay and rx_clkbuf behind it when DELAY_CODE is set.

    DELAY_CODE may also be a list of codes, which the delay line steps through at the times that
    spacing_schedule() gives. Each copy has its own source resistors, so the pads do not load one another.
    """
    lines = [f"* copy {name}: trim {trim_code}, delay {delay_code}",
             f"Rpad_t_{name} line_t pad_t_{name} {SOURCE_OHM}",
             f"Rpad_c_{name} line_c pad_c_{name} {SOURCE_OHM}",
             f"Xpad_t_{name} pad_t_{name} vddq 0 pad_esd",
             f"Xpad_c_{name} pad_c_{name} vddq 0 pad_esd",
             f"Xfe_t_{name} pad_t_{name} rst fe_c_{name} fe_t_{name} vdd vddq 0 rx_strobe_frontend dvtn={shift_t:.6g}",
             f"Xfe_c_{name} pad_c_{name} rst fe_t_{name} fe_c_{name} vdd vddq 0 rx_strobe_frontend dvtn={shift_c:.6g}",
             f"Cfe_t_{name} fe_t_{name} 0 {{0.15f*wire_scale*cap_scale}}",
             f"Cfe_c_{name} fe_c_{name} 0 {{0.15f*wire_scale*cap_scale}}"]
    return lines + merge_and_clocks(name, trim_code, delay_code, switches)


def merge_and_clocks(name, trim_code, delay_code=None, switches=None):
    """The merge on fe_t_NAME and fe_c_NAME, then rx_delay and rx_clkbuf when DELAY_CODE is set.

    A list of delay codes steps at SWITCHES, or at the switch times of spacing_schedule() when None.
    """
    lines = []
    for bit, level in enumerate(code_bits(trim_code)):
        lines.append(f"Rtrim_{name}_{bit} trim_{name}_{bit} {'vdd' if level else '0'} 1k")
    trim = " ".join(f"trim_{name}_{bit}" for bit in range(TRIM_BITS))
    lines.append(f"Xmerge_{name} fe_t_{name} fe_c_{name} {trim} strobe_{name} vdd 0 rx_strobe_merge")
    lines.append(f"Cstrobe_{name} strobe_{name} 0 {{0.15f*wire_scale*cap_scale}}")
    if delay_code is None:
        # the input inverter of rx_delay
        lines += [f"Nload_{name}_n load_{name} strobe_{name} 0 0 nmos_rvt l=20n nfin=6",
                  f"Nload_{name}_p load_{name} strobe_{name} vdd vdd pmos_rvt l=20n nfin=6",
                  f"Cload_{name} load_{name} 0 {{0.15f*wire_scale*cap_scale}}"]
        return lines
    enables = []
    if isinstance(delay_code, (list, tuple)):
        if switches is None:
            switches = spacing_schedule(delay_code)[0]
        enables = stepped_enables(name, delay_code, switches)
    else:
        for index, level in enumerate(thermometer(delay_code)):
            enables.append(f"Ven_{name}_{index} en_{name}_{index} 0 {'{vdd}' if level else '0'}")
    ports = " ".join(f"en_{name}_{index}" for index in range(ENABLES))
    lines += enables
    lines += [f"Xdelay_{name} strobe_{name} delayed_{name} {ports} vdd 0 rx_delay",
              f"Cdelayed_{name} delayed_{name} 0 {{0.15f*wire_scale*cap_scale}}",
              f"Xclk_{name} delayed_{name} ck_{name} ckb_{name} vdd 0 rx_clkbuf"]
    # Two samplers and the divider on each clock, as in the delayline bench
    for clock in (f"ck_{name}", f"ckb_{name}"):
        lines += [f"Nload_{clock}_n load_{clock} {clock} 0 0 nmos_rvt l=20n nfin=14",
                  f"Nload_{clock}_p load_{clock} {clock} vdd vdd pmos_rvt l=20n nfin=14",
                  f"Cload_{clock} load_{clock} 0 {{0.15f*wire_scale*cap_scale}}"]
    return lines


def stepped_enables(name, codes, switches):
    """Enable sources of a delay line that holds CODES[i] from SWITCHES[i] on, driven as logic outputs."""
    lines = []
    for index in range(ENABLES):
        points = [(0.0, int(index < codes[0]))]
        for moment, before, after in zip(switches[1:], codes[:-1], codes[1:]):
            if int(index < after) != int(index < before):
                points += [(moment, int(index < before)), (moment + 15.0, int(index < after))]
        text = " ".join(f"{t:.1f}p {{vdd*{level}}}" for t, level in points)
        lines.append(f"Ven_{name}_{index} en_{name}_{index} 0 pwl({text})")
    return lines


def spacing_schedule(codes, settled=None):
    """Switch times of a stepped delay line and the start of the spacing window at each code.

    The first code holds from the start. The first window opens once every strobe edge that entered
    the line before SETTLED (first_measured() when None) has left it, each later one once every
    edge that entered at the code before has, and the next code is set after SPACING_PERIODS clock
    periods of the window and half a period more.
    """
    settled = first_measured() if settled is None else settled
    switches, starts = [0.0], []
    for index, code in enumerate(codes):
        deepest = max(code, codes[index - 1]) if index else code
        begin = max(settled, switches[-1]) + delay_insertion(deepest)
        starts.append(begin)
        switches.append(begin + (SPACING_PERIODS + 1.5) * PERIOD_PS)
    return switches[:-1], starts


def path_deck(title, copies, stop_ps, vdd, vddq, extra_saves=(), keep_from=None):
    """Pads, front ends and merges of COPIES from the supply ramp to STOP_PS.

    With KEEP_FROM set, every node is saved from that time on, so that a later deck can start
    from the state of this one.
    """
    lines = header(title) + sources(stop_ps, vddq)
    saves = ["all"] if keep_from is not None else []
    saves += ["v(line_t)", "v(line_c)"]
    for name, trim_code, shift_t, shift_c, delay_code in copies:
        lines += path_copy(name, trim_code, shift_t, shift_c, delay_code)
        saves += [f"v(pad_t_{name})", f"v(pad_c_{name})", f"v(strobe_{name})"]
        if delay_code is not None:
            saves += [f"v(ck_{name})", f"v(ckb_{name})"]
    saves += list(extra_saves)
    lines += [".options method=gear maxord=2",
              f".save {' '.join(saves)}",
              f".tran 1p {stop_ps:.1f}p {keep_from or 0:.1f}p 1p uic",
              ".end", ""]
    return "\n".join(lines)


def table_deck(code_lists, vdd):
    """rx_strobe_merge alone, driven like a front end's output, each copy stepping through its own codes.

    Every code holds for two periods. It changes 20 ps after the first rising edge of t, which
    is discarded, and the second one is measured, so the loads have settled for 100 ps by then.
    The second period keeps the next change clear of the measured edge, which at ss crosses the
    loaded node up to 60 ps after t rises.
    """
    length = max(len(codes) for codes in code_lists)
    stop = TABLE_START_PS + (2 * length + 0.8) * PERIOD_PS
    high = PAD_ABOVE_PS
    lines = [f"* rx_strobe_merge trim table", simulate.header_and_netlist(), "Vdd vdd 0 {vdd}",
             # inverted at the stand-in output stage
             f"Vin_t src_t 0 pulse({{vdd}} 0 {TABLE_START_PS}p {TABLE_EDGE_PS}p {TABLE_EDGE_PS}p "
             f"{high - TABLE_EDGE_PS}p {PERIOD_PS}p)",
             f"Vin_c src_c 0 pulse({{vdd}} 0 {TABLE_START_PS + PERIOD_PS / 2}p {TABLE_EDGE_PS}p {TABLE_EDGE_PS}p "
             f"{high - TABLE_EDGE_PS}p {PERIOD_PS}p)"]
    saves = []
    for index, codes in enumerate(code_lists):
        i = index
        for side in ("t", "c"):
            # the front end's output inverter
            lines += [f"R{side}{i} src_{side} g{side}{i} {TABLE_SOURCE_OHM}",
                      f"N{side}{i}_p in{side}{i} g{side}{i} vdd vdd pmos_rvt l=20n nfin=8",
                      f"N{side}{i}_n in{side}{i} g{side}{i} 0 0 nmos_rvt l=20n nfin=6",
                      f"C{side}{i} in{side}{i} 0 {{0.15f*wire_scale*cap_scale}}"]
        for bit in range(TRIM_BITS):
            points = [(0.0, code_bits(codes[0])[bit])]
            for step, code in enumerate(codes[1:], start=1):
                moment = TABLE_START_PS + 2 * step * PERIOD_PS + TABLE_SWITCH_PS
                before, after = code_bits(codes[step - 1])[bit], code_bits(code)[bit]
                if after != before:
                    points += [(moment, before), (moment + TABLE_EDGE_PS, after)]
            text = " ".join(f"{t:.1f}p {{vdd*{level}}}" for t, level in points)
            lines += [f"Vtrim{i}_{bit} trim_src{i}_{bit} 0 pwl({text})",
                      f"Rtrim{i}_{bit} trim_src{i}_{bit} trim{i}_{bit} 1k"]
        trim = " ".join(f"trim{i}_{bit}" for bit in range(TRIM_BITS))
        lines += [f"Xmerge{i} int{i} inc{i} {trim} out{i} vdd 0 rx_strobe_merge",
                  f"Nload{i}_n load{i} out{i} 0 0 nmos_rvt l=20n nfin=2",
                  f"Nload{i}_p load{i} out{i} vdd vdd pmos_rvt l=20n nfin=2",
                  f"Cload{i} load{i} 0 {{0.15f*wire_scale*cap_scale}}"]
        saves.append(f"v(out{i})")
        inputs = [f"v(g{side}{i})={vdd:.4g} v(in{side}{i})=0" for side in ("t", "c")]
        trims = [f"v(trim{i}_{bit})={vdd * level:.4g}" for bit, level in enumerate(code_bits(codes[0]))]
        lines.append(".ic " + " ".join(inputs + trims + merge_rest_state(f"xmerge{i}", codes[0], vdd)))
    lines += [".options method=gear maxord=2", f".save {' '.join(saves)}",
              f".tran 1p {stop:.1f}p 0 1p uic", ".end", ""]
    return "\n".join(lines)


def table_high_times(time, out, vdd, count):
    """High time of the second period of each code: from the rise that c sets to the fall that t sets.

    The merge's delay can exceed a period at ss, so each rise is looked for within half a period
    of its c edge plus the delay of the first rise, which follows the first c edge.
    """
    rises = measure.crossings(time, out, vdd / 2, +1)
    falls = measure.crossings(time, out, vdd / 2, -1)
    first_set = TABLE_START_PS + PERIOD_PS / 2
    if not np.any(rises > first_set):
        raise measure.MeasureError("the merge output never rose")
    delay = rises[rises > first_set][0] - first_set
    highs = []
    for step in range(count):
        expected = TABLE_START_PS + 2 * step * PERIOD_PS + PERIOD_PS / 2 + delay
        rise = rises[(rises > expected - PERIOD_PS / 2) & (rises < expected + PERIOD_PS / 2)]
        if rise.size != 1:
            raise measure.MeasureError(f"trim step {step}: {rise.size} rising edges where one belongs")
        fall = falls[(falls > rise[0]) & (falls < rise[0] + 0.8 * PERIOD_PS)]
        if fall.size != 1:
            raise measure.MeasureError(f"trim step {step}: {fall.size} falling edges where one belongs")
        highs.append(fall[0] - rise[0])
    return np.array(highs)


def merge_rest_state(instance, code, vdd):
    """Node voltages of rx_strobe_merge with both inputs low and the output low.

    The table starts from them and skips the operating point, which needed gmin and source
    stepping with many copies.
    """
    values = {"hold": vdd, "reset_mid": vdd, "set_mid": 0.0}
    for first, chain in ((vdd, ("t0", "trim", "reset_edge", "reset_delay1", "reset_delay2", "reset_end")),
                         (0.0, ("c0", "fixed", "set_edge", "set_delay1", "set_delay2", "set_end"))):
        level = first
        for node in chain:
            values[node] = level
            level = vdd - level
    for bit, on in enumerate(code_bits(code)):
        values[f"en{bit}"] = vdd * on
        values[f"en{bit}_b"] = vdd * (1 - on)
        values[f"cap{bit}"] = 0.0
        values[f"fixed_cap{bit}"] = vdd
    return [f"v({instance}.{node})={value:.4g}" for node, value in values.items()]


def restart_moment(plot, names, vdd):
    """A time near the end of the middle-code deck from which the trimmed deck goes on.

    It is STATE_LAG_PS after the last rising edge of the first copy's merge output that leaves two
    periods before the end. Every copy's output must be high there, so that each delay line
    starts empty on a high input and the next edge into it is a whole pulse.
    """
    time = plot["time"]
    rises = measure.crossings(time, waveform(plot, f"strobe_{names[0]}"), vdd / 2, +1)
    rises = rises[rises + STATE_LAG_PS < time[-1] - 2 * PERIOD_PS]
    if rises.size == 0:
        raise BenchError("the middle-code deck ended before a rising edge to go on from")
    moment = float(rises[-1] + STATE_LAG_PS)
    for name in names:
        level = np.interp(moment, time, waveform(plot, f"strobe_{name}"))
        if level < 0.9 * vdd:
            raise BenchError(f"the merge output of copy {name} is at {level:.2f} V where the trimmed deck starts")
    return moment


def copy_state(plot, moment, name, trim_code, vdd, delay_line):
    """.ic values for copy NAME from the middle-code deck at MOMENT, with the merge set to TRIM_CODE.

    Pads, front ends and merge go on as they were. The trim enables and the capacitors of bits
    that the new code turns on take their new levels, and a delay line behind the merge, which
    the middle-code deck did not hold, starts from zero.
    """
    time = plot["time"]
    merge = f"xmerge_{name}."
    inside = tuple(f"{prefix}_{name}." for prefix in ("xpad_t", "xpad_c", "xfe_t", "xfe_c", "xmerge"))
    top = {f"pad_t_{name}", f"pad_c_{name}", f"fe_t_{name}", f"fe_c_{name}", f"strobe_{name}"}
    if not delay_line:
        top.add(f"load_{name}")
    values = {}
    for key, vector in plot.items():
        node = key[2:-1] if key.startswith("v(") and key.endswith(")") else None
        if node and "#" not in node and (node in top or node.startswith(inside)):
            values[node] = float(np.interp(moment, time, np.real(vector)))
    if f"{merge}trim" not in values:
        raise BenchError(f"the middle-code deck saved no state of copy {name}")
    for bit, on in enumerate(code_bits(trim_code)):
        values[f"trim_{name}_{bit}"] = vdd * on
        values[f"{merge}en{bit}"] = vdd * on
        values[f"{merge}en{bit}_b"] = vdd * (1 - on)
        if on:
            values[f"{merge}cap{bit}"] = values[f"{merge}trim"]
    return values


def line_state(name, codes, switches, vdd):
    """.ic values for the delay line and clock buffer behind copy NAME, empty and with a high input.

    They come from an operating point of those blocks alone. Without them, the trimmed deck's own
    operating point needed gmin stepping for the line and took 37 CPU s at ss instead of under one.
    """
    lines = ["* strobe bench: delay line and clock buffer at rest with a high input",
             simulate.header_and_netlist(), "Vdd vdd 0 {vdd}", f"Vin strobe_{name} 0 {{vdd}}"]
    lines += [line for line in merge_and_clocks(name, TRIM_MIDDLE, codes, switches)
              if not line.startswith(("Rtrim_", "Xmerge_", "Cstrobe_"))]
    lines += [".save all", ".op", ".end", ""]
    _, raw = simulate.run("\n".join(lines), "strobe_line_rest")
    plot = simulate.read_raw(raw)[-1]
    values = {}
    for key, vector in plot.items():
        node = key[2:-1] if key.startswith("v(") and key.endswith(")") else None
        if node and "#" not in node and node not in ("vdd", f"strobe_{name}") and not node.startswith("en_src_"):
            values[node] = float(np.real(vector[0]))
    if f"ck_{name}" not in values:
        raise BenchError(f"the rest state of the delay line behind copy {name} has no ck")
    return values


def ic_lines(values, per_line=16):
    items = [f"v({node})={value:.6g}" for node, value in values.items()]
    return [".ic " + " ".join(items[index:index + per_line]) for index in range(0, len(items), per_line)]


def shifted_pwl(points, moment):
    """PWL text of POINTS moved MOMENT earlier, from the value at MOMENT on."""
    times = np.array([t for t, _ in points])
    levels = np.array([v for _, v in points])
    kept = [(0.0, float(np.interp(moment, times, levels)))]
    kept += [(t - moment, v) for t, v in points if t > moment + 1e-3]
    return pwl(kept)


# runs

def waveform(plot, name):
    key = f"v({name})"
    if key not in plot:
        raise BenchError(f"the run saved no {key}")
    return np.real(plot[key])


def trim_table(vdd, codes=range(TRIM_CODES), copies=TABLE_COPIES, name="strobe_trim"):
    """High time at the merge output by trim code, with the merge alone on stand-in inputs."""
    codes = list(codes)
    # The first period after the operating point comes out 1.5 ps short at ss, so every copy
    # starts with one step more at its first code, which is not used.
    lists = [codes[index::copies] for index in range(copies) if codes[index::copies]]
    lists = [[part[0]] + part for part in lists]
    plot = simulate.transient_ps(table_deck(lists, vdd), name)
    table = {}
    for index, part in enumerate(lists):
        highs = table_high_times(plot["time"], waveform(plot, f"out{index}"), vdd, len(part))
        table.update(zip(part[1:], highs[1:]))
    return np.array([table[code] for code in codes])


def offsets():
    """NMOS threshold offset that raises the front end's trip point by 3 sigma, and the sigma in volts."""
    sigma = frontend.mismatch_sigma()
    return frontend.shift_for(3 * sigma), sigma


def first_measured(periods=SETTLE_PERIODS):
    return STROBE_START_PS + periods * PERIOD_PS


def stop_time(extra_ps=0.0, periods=SETTLE_PERIODS + MEASURED_PERIODS + 1.5):
    return first_measured(periods) + extra_ps


def pad_figures(plot, name, vddq):
    """Time above VDDQ/2 and the levels of the true pad over the measured periods."""
    time = plot["time"]
    pad = waveform(plot, f"pad_t_{name}")
    start = first_measured()
    rises = measure.crossings(time, pad, vddq / 2, +1)
    falls = measure.crossings(time, pad, vddq / 2, -1)
    highs, _ = high_times(rises, falls, start - 1.0, MEASURED_PERIODS)
    late = time >= start
    return {"pad_high_min_ps": float(highs.min()), "pad_high_max_ps": float(highs.max()),
            "pad_low_mv": 1e3 * float(pad[late].min()), "pad_high_mv": 1e3 * float(pad[late].max())}


def merge_duty(plot, name, vdd, start=None):
    time = plot["time"]
    out = waveform(plot, f"strobe_{name}")
    rises = measure.crossings(time, out, vdd / 2, +1)
    falls = measure.crossings(time, out, vdd / 2, -1)
    start = first_measured() if start is None else start
    try:
        return duty_error(rises, falls, start, MEASURED_PERIODS)
    except measure.MeasureError as error:
        try:
            highs, _ = high_times(rises, falls, start, MEASURED_PERIODS)
            seen = f" (high times {' '.join(f'{value:.2f}' for value in highs)} ps)"
        except measure.MeasureError:
            seen = ""
        raise BenchError(f"merge output of copy {name}: {error}{seen}") from None


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise measure.MeasureError("nothing to pick the worst of")
    return float(values[np.argmax(np.abs(values))])


def clock_spacing(plot, name, vdd, start_ps):
    time = plot["time"]
    rises = measure.crossings(time, waveform(plot, f"ck_{name}"), vdd / 2, +1)
    complement = measure.crossings(time, waveform(plot, f"ckb_{name}"), vdd / 2, +1)
    return spacing(rises, complement, start_ps, SPACING_PERIODS)


def delay_insertion(delay_code):
    """A bound on the delay from rx_delay's input to ck at DELAY_CODE: 250 ps at code 0 and 3.5 ps a code.

    The delayline bench gave 128 ps at code 0 and 291 ps at code 79 at ss, the slowest corner.
    """
    return 250.0 + 3.5 * delay_code


def body():
    corner = simulate.corner()
    vdd, vddq = corner.vdd, corner.vddq
    figures = {}

    # trim table, merge alone
    table = trim_table(vdd)
    figures.update(trim_figures(table))
    figures["trim_middle_duty_ps"] = float(table[TRIM_MIDDLE] - PERIOD_PS / 2)
    print("trim table, high time by code (ps): " + " ".join(f"{value:.2f}" for value in table))
    print(f"trim: largest step {figures['trim_step_max_ps']:.3f} ps, {figures['trim_down_ps']:.2f} ps below "
          f"and {figures['trim_up_ps']:.2f} ps above code {TRIM_MIDDLE}, {figures['trim_nonmonotonic_steps']} steps back")

    # front-end offsets
    shift, sigma = offsets()
    trips = tripmod.trip_points([(0.0, 0.0), (shift, 0.0), (-shift, 0.0)], "strobe_trips")
    figures["trip_sigma_mv"] = 1e3 * sigma
    figures["trip_shift_mv"] = 1e3 * float(trips[1] - trips[0])
    print(f"trip points: {1e3 * trips[0]:.1f} mV nominal, {1e3 * trips[1]:.1f} and {1e3 * trips[2]:.1f} mV "
          f"at NMOS offsets of {1e3 * shift:+.1f} and {-1e3 * shift:+.1f} mV")
    cases = {"plus": (shift, -shift), "minus": (-shift, shift)}

    # The front ends can stop switching under the clock pattern. That leaves the rows below
    # without a figure, which signoff counts as failed, while the trim rows are still judged.
    try:
        trimmed_path(figures, table, cases, vdd, vddq)
    except (BenchError, measure.MeasureError) as error:
        print(f"strobe path not measured: {error}")
    return figures


def trimmed_path(figures, table, cases, vdd, vddq):
    """Duty at the middle code, the trim search, then the trimmed duty, the clock spacing and the path delay, added to FIGURES."""
    # duty at the middle code, both signs of the offset pair
    stop = stop_time()
    copies = [(name, TRIM_MIDDLE, shift_t, shift_c, None) for name, (shift_t, shift_c) in cases.items()]
    deck = path_deck("strobe bench: merge at the middle trim code", copies, stop, vdd, vddq,
                     keep_from=first_measured() - PERIOD_PS)
    plot = simulate.transient_ps(deck, "strobe_middle")
    figures.update(pad_figures(plot, "plus", vddq))
    chosen = {}
    for name in cases:
        error = merge_duty(plot, name, vdd)
        code, predicted = nearest_code(table, error)
        chosen[name] = code
        figures[f"duty_untrimmed_{name}_ps"] = error
        figures[f"trim_code_{name}"] = code
        print(f"t {'+' if name == 'plus' else '-'}3 sigma, c {'-' if name == 'plus' else '+'}3 sigma: "
              f"duty error {error:+.2f} ps at code {TRIM_MIDDLE}, code {code} predicted to leave {predicted:+.2f} ps")

    # Trimmed, with the delay line and clock buffer behind the worse copy's merge. The deck goes on
    # from the state of the one above, so the front ends need not settle again. One delay line
    # steps through the spacing codes, which costs far less than a copy of the path for each code.
    worse = max(cases, key=lambda name: abs(figures[f"duty_untrimmed_{name}_ps"]))
    other = "minus" if worse == "plus" else "plus"
    moment = restart_moment(plot, [worse, other], vdd)
    codes = list(SPACING_CODES)
    warm = STATE_WARMUP_PERIODS * PERIOD_PS
    switches, starts = spacing_schedule(codes, warm + FIRST_WINDOW_EXTRA_PERIODS * PERIOD_PS)
    stop = starts[-1] + (SPACING_PERIODS + 1.5) * PERIOD_PS
    state = line_state(worse, codes, switches, vdd)
    for name, delay_code in ((worse, codes), (other, None)):
        state.update(copy_state(plot, moment, name, chosen[name], vdd, delay_code is not None))
    lines = ["* strobe bench: trimmed merges, delay line and clock buffer, going on from the middle-code deck",
             simulate.header_and_netlist(), f'.include "{RX_TOP}"', "Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}",
             f"Vpad_t line_t 0 {shifted_pwl(pad_points(STROBE_START_PS, moment + stop, vddq), moment)}",
             f"Vpad_c line_c 0 {shifted_pwl(pad_points(STROBE_START_PS, moment + stop, vddq, PERIOD_PS / 2, 1), moment)}",
             "Vrst rst_src 0 0", "Rrst rst_src rst 100"]
    saves = []
    for name, delay_code in ((worse, codes), (other, None)):
        lines += path_copy(name, chosen[name], *cases[name], delay_code, switches if delay_code else None)
        saves += [f"v(fe_c_{name})", f"v(strobe_{name})"]
    saves += [f"v(ck_{worse})", f"v(ckb_{worse})"]
    # No uic here: the operating point holds every node of the .ic lines and solves the nodes
    # inside the devices, which uic would start from zero. That kicked the front ends' held
    # nodes and moved the merged high time by 1.3 ps over the first periods at ss.
    lines += ic_lines(state)
    lines += [f".options {TRIMMED_OPTIONS}", f".save {' '.join(saves)}",
              f".tran 1p {stop:.1f}p 0 1p", ".end", ""]
    plot = simulate.transient_ps("\n".join(lines), "strobe_trimmed")
    duties, spacings = [], []
    for name in (worse, other):
        duty = merge_duty(plot, name, vdd, warm)
        duties.append(duty)
        print(f"{name}: duty error {duty:+.2f} ps after trim at code {chosen[name]}")
    for code, start in zip(codes, starts):
        gap = clock_spacing(plot, worse, vdd, start)
        spacings.append(gap)
        print(f"{worse}: ck to ck_b {gap:.2f} ps at delay code {code}")
    figures["duty_error_ps"] = worst(duties)
    for label, gap in zip(("first", "middle", "last"), spacings):
        figures[f"spacing_{label}_ps"] = gap
    figures["spacing_error_ps"] = worst(np.array(spacings) - PERIOD_PS / 2)

    # Strobe path from the merge input to ck at the first and last delay codes. The delay line
    # starts empty, so its first rising edge after start-up belongs to the first rising edge
    # of the merge output. The merge itself is shorter than a period.
    time = plot["time"]
    sources = measure.crossings(time, waveform(plot, f"fe_c_{worse}"), vdd / 2, +1)
    merged = measure.crossings(time, waveform(plot, f"strobe_{worse}"), vdd / 2, +1)
    clocks = measure.crossings(time, waveform(plot, f"ck_{worse}"), vdd / 2, +1)
    merge_delay = first_delay(sources, merged, STARTUP_PS, 0.0)
    if merge_delay > 0.8 * PERIOD_PS:
        raise BenchError(f"the merge took {merge_delay:.1f} ps, too close to a period to pair its edges")
    guess = merge_delay + first_delay(merged, clocks, STARTUP_PS, 0.0)
    window = SPACING_PERIODS * PERIOD_PS
    low = follow_delays(sources, clocks, [(starts[0] - guess, starts[0] + window)], [guess])[0]
    guess = low + PATH_STEP_GUESS_PS * (codes[-1] - codes[0])
    high = follow_delays(sources, clocks, [(switches[-1] + 20.0, starts[-1] + window)], [guess])[0]
    figures[f"path_code{codes[0]}_ps"] = float(low)
    figures[f"path_code{codes[-1]}_ps"] = float(high)
    print(f"{worse}: merge input to ck {low:.1f} ps at delay code {codes[0]} and {high:.1f} ps at code {codes[-1]}, "
          f"merge {merge_delay:.1f} ps of it")


# strobe path for the link model
def path_table(vdd, vddq, shift=None, codes=PATH_CODES, trim_codes=PATH_TRIM_CODES, name="strobe_path"):
    """Strobe path delays for the link model, from one deck of about 8 ns.

    The true front end has its trip point 3 sigma high and the complement front end 3 sigma low
    (the 'plus' case of the strobe bench), the merge sits at its middle trim code, and the pads carry the
    strobe bench's 1010 waveform. rx_delay steps through CODES while the strobe runs, and each
    code holds until an edge that entered the line after the change has left it. A second copy of
    the merge alone, on stand-in inputs, steps through TRIM_CODES.

    SHIFT is the NMOS threshold offset that raises the trip point by 3 sigma; when None it comes
    from the front end's mismatch loop (frontend.mismatch_sigma() and shift_for()).

    Returns a dict:
      codes           the delay codes, as given
      ck_ps           delay from the rising VDDQ/2 crossing of pad_c to the rising vdd/2 crossing
                      of ck, by code (the even sampler's edge)
      ck_b_ps         delay from the rising crossing of pad_t to the rising crossing of ck_b, by
                      code (the odd sampler's edge, the one dtrim moves)
      trimmed         "odd"
      dtrim_codes     the trim codes measured
      dtrim_measured_ps  high time at the merge output at those codes minus that at the middle code
      dtrim_ps        64 floats, the shift of ck_b by trim code, 0 at code 32, linear between
                      the measured codes
      shift_v         the NMOS offset used
    pad_c rises half a strobe period after pad_t, so ck rises ck_ps + 62.5 ps after the pad_t
    edge that precedes it.
    """
    codes = [int(code) for code in codes]
    if sorted(codes) != codes or len(set(codes)) != len(codes) or codes[0] < 0 or codes[-1] >= DELAY_CODES:
        raise BenchError("the delay codes must rise within 0 to 79")
    trim_codes = [int(code) for code in trim_codes]
    if trim_codes[0] != 0 or trim_codes[-1] != TRIM_CODES - 1 or TRIM_MIDDLE not in trim_codes:
        raise BenchError(f"the trim codes must run from 0 to {TRIM_CODES - 1} through {TRIM_MIDDLE}")
    if shift is None:
        shift, _ = offsets()

    # code schedule: settle at the first code, then one hold a code
    hold = PATH_HOLD_PERIODS * PERIOD_PS
    switches = [STROBE_START_PS + SETTLE_PERIODS * PERIOD_PS + index * hold for index in range(len(codes))]
    stop = switches[-1] + hold

    lines = header(f"strobe path for the link model, delay codes {codes}") + sources(stop, vddq)
    copy = path_copy("path", TRIM_MIDDLE, shift, -shift, codes[0])
    # the enables of the stepped copy come from sources instead of resistors to the rails
    copy = [line for line in copy if not line.startswith("Ren_path_")]
    copy += stepped_enables("path", codes, switches)
    lines += copy

    # merge alone for the trim table, with a warm-up step
    table_lines = table_deck([[trim_codes[0]] + trim_codes], vdd).split("\n")
    lines += [line for line in table_lines
              if line and not line.startswith(("*", ".include", ".options", ".save", ".tran", ".end", ".ic", "Vdd "))]
    saves = ["v(pad_t_path)", "v(pad_c_path)", "v(ck_path)", "v(ckb_path)", "v(out0)"]
    lines += [".options method=gear maxord=2", f".save {' '.join(saves)}",
              f".tran 1p {stop:.1f}p 0 1p uic", ".end", ""]
    plot = simulate.transient_ps("\n".join(lines), name)
    time = plot["time"]

    # delays, each code measured on the first pad edge after its change
    windows = [(moment + 20.0, moment + hold) for moment in switches]
    # The first clock edge that the strobe causes is counted from its first pad edge, because
    # the line is flushed of the start-up state by then. Later codes are found near the last
    # delay plus a typical step.
    results = {}
    for clock, pad, label in (("ck_path", "pad_c_path", "ck_ps"), ("ckb_path", "pad_t_path", "ck_b_ps")):
        pad_edges = measure.crossings(time, waveform(plot, pad), vddq / 2, +1)
        clock_edges = measure.crossings(time, waveform(plot, clock), vdd / 2, +1)
        delays = []
        guess = first_delay(pad_edges, clock_edges, STROBE_START_PS, PATH_MIN_DELAY_PS)
        for index, window in enumerate(windows):
            if index:
                guess = delays[-1] + PATH_STEP_GUESS_PS * (codes[index] - codes[index - 1])
            delays += follow_delays(pad_edges, clock_edges, [window], [guess]).tolist()
        results[label] = delays

    # trim table; the merge's own delay does not enter a difference of high times
    steps = [trim_codes[0]] + trim_codes
    highs = table_high_times(time, waveform(plot, "out0"), vdd, len(steps))[1:]
    measured = highs - highs[trim_codes.index(TRIM_MIDDLE)]
    return {"codes": codes, **results, "trimmed": "odd", "dtrim_codes": trim_codes,
            "dtrim_measured_ps": measured.tolist(),
            "dtrim_ps": interpolate_table(trim_codes, measured).tolist(), "shift_v": float(shift)}


if __name__ == "__main__":
    simulate.bench_main("strobe", body, errors=(measure.MeasureError, tripmod.TripError, frontend.BenchError, frontend.zq.ZqError, BenchError))
