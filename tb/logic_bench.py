"""Register map and bench driver of brolane_logic, shared by the cocotb tests and the training entry."""

import os
from pathlib import Path

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge, Timer

import lane_model

CASES = Path(os.environ.get("BROLANE_CASES", Path(__file__).resolve().parent.parent / "tests" / "cases"))
CORNERS = ("tt", "ss", "ff", "skew_vdd_high", "skew_vdd_low")

# Registers
CTRL, STATUS, ZQ, ZQ_OVERRIDE, DELAY, DELAY_OVERRIDE, LANES_REG, TRIM_EDGES, WORDS = range(0, 0x24, 4)
TIMEOUT, WINDOW, ERRORS, RETRAIN = 0x24, 0x40, 0x80, 0xA4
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
        self.load_table(self.lane)
        await Timer(10, "ns")
        dut.rst_n.value = 1
        for _ in range(4):
            await RisingEdge(dut.pclk)
        cocotb.start_soon(self.answer_comparator())
        cocotb.start_soon(self.watch_delay())

    def load_table(self, lane):
        """Write LANE's pass table into the bench, at once, as the lane's own eye would move."""
        for index, word in enumerate(lane.table()):
            self.dut.pass_table[index].value = word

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
        edges = await self.read(TRIM_EDGES)
        windows = {}
        for lane in range(lane_model.LANES):
            word = await self.read(WINDOW + 4 * lane)
            windows[lane, "even"] = (word & 0x7F, (word >> 8) & 0x7F) if word & 0x80 else None
            windows[lane, "odd"] = ((word >> 16) & 0x7F, (word >> 24) & 0x7F) if word & 0x800000 else None
        return {
            "pu_code": zq & 0x3F, "pd_code": (zq >> 8) & 0x3F, "os_code": (zq >> 16) & 0xFF,
            "delay_code": delay & 0x7F, "dtrim": (delay >> 8) & 0x3F,
            "flags": lanes & 0x1FF, "aligned": (lanes >> 16) & 0x1FF,
            "trim_edges": (edges & 0x3F, (edges >> 8) & 0x3F),
            "windows": windows,
        }

    def check_training(self, result, live_lanes):
        """The codes, trim edges and windows equal a replay of the training on the model, and the
        result holds on its own: the code is the centre of a whole common window, found in the
        lowest common run of the untrimmed sampler within one code of the widest (V14), and the
        trim puts the trimmed sampler's window centre within one trim step of the untrimmed
        window's centre as its edge codes place it (V16)."""
        problems = []
        lane = self.lane
        replay = lane_model.Training(lane).train()
        code, dtrim = result["delay_code"], result["dtrim"]
        if (code, dtrim, result["trim_edges"]) != (replay["code"], replay["dtrim"], replay["edges"]):
            problems.append(f"code {code}, dtrim {dtrim}, trim edges {result['trim_edges']}; replay "
                            f"{replay['code']}, {replay['dtrim']}, {replay['edges']}")

        # Windows: each live lane's runs that hold the trained code
        for number in live_lanes:
            for sampler in lane_model.SAMPLERS:
                expected = lane_model.run_at([lane.passes(number, sampler, c, dtrim) for c in range(lane_model.CODES)], code)
                if result["windows"][number, sampler] != expected:
                    problems.append(f"lane {number} {sampler} window {result['windows'][number, sampler]}, "
                                    f"model {expected}")

        # The code is the centre of a whole window of both samplers
        both = [all(lane.passes(l, s, c, dtrim) for l in live_lanes for s in lane_model.SAMPLERS)
                for c in range(lane_model.CODES)]
        common = lane_model.run_at(both, code)
        if common is None or common[0] == 0 or common[1] == lane_model.CODES - 1:
            problems.append(f"code {code} is not inside a whole common window ({common})")
        elif code != (common[0] + common[1]) // 2:
            problems.append(f"code {code}, centre of {common} expected")

        # V14: the lowest untrimmed run within one code of the widest
        untrimmed = [all(lane.passes(l, lane.untrimmed, c, dtrim) for l in live_lanes) for c in range(lane_model.CODES)]
        chosen = lane_model.lowest_near_widest(untrimmed)
        if chosen is None or not chosen[0] <= code <= chosen[1]:
            problems.append(f"code {code} outside the lowest untrimmed run near the widest, {chosen}")
        else:
            problems += self.check_duty(chosen, dtrim, result["trim_edges"], live_lanes)
        if not self.steps:
            problems.append("the delay code never moved")
        return problems + self.step_errors

    def check_duty(self, window, dtrim, edges, live_lanes):
        """V16: the trimmed sampler's window centre lies within one trim step of the centre of
        the untrimmed window's edge codes, and the duty error left is at most half a delay step
        (the untrimmed edges are only known to a code) plus one trim step."""
        timing = self.params["timing"]
        delay, trims = timing["delay_ps"], timing["dtrim_ps"]
        low, high = min(edges) - 1, max(edges) + 1
        trim_step = max(abs(trims[k + 1] - trims[k]) for k in range(max(low, 0), min(high, lane_model.DTRIMS - 1)))
        first, last = window
        delay_step = max(delay[first] - delay[first - 1], delay[last + 1] - delay[last])
        grid = (delay[first] + delay[last]) / 2
        centre = self.lane.window_centre_ps(self.lane.timing["trimmed"], dtrim, live_lanes, grid)
        gap = self.lane.centre_gap_ps(dtrim, (first + last) // 2)
        self.duty = {"trimmed_from_grid_ps": centre - grid, "trim_step_ps": trim_step, "gap_ps": gap,
                     "delay_step_ps": delay_step}
        problems = []
        if abs(centre - grid) > trim_step + 1e-9:
            problems.append(f"trimmed window centre {centre - grid:+.2f} ps from the untrimmed edge codes' centre, "
                            f"trim step {trim_step:.2f} ps")
        if gap > delay_step / 2 + trim_step + 1e-9:
            problems.append(f"duty error {gap:.2f} ps, above half a delay step ({delay_step:.2f} ps) plus a trim step")
        return problems

def signed(value, bits):
    return value - (1 << bits) if value >> (bits - 1) else value


def decode_status(word):
    return {"status": word & 3, "step": (word >> 2) & 7, "cause": (word >> 5) & 7, "zq_error": (word >> 8) & 7}


def decode_retrain(word):
    """Retrain fields of STATUS: running, the sticky error and the count since the last start."""
    return {"running": (word >> 11) & 1, "error": (word >> 12) & 1, "count": (word >> 16) & 0xFF}
