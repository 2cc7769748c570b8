"""cocotb tests of brolane_logic around the lane and comparator models."""

import random

import cocotb
from cocotb.triggers import RisingEdge

import lane_model
from logic_bench import (CASES, CTRL, STATUS, ZQ, ZQ_OVERRIDE, DELAY, DELAY_OVERRIDE, LANES_REG, OFFSETS,
                         WORDS, TIMEOUT, WINDOW, ERRORS, ZQ_OVR, DELAY_OVR, DBI_EN, PRBS31, TRIM_EVEN, CLEAR,
                         TX_USER, DONE, ERROR, STEP_NAMES, CAUSE_TIMEOUT, CAUSE_CALIBRATION,
                         CAUSE_LANE_FLAGGED, OFFSET_RESIDUAL_MV, Bench)


def corner_params(name):
    return lane_model.load(CASES / f"corner_{name}.json")


def require(problems):
    assert not problems, "; ".join(problems)


async def calibrate_and_train(dut, corner):
    params = corner_params(corner)
    bench = Bench(dut, params)
    await bench.start()
    status = await bench.run()
    result = await bench.results()
    problems = []
    if status["status"] != DONE:
        problems.append(f"status {status}")
    os_code, pu_code, pd_code, _ = bench.comparator.search()
    if (result["os_code"], result["pu_code"], result["pd_code"]) != (os_code, pu_code, pd_code):
        problems.append(f"codes {result['os_code']} {result['pu_code']} {result['pd_code']}, "
                        f"model {os_code} {pu_code} {pd_code}")
    problems += bench.check_training(result, range(lane_model.LANES))
    dut._log.info("%s: %s %s", corner, status, {k: v for k, v in result.items() if k != "windows"})
    spacing = min(b - a for a, b in zip(bench.steps, bench.steps[1:]))
    gap = bench.lane.centre_gap_ps(result["dtrim"], result["delay_code"])
    best = min(bench.lane.centre_gap_ps(d, result["delay_code"]) for d in range(lane_model.DTRIMS))
    dut._log.info("%s: %d code steps at least %d ps apart, even and odd centres %.2f ps apart (best dtrim %.2f ps), "
                  "common window %s", corner, len(bench.steps), spacing, gap, best,
                  bench.lane.common(result["dtrim"], range(lane_model.LANES)))
    require(problems)


@cocotb.test()
async def corner_tt(dut):
    await calibrate_and_train(dut, "tt")


@cocotb.test()
async def corner_ss(dut):
    await calibrate_and_train(dut, "ss")


@cocotb.test()
async def corner_ff(dut):
    await calibrate_and_train(dut, "ff")


@cocotb.test()
async def corner_skew_vdd_high(dut):
    await calibrate_and_train(dut, "skew_vdd_high")


@cocotb.test()
async def corner_skew_vdd_low(dut):
    await calibrate_and_train(dut, "skew_vdd_low")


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
              DELAY: lane_model.DTRIM_MID << 8, DELAY_OVERRIDE: lane_model.DTRIM_MID << 8, LANES_REG: 0, OFFSETS: 0, WORDS: 0}
    resets.update({TIMEOUT + 4 * k: v for k, v in enumerate((64, 32, 32, 32, 1024, 64, 128))})
    resets.update({WINDOW + 4 * k: 0 for k in range(9)})
    resets.update({ERRORS + 4 * k: 0 for k in range(8)})
    for address, value in resets.items():
        read, error = await bench.read(address, with_error=True)
        if read != value or error:
            problems.append(f"reset {address:#04x}: {read:#x} (error {error}), expected {value:#x}")

    # Read and write fields
    for address, pattern in ((ZQ_OVERRIDE, 0x2A15), (DELAY_OVERRIDE, 0x0B4F), (TIMEOUT + 8, 0xBEEF),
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
