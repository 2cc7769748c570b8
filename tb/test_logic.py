"""cocotb tests of brolane_logic around the lane and comparator models."""

import copy
import random
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge
from cocotb.utils import get_sim_time

import lane_model
from logic_bench import (CASES, CTRL, STATUS, ZQ, ZQ_OVERRIDE, DELAY, DELAY_OVERRIDE, LANES_REG, TRIM_EDGES,
                         WORDS, TIMEOUT, WINDOW, ERRORS, RETRAIN, ZQ_OVR, DELAY_OVR, DBI_EN, PRBS31, TRIM_EVEN,
                         CLEAR, TX_USER, DONE, ERROR, STEP_NAMES, CAUSE_TIMEOUT, CAUSE_CALIBRATION,
                         CAUSE_LANE_FLAGGED, OFFSET_RESIDUAL_MV, Bench, decode_retrain, decode_status)

MODEL_CORNERS = Path(__file__).resolve().parent.parent / "model" / "corners"

# Retrain interval in pclk cycles, and the eye drift of the tracking cases
RETRAIN_INTERVAL = 400
DRIFT_PS = 5.0


def corner_params(name):
    """A corner's parameter file as the model bench wrote it (make corners)."""
    return lane_model.load(MODEL_CORNERS / f"{name}.json")


def require(problems):
    assert not problems, "; ".join(problems)


async def calibrate_and_train(dut, params_path):
    """The whole sequence on one corner's parameter file: ZQ codes from the comparator model,
    then the training checked against the model."""
    params = lane_model.load(params_path)
    corner = params.get("corner", Path(params_path).stem)
    bench = Bench(dut, params)
    await bench.start()
    control = DBI_EN | (TRIM_EVEN if params["timing"]["trimmed"] == "even" else 0)
    status = await bench.run(control)
    result = await bench.results()
    problems = []
    if status["status"] != DONE:
        problems.append(f"status {status}")
    os_code, pu_code, pd_code, _ = bench.comparator.search()
    if (result["os_code"], result["pu_code"], result["pd_code"]) != (os_code, pu_code, pd_code):
        problems.append(f"codes {result['os_code']} {result['pu_code']} {result['pd_code']}, "
                        f"model {os_code} {pu_code} {pd_code}")
    problems += bench.check_training(result, range(lane_model.LANES))
    report_training(dut, corner, bench, status, result)
    require(problems)
    return bench, result


def report_training(dut, name, bench, status, result):
    dut._log.info("%s: %s %s", name, status, {k: v for k, v in result.items() if k != "windows"})
    spacing = min((b - a for a, b in zip(bench.steps, bench.steps[1:])), default=None)
    duty = getattr(bench, "duty", {})
    dut._log.info("%s: %d code steps, at least %s ps apart; duty error %.2f ps at dtrim %d (%.2f ps at 32), "
                  "trimmed window centre %+.2f ps from the untrimmed edge codes' centre, trim step %.2f ps, "
                  "delay step %.2f ps", name, len(bench.steps), spacing, duty.get("gap_ps", float("nan")),
                  result["dtrim"], bench.lane.centre_gap_ps(lane_model.DTRIM_MID, result["delay_code"]),
                  duty.get("trimmed_from_grid_ps", float("nan")), duty.get("trim_step_ps", float("nan")),
                  duty.get("delay_step_ps", float("nan")))


@cocotb.test()
async def corner_tt(dut):
    await calibrate_and_train(dut, MODEL_CORNERS / "tt.json")


@cocotb.test()
async def corner_ss(dut):
    await calibrate_and_train(dut, MODEL_CORNERS / "ss.json")


@cocotb.test()
async def corner_ff(dut):
    await calibrate_and_train(dut, MODEL_CORNERS / "ff.json")


@cocotb.test()
async def corner_skew_vdd_high(dut):
    await calibrate_and_train(dut, MODEL_CORNERS / "skew_vdd_high.json")


@cocotb.test()
async def corner_skew_vdd_low(dut):
    await calibrate_and_train(dut, MODEL_CORNERS / "skew_vdd_low.json")


