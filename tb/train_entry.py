"""cocotb test behind train.train(): one training run with the ZQ codes loaded through the overrides."""

import json
import os

import cocotb

import lane_model
from test_logic import CAUSE_NAMES, DBI_EN, STEP_NAMES, STATUS_NAMES, TRIM_EVEN, ZQ_OVR, ZQ_OVERRIDE, Bench


@cocotb.test()
async def train_entry(dut):
    params = lane_model.load(os.environ["BROLANE_TRAIN_PARAMS"])
    pu_code = int(os.environ["BROLANE_TRAIN_PU"])
    pd_code = int(os.environ["BROLANE_TRAIN_PD"])
    bench = Bench(dut, params)
    await bench.start()
    await bench.write(ZQ_OVERRIDE, pu_code | (pd_code << 8))
    control = DBI_EN | ZQ_OVR | (TRIM_EVEN if params["timing"]["trimmed"] == "even" else 0)
    status = await bench.run(control)
    result = await bench.results()
    lanes = range(lane_model.LANES)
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
        "centre_offset_half_codes": {"before_trim": result["offset_before"], "after_trim": result["offset_after"]},
        "step_errors": bench.step_errors,
    }
    with open(os.environ["BROLANE_TRAIN_OUT"], "w") as handle:
        json.dump(summary, handle, indent=1)
