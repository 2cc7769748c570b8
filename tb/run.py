#!/usr/bin/env python3
"""Logic bench: the cocotb tests of brolane_logic and the Icarus reset test."""

import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches"))

import simulate  # noqa: E402
import train  # noqa: E402

LOGIC_TESTS = [
    "corner_tt", "corner_ss", "corner_ff", "corner_skew_vdd_high", "corner_skew_vdd_low",
    "rzq_open", "rzq_shorted", "comparator_offset_plus_3sigma", "comparator_offset_minus_3sigma",
    "lane_without_eye",
    "timeout_reset", "timeout_auto_zero", "timeout_pull_up", "timeout_pull_down", "timeout_train",
    "timeout_align", "timeout_check", "timeout_strobe_lost",
    "prbs7_counts_injected_errors", "prbs31_counts_injected_errors",
    "delay_override_walk", "register_reset_and_access",
    "retrain_follows_moved_eye", "retrain_window_at_line_end", "retrain_closed_eye_keeps_codes",
    "odd_window_half_code_late",
]
DBI_TESTS = ["dbi_encoder_random_words", "dbi_decoder_random_words"]


class BenchError(RuntimeError):
    pass


def outcomes(results_xml):
    """Test name and pass for every test case in a cocotb results file."""
    if not results_xml.is_file():
        raise BenchError(f"{results_xml} was not written")
    try:
        root = ElementTree.parse(results_xml).getroot()
    except ElementTree.ParseError as error:
        raise BenchError(f"{results_xml}: {error}") from None
    found = {}
    for case in root.iter("testcase"):
        failed = case.find("failure") is not None or case.find("error") is not None
        found[case.get("name")] = not failed
    return found


def cocotb_suite(module, tests, workdir, toplevel):
    try:
        train.simulate(module, tests, workdir, toplevel=toplevel)
    except RuntimeError as error:
        # A failing test is counted below; only a missing results file stops the bench
        if not (Path(workdir) / f"{module}.xml").is_file():
            raise BenchError(f"{module}: {error}") from None
    found = outcomes(Path(workdir) / f"{module}.xml")
    return {name: found.get(name, False) for name in tests}


def reset_test(workdir):
    binary = workdir / "reset_test.vvp"
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), "-s", "reset_test",
         *map(str, train.sources("reset_test"))],
        capture_output=True, text=True)
    if build.returncode != 0:
        raise BenchError(f"reset test does not build: {build.stderr.strip()[-400:]}")
    run = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, timeout=300)
    for line in run.stdout.splitlines():
        if line.startswith("unknown:"):
            print(f"reset test, outputs still unknown:{line[len('unknown:'):]}")
    found = re.search(r"^reset_unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
    checks = re.search(r"^reset_checks = 3$", run.stdout, re.MULTILINE)
    if run.returncode != 0 or not found or not checks:
        raise BenchError("reset test did not finish")
    return int(found.group(1))


def body():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    results = {}
    results.update(cocotb_suite("test_logic", LOGIC_TESTS, workdir, "tb_brolane"))
    results.update(cocotb_suite("test_dbi", DBI_TESTS, workdir, "tb_dbi"))
    for name, passed in results.items():
        print(f"{'PASS' if passed else 'FAIL'} {name}")
    unknown = reset_test(workdir)

    return {
        "failures": sum(not passed for passed in results.values()),
        "tests_run": len(results),
        "reset_unknown_outputs": unknown,
    }


if __name__ == "__main__":
    simulate.bench_main("logic", body, errors=(BenchError, OSError, subprocess.SubprocessError))