async def calibration_fails(dut, rzq_ohm):
    params = corner_params("tt")
    bench = Bench(dut, params, lane_model.Comparator(params, rzq_ohm=rzq_ohm))
    await bench.start()
    status = await bench.run()
    result = await bench.results()
    expected = {"status": ERROR, "step": STEP_NAMES.index("pull_up"), "cause": CAUSE_CALIBRATION, "zq_error": 0b010}
    require([f"status {status}, expected {expected}"] * (status != expected) +
            [f"driver codes {result['pu_code']} {result['pd_code']} changed"] * ((result["pu_code"], result["pd_code"]) != (32, 32)))


@cocotb.test()
async def rzq_open(dut):
    await calibration_fails(dut, float("inf"))


@cocotb.test()
async def rzq_shorted(dut):
    await calibration_fails(dut, 0.0)


async def comparator_offset(dut, offset_mv):
    params = corner_params("tt")
    bench = Bench(dut, params, lane_model.Comparator(params, offset_mv=offset_mv))
    await bench.start()
    await bench.park()
    status = await bench.run(DBI_EN | DELAY_OVR)
    result = await bench.results()
    problems = [f"status {status}"] * (status["status"] != DONE)
    os_code, pu_code, pd_code, _ = bench.comparator.search()
    if (result["os_code"], result["pu_code"], result["pd_code"]) != (os_code, pu_code, pd_code):
        problems.append(f"codes {result['os_code']} {result['pu_code']} {result['pd_code']}, model {os_code} {pu_code} {pd_code}")
    residual = offset_mv + params["zq"]["trim_mv"][result["os_code"]]
    if abs(residual) > OFFSET_RESIDUAL_MV:
        problems.append(f"residual offset {residual:.2f} mV")
    dut._log.info("offset %+.0f mV: os %d pu %d pd %d, residual %.2f mV", offset_mv,
                  result["os_code"], result["pu_code"], result["pd_code"], residual)
    require(problems)


@cocotb.test()
async def comparator_offset_plus_3sigma(dut):
    await comparator_offset(dut, 64.0)


@cocotb.test()
async def comparator_offset_minus_3sigma(dut):
    await comparator_offset(dut, -64.0)


@cocotb.test()
async def lane_without_eye(dut):
    dead = 5
    bench = Bench(dut, corner_params("tt"), dead_lanes=[dead])
    await bench.start()
    status = await bench.run()
    result = await bench.results()
    live = [lane for lane in range(lane_model.LANES) if lane != dead]
    problems = []
    expected = {"status": ERROR, "step": STEP_NAMES.index("train"), "cause": CAUSE_LANE_FLAGGED, "zq_error": 0}
    if status != expected:
        problems.append(f"status {status}, expected {expected}")
    if result["flags"] != 1 << dead:
        problems.append(f"flags {result['flags']:#x}")
    if result["aligned"] != 0x1FF & ~(1 << dead):
        problems.append(f"aligned {result['aligned']:#x}")
    problems += bench.check_training(result, live)
    require(problems)


async def step_timeout(dut, step):
    """A limit of 16 cycles, shorter than the step takes, ends the named step; the steps before
    it run normally."""
    bench = Bench(dut, corner_params("tt"))
    await bench.start()
    await bench.write(TIMEOUT + 4 * STEP_NAMES.index(step), 1)
    await bench.park()
    control = DBI_EN
    if step in ("train", "align", "check"):
        control |= ZQ_OVR | DELAY_OVR
    status = await bench.run(control)
    expected = {"status": ERROR, "step": STEP_NAMES.index(step), "cause": CAUSE_TIMEOUT, "zq_error": 0}
    require([f"status {status}, expected {expected}"] * (status != expected))


@cocotb.test()
async def timeout_reset(dut):
    await step_timeout(dut, "reset")


@cocotb.test()
async def timeout_auto_zero(dut):
    await step_timeout(dut, "auto_zero")


@cocotb.test()
async def timeout_pull_up(dut):
    await step_timeout(dut, "pull_up")


