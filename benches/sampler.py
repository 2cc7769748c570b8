"""Sampler bench: aperture, setup, hold and clock-to-q of rx_sampler behind rx_clkbuf, and its input capacitance."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import measure  # noqa: E402
import simulate  # noqa: E402

CLOCK_TO_Q_LIMIT_PS = 40.0   # a later decision counts as unresolved
EDGE_PS = 18.75              # 0 to 100 % data ramp, 15 ps from 10 to 90 %, the slow end of BUF_OUT
CLOCK_EDGE_PS = 15
DATA_SOURCE_OHM = 200
STROBE_SOURCE_OHM = 100
# Coarse points 2.5 ps apart where the window lies at ss, so the fine sweep, which must cover
# both brackets at 0.5 ps, needs 13 copies there instead of 23. The coarse points stay on the
# fine grid.
COARSE_PS = np.array([-30.0, -20.0, -10.0, -5.0, -2.5, 0.0, 2.5, 5.0, 7.5, 10.0, 15.0, 20.0])
FINE_STEP_PS = 0.5
FINE_MARGIN_PS = 0.5
NOMINAL_OFFSET_PS = -30.0    # data this early gives the clock-to-q figure
RISE_EDGE, FALL_EDGE = 1, 3  # strobe edges, counted from 0, that see the data change


class BenchError(RuntimeError):
    pass


# Measurements

def classify(clock_edge, q_edges, rising, limit, period):
    """Outcome of one capture: 'new' when q moved to the new level within LIMIT of the clock edge,
    'old' when it did not move before the next clock edge, else 'late'.

    Q_EDGES holds (time, direction) pairs of q crossing half supply, direction +1 or -1.
    """
    inside = [(time, direction) for time, direction in q_edges if clock_edge < time < clock_edge + period]
    if not inside:
        return "old", None
    first_time, first_direction = inside[0]
    delay = first_time - clock_edge
    if len(inside) == 1 and first_direction == (1 if rising else -1) and delay <= limit:
        return "new", delay
    return "late", delay


def window(offsets, outcomes):
    """Data-edge window, relative to the clock edge, outside which every capture was clean.

    Returns (start, end): every tested offset up to START gave the new value in time and every
    offset from END on kept the old value. The aperture is END - START.
    """
    offsets = np.asarray(offsets, dtype=float)
    outcomes = np.asarray(outcomes)
    if offsets.size != outcomes.size or offsets.size == 0:
        raise BenchError("offsets and outcomes must be non-empty and of the same length")
    unknown = set(outcomes.tolist()) - {"new", "old", "late"}
    if unknown:
        raise BenchError(f"unknown outcome {sorted(unknown)[0]!r}")
    order = np.argsort(offsets, kind="stable")
    offsets, outcomes = offsets[order], outcomes[order]
    not_new = np.nonzero(outcomes != "new")[0]
    not_old = np.nonzero(outcomes != "old")[0]
    if not_new.size == 0 or not_old.size == 0 or not_new[0] == 0 or not_old[-1] == offsets.size - 1:
        raise BenchError("the sweep does not reach clean captures on both sides of the window")
    return float(offsets[not_new[0] - 1]), float(offsets[not_old[-1] + 1])


def fine_offsets(start, end, step, margin):
    """Offsets at STEP across the bracket [START - MARGIN, END + MARGIN]."""
    if not end > start:
        raise BenchError("the window end must lie after its start")
    return np.arange(start - margin, end + margin + step / 2, step)


def input_capacitance(time, current, start, stop, swing):
    """Charge drawn by a node over [START, STOP] for a step of SWING volts, as a capacitance."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if swing == 0:
        raise BenchError("the swing must not be zero")
    if not time[0] <= start < stop <= time[-1]:
        raise BenchError("the charge window lies outside the run")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    return float(abs(np.trapezoid(np.interp(grid, time, current), grid) / swing))


# Decks

def corner():
    values = simulate.corner(("vdd", "rate_gbps"))
    return values.vdd, 2e3 / values.rate_gbps


def header(title):
    return [f"* {title}", simulate.header_and_netlist(), ".options method=gear", "Vdd vdd 0 {vdd}"]


def strobe(period):
    return (f"Vstrobe strobe 0 pulse(0 {{vdd}} 20p {CLOCK_EDGE_PS}p {CLOCK_EDGE_PS}p "
            f"{period / 2 - CLOCK_EDGE_PS}p {period}p)")


