"""Tests of the logic bench's own reading of cocotb results."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import run  # noqa: E402

RESULTS = """<testsuites><testsuite name="all" tests="3" failures="1">
<testcase name="corner_tt" classname="test_logic"/>
<testcase name="corner_ss" classname="test_logic"><failure message="status"/></testcase>
<testcase name="rzq_open" classname="test_logic"/>
</testsuite></testsuites>
"""


def test_outcomes_known_answer(tmp_path):
    path = tmp_path / "results.xml"
    path.write_text(RESULTS)
    assert run.outcomes(path) == {"corner_tt": True, "corner_ss": False, "rzq_open": True}


def test_missing_and_garbled_results_fail(tmp_path):
    with pytest.raises(run.BenchError):
        run.outcomes(tmp_path / "absent.xml")
    garbled = tmp_path / "garbled.xml"
    garbled.write_text("<testsuites><testsuite")
    with pytest.raises(run.BenchError):
        run.outcomes(garbled)
