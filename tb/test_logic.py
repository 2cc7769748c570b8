"""cocotb tests of brolane_logic around the lane and comparator models."""

import os
import random
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

import lane_model

CASES = Path(os.environ.get("BROLANE_CASES", Path(__file__).resolve().parent.parent / "tests" / "cases"))
CORNERS = ("tt", "ss", "ff", "skew_vdd_high", "skew_vdd_low")

# Registers
CTRL, STATUS, ZQ, ZQ_OVERRIDE, DELAY, DELAY_OVERRIDE, LANES_REG, OFFSETS, WORDS = range(0, 0x24, 4)
TIMEOUT, WINDOW, ERRORS = 0x24, 0x40, 0x80
START, ZQ_OVR, DELAY_OVR, DBI_EN, PRBS31, TRIM_EVEN, CLEAR, TX_USER = (1 << k for k in range(8))
IDLE, BUSY, DONE, ERROR = range(4)
STATUS_NAMES = ("idle", "busy", "done", "error")
STEP_NAMES = ("reset", "auto_zero", "pull_up", "pull_down", "train", "align", "check")
CAUSE_NAMES = ("none", "timeout", "calibration", "lane_flagged", "no_window", "prbs_errors")
CAUSE_NONE, CAUSE_TIMEOUT, CAUSE_CALIBRATION, CAUSE_LANE_FLAGGED, CAUSE_NO_WINDOW, CAUSE_PRBS = range(6)

STROBE_PERIOD_PS = 125
MIN_STEP_SPACING_PS = 8 * STROBE_PERIOD_PS
OFFSET_RESIDUAL_MV = 1.5
SEQUENCE_LIMIT_PCLK = 60000


class Bench:
    def __init__(self, dut, params, comparator=None, dead_lanes=()):
        self.dut = dut
        self.params = params
        self.lane = lane_model.Lane(params, dead_lanes)
        self.comparator = comparator or lane_model.Comparator(params)
        self.steps = []
        self.step_errors = []

    async def start(self, trim_even=None):
        dut = self.dut
        dut.rst_n.value = 0
        dut.stop_rx.value = 0
        dut.psel.value = 0
        dut.penable.value = 0
        for index, word in enumerate(self.lane.table()):
            dut.pass_table[index].value = word
        await Timer(10, "ns")
        dut.rst_n.value = 1
        for _ in range(4):
            await RisingEdge(dut.pclk)
        cocotb.start_soon(self.answer_comparator())
        cocotb.start_soon(self.watch_delay())

    async def answer_comparator(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.zq_clk)
            decision = self.comparator.decide(
                int(dut.zq_short.value), int(dut.zq_sel.value), int(dut.zq_os.value),
                int(dut.zq_pu.value), int(dut.zq_pd.value))
            await Timer(200, "ps")
            dut.zq_cmp.value = decision

    async def watch_delay(self):
        """Every change of the delay code or dtrim is one step, and steps of the code are at
        least 8 strobe cycles apart."""
        dut = self.dut
        code, dtrim = int(dut.delay_code.value), int(dut.dtrim.value)
        last = None
        while True:
            await RisingEdge(dut.pclk)
            await ReadOnly()
            now_code, now_dtrim = int(dut.delay_code.value), int(dut.dtrim.value)
            now = cocotb.utils.get_sim_time("ps")
            if now_code != code:
                if abs(now_code - code) != 1:
                    self.step_errors.append(f"code {code} -> {now_code} at {now} ps")
                if last is not None and now - last < MIN_STEP_SPACING_PS:
                    self.step_errors.append(f"code step {now - last} ps after the last at {now} ps")
                self.steps.append(now)
                last = now
            if abs(now_dtrim - dtrim) > 1:
                self.step_errors.append(f"dtrim {dtrim} -> {now_dtrim} at {now} ps")
            code, dtrim = now_code, now_dtrim

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        error = int(dut.pslverr.value)
        dut.psel.value = 0
        dut.penable.value = 0
        return error

    async def read(self, address, with_error=False):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.paddr.value = address
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await ReadOnly()
        value, error = int(dut.prdata.value), int(dut.pslverr.value)
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        return (value, error) if with_error else value

    async def park(self):
        """Load the delay override with the centre of the model's common window at the middle
        dtrim, for cases that skip training."""
        start, end = self.lane.common(lane_model.DTRIM_MID, range(lane_model.LANES))
        await self.write(DELAY_OVERRIDE, (start + end) // 2 | (lane_model.DTRIM_MID << 8))

    async def run(self, control=DBI_EN, limit=SEQUENCE_LIMIT_PCLK):
        """Start the sequence and wait until it ends; returns the status fields."""
        await self.write(CTRL, control | START)
        for _ in range(limit // 64):
            for _ in range(64):
                await RisingEdge(self.dut.pclk)
            status = await self.read(STATUS)
            if status & 3 not in (BUSY,):
                break
        return decode_status(status)

    async def results(self):
        zq = await self.read(ZQ)
        delay = await self.read(DELAY)
        lanes = await self.read(LANES_REG)
        offsets = await self.read(OFFSETS)
        windows = {}
        for lane in range(lane_model.LANES):
            word = await self.read(WINDOW + 4 * lane)
            windows[lane, "even"] = (word & 0x7F, (word >> 8) & 0x7F) if word & 0x80 else None
            windows[lane, "odd"] = ((word >> 16) & 0x7F, (word >> 24) & 0x7F) if word & 0x800000 else None
        return {
            "pu_code": zq & 0x3F, "pd_code": (zq >> 8) & 0x3F, "os_code": (zq >> 16) & 0xFF,
            "delay_code": delay & 0x7F, "dtrim": (delay >> 8) & 0x3F,
            "flags": lanes & 0x1FF, "aligned": (lanes >> 16) & 0x1FF,
            "offset_before": signed(offsets & 0x1FF, 9), "offset_after": signed((offsets >> 16) & 0x1FF, 9),
            "windows": windows,
        }

    def check_training(self, result, live_lanes):
        """The windows match the model at the trained dtrim, the code sits at the centre of the
        widest common window, and the trim brings the even and odd centres together."""
        problems = []
        expected = self.lane.windows(result["dtrim"])
        for lane in live_lanes:
            for sampler in lane_model.SAMPLERS:
                if result["windows"][lane, sampler] != expected[lane, sampler]:
                    problems.append(f"lane {lane} {sampler} window {result['windows'][lane, sampler]}, "
                                    f"model {expected[lane, sampler]}")
        common = self.lane.common(result["dtrim"], live_lanes)
        if common is None:
            problems.append("the model has no common window at the trained dtrim")
        elif result["delay_code"] != (common[0] + common[1]) // 2:
            problems.append(f"code {result['delay_code']}, centre of {common} expected")
        step = self.params["timing"]["delay_ps"][41] - self.params["timing"]["delay_ps"][40]
        gap = self.lane.centre_gap_ps(result["dtrim"], result["delay_code"])
        best = min(self.lane.centre_gap_ps(d, result["delay_code"]) for d in range(lane_model.DTRIMS))
        if gap > best + step:
            problems.append(f"even and odd centres {gap:.2f} ps apart at dtrim {result['dtrim']}, "
                            f"best {best:.2f} ps, delay step {step:.2f} ps")
        if not self.steps:
            problems.append("the delay code never moved")
        return problems + self.step_errors


def signed(value, bits):
    return value - (1 << bits) if value >> (bits - 1) else value


def decode_status(word):
    return {"status": word & 3, "step": (word >> 2) & 7, "cause": (word >> 5) & 7, "zq_error": (word >> 8) & 7}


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
