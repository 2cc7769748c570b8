"""cocotb tests behind train.train() and train.calibrate()."""

import json
import os

import cocotb
from cocotb.triggers import ReadOnly, RisingEdge
from cocotb.utils import get_sim_time

import lane_model
from logic_bench import (BUSY, CAUSE_CALIBRATION, CAUSE_NAMES, CTRL, DBI_EN, START, STATUS, STATUS_NAMES, STEP_NAMES,
                        TRIM_EVEN, ZQ, ZQ_OVERRIDE, ZQ_OVR, Bench, decode_status)


async def record_trace(dut, trace):
    """Every change of the delay code or trim, and every measurement that training takes with the
    pass bits of each lane's even and odd sampler (bit l for lane l)."""
    code = dtrim = ack = None
    while True:
        await RisingEdge(dut.pclk)
        await ReadOnly()
        now = get_sim_time("ps")
        now_code, now_dtrim = int(dut.delay_code.value), int(dut.dtrim.value)
        if (now_code, now_dtrim) != (code, dtrim):
            trace["steps"].append([now, now_code, now_dtrim])
            code, dtrim = now_code, now_dtrim
        now_ack = int(dut.u_dut.measure_ack.value)
        if ack is not None and now_ack != ack:
            mask = (1 << lane_model.LANES) - 1
            trace["measures"].append([now, now_code, now_dtrim, ~int(dut.u_dut.fail_even.value) & mask,
                                      ~int(dut.u_dut.fail_odd.value) & mask])
        ack = now_ack


@cocotb.test()
async def train_entry(dut):
    params = lane_model.load(os.environ["BROLANE_TRAIN_PARAMS"])
    pu_code = int(os.environ["BROLANE_TRAIN_PU"])
    pd_code = int(os.environ["BROLANE_TRAIN_PD"])
    bench = Bench(dut, params)
    await bench.start()
    trace = {"steps": [], "measures": []}
    if os.environ.get("BROLANE_TRAIN_TRACE"):
        cocotb.start_soon(record_trace(dut, trace))
    await bench.write(ZQ_OVERRIDE, pu_code | (pd_code << 8))
    control = DBI_EN | ZQ_OVR | (TRIM_EVEN if params["timing"]["trimmed"] == "even" else 0)
    status = await bench.run(control)
    result = await bench.results()
    lanes = range(lane_model.LANES)

    # The corner case's checks of the training against a replay on the model, without the step
    # errors, which are listed apart
    problems = bench.check_training(result, lanes)
    problems = problems[:len(problems) - len(bench.step_errors)]
    summary = {
        "status": STATUS_NAMES[status["status"]],
        "step": STEP_NAMES[status["step"]],
        "cause": CAUSE_NAMES[status["cause"]],
        "delay_code": result["delay_code"],
        "dtrim": result["dtrim"],
        "windows": {s: [result["windows"][lane, s] for lane in lanes] for s in lane_model.SAMPLERS},
        "flagged_lanes": [lane for lane in lanes if result["flags"] >> lane & 1],
        "pu_code": result["pu_code"],
        "pd_code": result["pd_code"],
        "trim_edges": list(result["trim_edges"]),
        "step_errors": bench.step_errors,
        "check_problems": problems,
    }
    with open(os.environ["BROLANE_TRAIN_OUT"], "w") as handle:
        json.dump(summary, handle, indent=1)
    if os.environ.get("BROLANE_TRAIN_TRACE"):
        with open(os.environ["BROLANE_TRAIN_TRACE"], "w") as handle:
            json.dump(trace, handle)


@cocotb.test()
async def calibrate_entry(dut):
    params = lane_model.load(os.environ["BROLANE_TRAIN_PARAMS"])
    bench = Bench(dut, params)
    await bench.start()
    await bench.write(CTRL, DBI_EN | START)

    # Calibration is over once the sequencer reaches training or stops
    for _ in range(400):
        for _ in range(16):
            await RisingEdge(dut.pclk)
        status = decode_status(await bench.read(STATUS))
        if status["status"] != BUSY or status["step"] >= STEP_NAMES.index("train"):
            break
    zq = await bench.read(ZQ)
    summary = {
        "status": "error" if status["cause"] == CAUSE_CALIBRATION else (
            "done" if status["step"] >= STEP_NAMES.index("train") else "unfinished"),
        "zq_error": status["zq_error"],
        "failed_search": STEP_NAMES[status["step"]] if status["cause"] == CAUSE_CALIBRATION else None,
        "os_code": (zq >> 16) & 0xFF,
        "pu_code": zq & 0x3F,
        "pd_code": (zq >> 8) & 0x3F,
    }
    with open(os.environ["BROLANE_TRAIN_OUT"], "w") as handle:
        json.dump(summary, handle, indent=1)