@cocotb.test()
async def timeout_pull_down(dut):
    await step_timeout(dut, "pull_down")


@cocotb.test()
async def timeout_train(dut):
    await step_timeout(dut, "train")


@cocotb.test()
async def timeout_align(dut):
    await step_timeout(dut, "align")


@cocotb.test()
async def timeout_check(dut):
    await step_timeout(dut, "check")


@cocotb.test()
async def timeout_strobe_lost(dut):
    """With rx_clk stopped the reset step waits for it until its own default time-out."""
    bench = Bench(dut, corner_params("tt"))
    await bench.start()
    dut.stop_rx.value = 1
    status = await bench.run()
    expected = {"status": ERROR, "step": STEP_NAMES.index("reset"), "cause": CAUSE_TIMEOUT, "zq_error": 0}
    require([f"status {status}, expected {expected}"] * (status != expected))


async def inject_errors(dut, control, name):
    random.seed(7)
    bench = Bench(dut, corner_params("tt"))
    await bench.start()
    await bench.park()
    status = await bench.run(control | ZQ_OVR | DELAY_OVR)
    problems = [f"status {status}"] * (status["status"] != DONE)
    await bench.write(CTRL, control | ZQ_OVR | DELAY_OVR | CLEAR)
    for _ in range(40):
        await RisingEdge(dut.pclk)
    injected = [0] * 8
    for _ in range(60):
        lane = random.randrange(8)
        injected[lane] += 1
        dut.inject_lane.value = lane
        dut.inject_toggle.value = 1 - int(dut.inject_toggle.value)
        for _ in range(random.randrange(1, 4)):
            await RisingEdge(dut.pclk)
    for _ in range(40):
        await RisingEdge(dut.pclk)
    counted = [await bench.read(ERRORS + 4 * lane) for lane in range(8)]
    words = await bench.read(WORDS)
    dut._log.info("%s: injected %s, counted %s over %d words", name, injected, counted, words)
    if counted != injected:
        problems.append(f"counted {counted}, injected {injected}")
    if words < 500:
        problems.append(f"only {words} words checked")
    require(problems)


@cocotb.test()
async def prbs7_counts_injected_errors(dut):
    await inject_errors(dut, DBI_EN, "PRBS7")


@cocotb.test()
async def prbs31_counts_injected_errors(dut):
    await inject_errors(dut, DBI_EN | PRBS31, "PRBS31")


@cocotb.test()
async def delay_override_walk(dut):
    """The override walks the code up to the last code and back down, one step at a time."""
    bench = Bench(dut, corner_params("tt"))
    await bench.start()
    problems = []
    for code, dtrim in ((79, lane_model.DTRIMS - 1), (3, 0)):
        await bench.write(DELAY_OVERRIDE, code | (dtrim << 8))
        status = await bench.run(DBI_EN | ZQ_OVR | DELAY_OVR)
        result = await bench.results()
        if (result["delay_code"], result["dtrim"]) != (code, dtrim):
            problems.append(f"walked to {result['delay_code']} {result['dtrim']}, not {code} {dtrim}")
        if status["step"] < STEP_NAMES.index("align"):
            problems.append(f"status {status}")
    if len(bench.steps) != 79 + 76:
        problems.append(f"{len(bench.steps)} code steps, {79 + 76} expected")
    require(problems + bench.step_errors)