def copy(index, rise_ps, fall_ps):
    """One sampler behind its own clock buffer, with data edges at RISE_PS and FALL_PS from the source."""
    i = index
    return [
        f"Rs{i} strobe s{i} {{{STROBE_SOURCE_OHM}*res_scale}}",
        # Stands in for the last stage of the delay line
        f"Nsp{i} sd{i} s{i} vdd vdd pmos_rvt l=20n nfin=3",
        f"Nsn{i} sd{i} s{i} 0 0 nmos_rvt l=20n nfin=3",
        f"Csd{i} sd{i} 0 {{0.15f*wire_scale*cap_scale}}",
        f"Xck{i} sd{i} ck{i} ckb{i} vdd 0 rx_clkbuf",
        # The divider's clock pins
        f"Nlck{i}p lck{i} ck{i} vdd vdd pmos_rvt l=20n nfin=6",
        f"Nlck{i}n lck{i} ck{i} 0 0 nmos_rvt l=20n nfin=6",
        f"Nlckb{i}p lckb{i} ckb{i} vdd vdd pmos_rvt l=20n nfin=6",
        f"Nlckb{i}n lckb{i} ckb{i} 0 0 nmos_rvt l=20n nfin=6",
        f"Clck{i} lck{i} 0 {{0.15f*wire_scale*cap_scale}}",
        f"Clckb{i} lckb{i} 0 {{0.15f*wire_scale*cap_scale}}",
        f"Vd{i} dsrc{i} 0 pwl(0 0 {rise_ps - EDGE_PS / 2:.3f}p 0 {rise_ps + EDGE_PS / 2:.3f}p {{vdd}} "
        f"{fall_ps - EDGE_PS / 2:.3f}p {{vdd}} {fall_ps + EDGE_PS / 2:.3f}p 0)",
        f"Rd{i} dsrc{i} d{i} {{{DATA_SOURCE_OHM}*res_scale}}",
        f"Cd{i} d{i} 0 {{0.15f*wire_scale*cap_scale}}",
        f"Xdut{i} d{i} ck{i} q{i} vdd 0 rx_sampler",
        # The odd sampler shares the data net
        f"Xodd{i} d{i} ckb{i} qodd{i} vdd 0 rx_sampler",
        # Four demux flop inputs on q
        *[f"Nlq{i}_{k}{kind} lq{i}_{k} q{i} {rail} {rail} {model} l=20n nfin=2"
          for k in range(4) for kind, rail, model in (("p", "vdd", "pmos_rvt"), ("n", "0", "nmos_rvt"))],
        *[f"Clq{i}_{k} lq{i}_{k} 0 {{0.15f*wire_scale*cap_scale}}" for k in range(4)],
        f"Cq{i} q{i} 0 {{0.3f*wire_scale*cap_scale}}",
    ]


def run_offsets(name, rise_offsets, fall_offsets, period, bias, vdd, max_step_ps=0.5):
    """Simulate copies with the given data-edge offsets (at the source) and classify every capture."""
    count = max(len(rise_offsets), len(fall_offsets))
    rise_offsets = np.resize(rise_offsets, count)
    fall_offsets = np.resize(fall_offsets, count)
    lines = header(f"sampler bench: {name}") + [strobe(period)]
    nets = []
    for index in range(count):
        rise = bias + RISE_EDGE * period + rise_offsets[index]
        fall = bias + FALL_EDGE * period + fall_offsets[index]
        lines += copy(index, rise, fall)
        nets += [f"ck{index}", f"d{index}", f"q{index}"]
    stop = (FALL_EDGE + 1) * period + bias + 10
    # The operating point of many copies fails now and then with the kit's models, so the
    # runs start from zero and the first strobe edge sets q low before the rising test.
    lines += [".save " + " ".join(f"v({net})" for net in nets), f".tran 0.1p {stop:.1f}p 0 {max_step_ps}p uic", ".end", ""]
    log, raw = simulate.run("\n".join(lines), f"sampler_{name}")
    plot = simulate.read_raw(raw)[-1]
    time = plot["time"] * 1e12
    results = {"rise": [], "fall": []}
    for index in range(count):
        try:
            ck, d, q = (plot[f"v({net}{index})"] for net in ("ck", "d", "q"))
        except KeyError as error:
            raise BenchError(f"sampler_{name}: {error} was not saved") from error
        clock = measure.crossings(time, ck, vdd / 2, +1)
        q_edges = sorted([(t, 1) for t in measure.crossings(time, q, vdd / 2, +1)]
                         + [(t, -1) for t in measure.crossings(time, q, vdd / 2, -1)])
        data_rise = measure.crossings(time, d, vdd / 2, +1)
        data_fall = measure.crossings(time, d, vdd / 2, -1)
        if data_rise.size != 1 or data_fall.size != 1:
            raise BenchError(f"sampler_{name} copy {index}: the data net did not make one edge each way")
        for kind, edge, rising in (("rise", data_rise[0], True), ("fall", data_fall[0], False)):
            # The clock edge that captures is the one nearest the data edge
            target = clock[np.argmin(np.abs(clock - edge))]
            outcome, delay = classify(target, q_edges, rising, CLOCK_TO_Q_LIMIT_PS, period)
            results[kind].append((edge - target, outcome, delay))
    return results


