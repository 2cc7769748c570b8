"""Register map and bench driver of brolane_logic, shared by the cocotb tests and the training entry."""

import os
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
