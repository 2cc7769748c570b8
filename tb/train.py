"""Calibration and strobe training of brolane_logic in Icarus, for the model bench."""

import json
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent


def sources(toplevel="tb_brolane"):
    rtl = ROOT / "rtl"
    return [rtl / "brolane_pkg.sv"] + sorted(p for p in rtl.glob("*.sv") if p.name != "brolane_pkg.sv") + [HERE / f"{toplevel}.sv"]


def simulate(test_module, testcases, workdir, extra_env=None, toplevel="tb_brolane"):
    """Build TOPLEVEL in WORKDIR and run TESTCASES of TEST_MODULE; returns (tests, failures)."""
    from cocotb_tools.runner import get_results, get_runner

    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    build = workdir / f"sim_build_{toplevel}"
    runner = get_runner("icarus")
    runner.build(sources=sources(toplevel), hdl_toplevel=toplevel, build_dir=build,
                 timescale=("1ps", "1ps"), build_args=["-g2012"], always=True,
                 log_file=workdir / f"build_{toplevel}.log")
    # The runner hands its own sys.path to the simulator as PYTHONPATH
    if str(HERE) not in sys.path:
        sys.path.insert(0, str(HERE))
    env = dict(extra_env or {})
    results = workdir / f"{test_module}.xml"
    results.unlink(missing_ok=True)
    runner.test(test_module=test_module, hdl_toplevel=toplevel, build_dir=build, test_dir=workdir,
                testcase=list(testcases), extra_env=env, results_xml=str(results), seed=1,
                log_file=workdir / f"{test_module}.log")
    return get_results(results)


def train(params_path, pu_code, pd_code, workdir, trace=None):
    """Run brolane_logic's bring-up sequence in Icarus on one corner's parameter file, with the
    driver codes PU_CODE and PD_CODE loaded through the ZQ override register, so that the ZQ
    search is skipped and the strobe is trained on the lane the file describes.

    WORKDIR holds the build, the log (train_entry.log) and train.json. The result is a dict:

        status        "done", or "error" when a step failed (a flagged lane is an error too)
        step, cause   the last step run and, for an error, why it ended ("timeout",
                      "calibration", "lane_flagged", "no_window", "prbs_errors" or "none")
        delay_code    trained delay code, 0 to 79
        dtrim         trained duty trim of the strobe merge, 0 to 63 (32 is the middle)
        windows       {"even": [...], "odd": [...]}, for DQ0..DQ7 and DBI the run of passing codes
                      that holds the trained code at the trained dtrim, as [first, last], or None
                      for a lane that is flagged or fails there
        flagged_lanes lanes left out for want of a window
        pu_code, pd_code  the driver codes the logic applied
        trim_edges    [lower, upper], the trims at which the trimmed sampler's window edges met the
                      untrimmed window's first and last codes; dtrim lies halfway between
        step_errors   any delay-code step larger than one or closer than 8 strobe cycles (empty)
        check_problems  where the training differs from the logic bench's replay of it on the same
                      file, or breaks the corner case's rules (empty)

    With TRACE, a path, the run also writes there every change of the code and trim
    ("steps": [ps, code, dtrim]) and every measurement ("measures": [ps, code, dtrim, even
    pass bits, odd pass bits], bit l for lane l).

    A build or simulation failure, or a test that does not finish, raises RuntimeError.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    output = workdir / "train.json"
    output.unlink(missing_ok=True)
    env = {
        "BROLANE_TRAIN_PARAMS": str(Path(params_path).resolve()),
        "BROLANE_TRAIN_PU": str(int(pu_code)),
        "BROLANE_TRAIN_PD": str(int(pd_code)),
        "BROLANE_TRAIN_OUT": str(output),
    }
    if trace:
        env["BROLANE_TRAIN_TRACE"] = str(Path(trace).resolve())
    try:
        tests, failures = simulate("train_entry", ["train_entry"], workdir, env)
    except Exception as error:
        raise RuntimeError(f"training simulation failed: {error}") from error
    if tests != 1 or failures or not output.exists():
        raise RuntimeError(f"training simulation did not finish; see {workdir / 'train_entry.log'}")
    result = json.loads(output.read_text())
    result["windows"] = {s: [tuple(w) if w else None for w in ws] for s, ws in result["windows"].items()}
    return result


def calibrate(params_path, workdir):
    """Run brolane_logic's ZQ calibration in Icarus against the replica and comparator tables of
    one corner's parameter file (the "zq" part), with the comparator's own offset from the file.

    Returns {"status": "done" or "error", "zq_error": bits (0 auto-zero, 1 pull-up, 2 pull-down),
    "failed_search": None or the step that ended at an end of its range, "os_code", "pu_code",
    "pd_code"}. On an error pu_code and pd_code are the driver codes the logic kept, not a result.
    A simulation that fails or does not finish raises RuntimeError.
    """
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    output = workdir / "calibrate.json"
    output.unlink(missing_ok=True)
    env = {"BROLANE_TRAIN_PARAMS": str(Path(params_path).resolve()), "BROLANE_TRAIN_OUT": str(output)}
    try:
        tests, failures = simulate("train_entry", ["calibrate_entry"], workdir, env)
    except Exception as error:
        raise RuntimeError(f"calibration simulation failed: {error}") from error
    if tests != 1 or failures or not output.exists():
        raise RuntimeError(f"calibration simulation did not finish; see {workdir / 'train_entry.log'}")
    result = json.loads(output.read_text())
    if result["status"] == "unfinished":
        raise RuntimeError("calibration did not end within the simulated time")
    return result


if __name__ == "__main__":
    if len(sys.argv) == 3:
        print(json.dumps(calibrate(*sys.argv[1:]), indent=1))
    elif len(sys.argv) == 5:
        print(json.dumps(train(*sys.argv[1:]), indent=1))
    else:
        sys.exit("usage: train.py PARAMS.json WORKDIR (calibration) or train.py PARAMS.json PU_CODE PD_CODE WORKDIR")