def clock_phase(period, vdd):
    """Rising ck edges of one copy against the strobe source, to place the data edges."""
    lines = header("sampler bench: clock placement") + [strobe(period)] + copy(0, 1e4, 2e4)
    lines += [".save v(ck0)", f".tran 0.1p {4 * period:.1f}p 0 0.5p uic", ".end", ""]
    log, raw = simulate.run("\n".join(lines), "sampler_place")
    plot = simulate.read_raw(raw)[-1]
    clock = measure.crossings(plot["time"] * 1e12, plot["v(ck0)"], vdd / 2, +1)
    if clock.size < 2:
        raise BenchError("the clock placement run gave fewer than two ck edges")
    return float(clock[-1] % period)


def capacitance(vdd):
    """Input capacitance of d with the clock held low and held high, both data directions."""
    lines = header("sampler bench: input capacitance")
    for index, level in enumerate(("0", "{vdd}")):
        lines += [f"Vck{index} ck{index} 0 {level}",
                  f"Vd{index} d{index} 0 pwl(0 0 50p 0 {50 + EDGE_PS}p {{vdd}} 150p {{vdd}} {150 + EDGE_PS}p 0)",
                  f"Xdut{index} d{index} ck{index} q{index} vdd 0 rx_sampler"]
    lines += [".save i(vd0) i(vd1)", ".tran 0.1p 260p 0 0.5p", ".end", ""]
    log, raw = simulate.run("\n".join(lines), "sampler_cap")
    plot = simulate.read_raw(raw)[-1]
    time = plot["time"] * 1e12
    values = []
    for index in range(2):
        current = plot[f"i(vd{index})"]
        for start in (40.0, 140.0):
            # A static leakage current would be counted as charge, so take it out
            static = np.interp(start, time, current)
            values.append(input_capacitance(time, current - static, start, start + 80.0, vdd) * 1e-12)
    return max(values)


def measure_sampler(vdd, period):
    """Aperture, setup, hold and clock-to-q in ps and input capacitance in fF, at a strobe PERIOD in ps."""
    bias = clock_phase(period, vdd)

    coarse = run_offsets("coarse", COARSE_PS, COARSE_PS, period, bias, vdd)
    # The source-to-pin offset is the same in every copy, so one coarse run places the fine points
    shift = {kind: np.median([offset - programmed for (offset, _, _), programmed in zip(coarse[kind], COARSE_PS)])
             for kind in coarse}
    brackets = {kind: window(*zip(*[(offset, outcome) for offset, outcome, _ in coarse[kind]])) for kind in coarse}
    fine_rise = fine_offsets(*brackets["rise"], FINE_STEP_PS, FINE_MARGIN_PS) - shift["rise"]
    fine_fall = fine_offsets(*brackets["fall"], FINE_STEP_PS, FINE_MARGIN_PS) - shift["fall"]
    # The shorter list repeats its own points to fill the copies
    fine = run_offsets("fine", fine_rise, fine_fall, period, bias, vdd)

    edges = {}
    for kind in ("rise", "fall"):
        results = coarse[kind] + fine[kind]
        start, end = window([r[0] for r in results], [r[1] for r in results])
        edges[kind] = (start, end)
        late = sum(1 for r in results if r[1] == "late")
        print(f"{kind} data: clean new value up to {start:+.2f} ps, clean old value from {end:+.2f} ps, "
              f"{late} late captures in {len(results)}")
    nominal = [delay for kind in coarse for offset, outcome, delay in coarse[kind]
               if outcome == "new" and offset <= NOMINAL_OFFSET_PS + 1.0]
    if not nominal:
        raise BenchError("no early-data capture to give the clock-to-q")
    # Rising and falling data switch at different offsets, and a random stream sees both,
    # so the aperture spans the two windows together.
    setup = -min(start for start, _ in edges.values())
    hold = max(end for _, end in edges.values())
    print(f"clock-to-q limit {CLOCK_TO_Q_LIMIT_PS:.0f} ps; rising data window {edges['rise'][1] - edges['rise'][0]:.2f} ps, "
          f"falling {edges['fall'][1] - edges['fall'][0]:.2f} ps")
    return {
        "aperture_ps": setup + hold,
        "setup_ps": setup,
        "hold_ps": hold,
        "clk_to_q_ps": max(nominal),
        "d_cap_ff": capacitance(vdd) * 1e15,
    }


def main():
    return measure_sampler(*corner())


if __name__ == "__main__":
    simulate.bench_main("sampler", main, errors=(measure.MeasureError, BenchError))