@cocotb.test()
async def register_reset_and_access(dut):
    bench = Bench(dut, corner_params("tt"))
    await bench.start()
    problems = []
    resets = {CTRL: DBI_EN, STATUS: 0, ZQ: 32 | (32 << 8) | (128 << 16), ZQ_OVERRIDE: 32 | (32 << 8),
              DELAY: lane_model.DTRIM_MID << 8, DELAY_OVERRIDE: lane_model.DTRIM_MID << 8, LANES_REG: 0, TRIM_EDGES: 0,
              WORDS: 0, RETRAIN: 0}
    resets.update({TIMEOUT + 4 * k: v for k, v in enumerate((64, 32, 32, 32, 1024, 64, 128))})
    resets.update({WINDOW + 4 * k: 0 for k in range(9)})
    resets.update({ERRORS + 4 * k: 0 for k in range(8)})
    for address, value in resets.items():
        read, error = await bench.read(address, with_error=True)
        if read != value or error:
            problems.append(f"reset {address:#04x}: {read:#x} (error {error}), expected {value:#x}")

    # Read and write fields
    for address, pattern in ((ZQ_OVERRIDE, 0x2A15), (DELAY_OVERRIDE, 0x0B4F), (TIMEOUT + 8, 0xBEEF), (RETRAIN, 0xA5C3E10F),
                             (CTRL, ZQ_OVR | DELAY_OVR | PRBS31 | TRIM_EVEN | TX_USER)):
        for value in (pattern, 0):
            await bench.write(address, value)
            read = await bench.read(address)
            if read != value:
                problems.append(f"{address:#04x}: wrote {value:#x}, read {read:#x}")

    # Read-only registers ignore writes, and an unmapped address answers with an error
    await bench.write(ZQ, 0xFFFFFFFF)
    if await bench.read(ZQ) != resets[ZQ]:
        problems.append("ZQ took a write")
    for address in (0x64, 0xA0, 0xFC, 0x02):
        _, error = await bench.read(address, with_error=True)
        if not error:
            problems.append(f"no error at unmapped {address:#04x}")
        if not await bench.write(address, 0):
            problems.append(f"no error on write to unmapped {address:#04x}")
    require(problems)


# Tracking mode

async def load_driver_codes(bench):
    """The calibration's result written to ZQ_OVERRIDE, so that a case about the strobe skips it."""
    _, pu_code, pd_code, error = bench.comparator.search()
    assert not error, f"the comparator model ends its search with error bits {error:03b}"
    await bench.write(ZQ_OVERRIDE, pu_code | (pd_code << 8))

def user_pattern():
    """A constant word on every DQ lane, none of them equal to a rotation of itself."""
    rng = random.Random(17)
    words = []
    while len(words) < 8:
        word = rng.randrange(1, 0xFFFF)
        if all(((word << k | word >> (16 - k)) & 0xFFFF) != word for k in range(1, 16)):
            words.append(word)
    return sum(word << (16 * lane) for lane, word in enumerate(words))


async def received_words(dut, pattern, count=16):
    """Problems with the next COUNT valid words: each must be the user pattern, lane by lane, so
    the word alignment is intact."""
    for _ in range(40):
        await RisingEdge(dut.pclk)
    seen, wrong = 0, []
    for _ in range(800):
        await RisingEdge(dut.rx_clk)
        await ReadOnly()
        if int(dut.rx_valid.value):
            seen += 1
            word = int(dut.rx_word.value)
            if word != pattern:
                wrong.append(f"{word:032x}")
            if seen == count:
                break
    await RisingEdge(dut.pclk)
    if seen < count:
        return [f"only {seen} valid words received"]
    return [f"received {wrong[0]}, sent {pattern:032x} ({len(wrong)} of {count} words wrong)"] if wrong else []


async def watch_retrain(dut, spans):
    """Start and end, in pclk cycles, of every retrain."""
    busy, began, cycle = 0, None, 0
    while True:
        await RisingEdge(dut.pclk)
        await ReadOnly()
        cycle += 1
        now = int(dut.u_dut.retrain_busy.value)
        if now and not busy:
            began = cycle
        elif busy and not now:
            spans.append(cycle - began)
        busy = now


async def retrain_once(bench, limit=40000):
    """Let the timer start one retrain, turn it off once the retrain runs, and wait for the end.
    Returns the STATUS word after it."""
    spans = []
    cocotb.start_soon(watch_retrain(bench.dut, spans))
    await bench.write(RETRAIN, RETRAIN_INTERVAL)
    running = False
    for _ in range(limit // 32):
        for _ in range(32):
            await RisingEdge(bench.dut.pclk)
        word = await bench.read(STATUS)
        if not running and decode_retrain(word)["running"]:
            running = True
            await bench.write(RETRAIN, 0)
        if decode_retrain(word)["count"] >= 1 and not decode_retrain(word)["running"]:
            break
    bench.retrain_cycles = spans[0] if spans else None
    return word


async def trained_bench(dut, params, control=DBI_EN):
    """The sequence with the comparator model's driver codes through ZQ_OVERRIDE, the training
    checked against the model; returns the bench, the result and the problems."""
    bench = Bench(dut, params)
    await bench.start()
    await load_driver_codes(bench)
    status = await bench.run(control | ZQ_OVR)
    result = await bench.results()
    problems = [f"first sequence {status}"] * (status["status"] != DONE)
    problems += bench.check_training(result, range(lane_model.LANES))
    return bench, result, problems


def retrain_checks(before, after, word, expected_code, expect_error):
    """STATUS after a retrain, and the codes and lanes a retrain must keep."""
    problems = []
    status, retrain = decode_status(word), decode_retrain(word)
    if status["status"] != DONE:
        problems.append(f"status {status} after the retrain")
    if retrain != {"running": 0, "error": int(expect_error), "count": 1}:
        problems.append(f"retrain fields {retrain}, error {int(expect_error)} expected")
    if after["delay_code"] != expected_code:
        problems.append(f"code {after['delay_code']} after the retrain, {expected_code} expected")
    for key in ("dtrim", "pu_code", "pd_code", "flags", "aligned", "trim_edges"):
        if after[key] != before[key]:
            problems.append(f"{key} {before[key]} became {after[key]}")
    return problems


@cocotb.test()
async def retrain_follows_moved_eye(dut):
    """At the ss model parameters the eye moves 5 ps after training; a retrain walks out from the
    present code to the moved window's centre and keeps the ZQ codes, the trim and the word
    alignment (user words still arrive whole)."""
    params = lane_model.load(MODEL_CORNERS / "ss.json")
    pattern = user_pattern()
    dut.tx_word.value = pattern
    bench, before, problems = await trained_bench(dut, params, DBI_EN | TX_USER)
    problems += await received_words(dut, pattern)

    moved = bench.lane.moved(DRIFT_PS)
    expected = lane_model.Training(moved).retrain(before["delay_code"], before["dtrim"])
    if expected["error"] or expected["code"] == before["delay_code"]:
        problems.append(f"the model's retrain gives {expected}, not a move")
    bench.lane = moved
    bench.load_table(moved)
    word = await retrain_once(bench)
    after = await bench.results()
    problems += retrain_checks(before, after, word, expected["code"], False)
    for key, window in expected["windows"].items():
        if after["windows"][key] != window:
            problems.append(f"lane {key[0]} {key[1]} window {after['windows'][key]}, model {window}")
    problems += await received_words(dut, pattern)
    dut._log.info("eye moved %.1f ps: code %d -> %d (model %d), common window %s, retrain %s pclk cycles",
                  DRIFT_PS, before["delay_code"], after["delay_code"], expected["code"], expected["common"],
                  bench.retrain_cycles)
    require(problems + bench.step_errors)


@cocotb.test()
async def retrain_window_at_line_end(dut):
    """The eye moves earlier until the window that holds the present code runs into code 0: the
    retrain keeps the old code and sets its own error flag."""
    # No corner trains this close to code 0, so the case runs on a hand-written file
    params = lane_model.load(CASES / "corner_ss.json")
    bench, before, problems = await trained_bench(dut, params)
    code, dtrim = before["delay_code"], before["dtrim"]
    shift, expected = 0.0, None
    while shift > -params["ui_ps"] / 2:
        shift -= 0.5
        expected = lane_model.Training(bench.lane.moved(shift)).retrain(code, dtrim)
        if expected["error"]:
            break
    if expected is None or expected["error"] != "line_end":
        problems.append(f"no shift puts code {code} in a window at the line's end ({expected})")
    moved = bench.lane.moved(shift)
    bench.lane = moved
    bench.load_table(moved)
    steps = len(bench.steps)
    word = await retrain_once(bench)
    after = await bench.results()
    problems += retrain_checks(before, after, word, code, True)
    if len(bench.steps) == steps:
        problems.append("the retrain never walked")
    dut._log.info("eye moved %.1f ps: code %d kept after %d code steps, retrain %s pclk cycles", shift, code,
                  len(bench.steps) - steps, bench.retrain_cycles)
    require(problems + bench.step_errors)


@cocotb.test()
async def retrain_closed_eye_keeps_codes(dut):
    """Every sampler fails after training: the present code fails, so the retrain keeps the old
    codes without a step and sets its error flag."""
    params = lane_model.load(MODEL_CORNERS / "ss.json")
    bench, before, problems = await trained_bench(dut, params)
    closed = bench.lane.moved(dead_lanes=range(lane_model.LANES))
    expected = lane_model.Training(closed).retrain(before["delay_code"], before["dtrim"])
    if expected["error"] != "none":
        problems.append(f"the model's retrain gives {expected}")
    bench.lane = closed
    bench.load_table(closed)
    steps = len(bench.steps)
    word = await retrain_once(bench)
    after = await bench.results()
    problems += retrain_checks(before, after, word, before["delay_code"], True)
    if len(bench.steps) != steps:
        problems.append(f"{len(bench.steps) - steps} code steps in a retrain whose first code failed")
    dut._log.info("closed eye: code %d kept, retrain %s pclk cycles", after["delay_code"], bench.retrain_cycles)
    require(problems + bench.step_errors)


@cocotb.test()
async def odd_window_half_code_late(dut):
    """V16: at the ss model parameters the odd sampler runs half a delay step early, so its
    window lies half a code later in the line. The eye is centred on a code, so the even
    window's edge codes place its centre exactly, and the trim must then leave at most one trim
    step of duty error. (Off the code grid, the even window's edges carry up to half a step of
    their own, which check_duty allows.)"""
    params = copy.deepcopy(lane_model.load(MODEL_CORNERS / "ss.json"))
    timing = params["timing"]
    timing["trimmed"] = "odd"
    delay = timing["delay_ps"]
    step = delay[41] - delay[40]
    timing["sample_ps"]["odd"] = timing["sample_ps"]["even"] - step / 2

    # Centre the even sampler's eye on the nearest code
    lane = lane_model.Lane(params)
    centre = lane.centre_ps - timing["sample_ps"]["even"]
    centre += (int((delay[1] - centre) // lane.ui) + 1) * lane.ui
    code = min(range(1, lane_model.CODES - 1), key=lambda c: abs(delay[c] - centre))
    timing["eye_centre_ps"] += delay[code] - centre
    lane = lane_model.Lane(params)
    middle = lane_model.DTRIM_MID
    runs = {s: lane_model.whole_runs([lane.passes(0, s, c, middle) for c in range(lane_model.CODES)])
            for s in lane_model.SAMPLERS}

    problems = []
    bench = Bench(dut, params)
    await bench.start()
    await load_driver_codes(bench)
    status = await bench.run(DBI_EN | ZQ_OVR)
    result = await bench.results()
    problems += [f"status {status}"] * (status["status"] != DONE)
    problems += bench.check_training(result, range(lane_model.LANES))
    trims = timing["dtrim_ps"]
    trim_step = max(abs(trims[k + 1] - trims[k]) for k in range(lane_model.DTRIMS - 1))
    untrimmed_gap = lane.centre_gap_ps(middle, result["delay_code"])
    gap = lane.centre_gap_ps(result["dtrim"], result["delay_code"])
    if untrimmed_gap <= trim_step:
        problems.append(f"the case needs no trim: {untrimmed_gap:.2f} ps at the middle trim")
    if gap > trim_step:
        problems.append(f"duty error {gap:.2f} ps after the trim, above one trim step of {trim_step:.2f} ps")
    report_training(dut, "odd half a code late", bench, status, result)
    dut._log.info("windows at the middle trim %s; duty error %.2f ps before and %.2f ps after the trim", runs,
                  untrimmed_gap, gap)
    require(problems)
