"""Measurement code of the model chain, on waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import linkmodel  # noqa: E402

UI = 62.5e-12


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def test_buffer_delay_of_known_edges():
    time = np.linspace(0, 500e-12, 5001)
    buf_in = ramp(time, 100e-12, 40e-12, 0.30, 0.58)          # crosses 0.44 at 120 ps
    out = ramp(time, 140e-12, 10e-12, 0.0, 0.7)               # crosses 0.35 at 145 ps
    delay = linkmodel.buffer_delay(time, buf_in, out, 0.44, 0.35, +1, 50e-12, 400e-12)
    assert delay == pytest.approx(25e-12, abs=0.1e-12)


def test_buffer_delay_needs_the_edge_in_its_direction():
    time = np.linspace(0, 500e-12, 5001)
    buf_in = ramp(time, 100e-12, 40e-12, 0.30, 0.58)
    out = ramp(time, 140e-12, 10e-12, 0.0, 0.7)
    with pytest.raises(linkmodel.ChainError):
        linkmodel.buffer_delay(time, buf_in, out, 0.44, 0.35, -1, 50e-12, 400e-12)


def test_buffer_delay_refuses_an_output_before_its_input():
    time = np.linspace(0, 500e-12, 5001)
    buf_in = ramp(time, 200e-12, 40e-12, 0.30, 0.58)
    out = ramp(time, 140e-12, 10e-12, 0.0, 0.7)
    with pytest.raises(linkmodel.ChainError):
        linkmodel.buffer_delay(time, buf_in, out, 0.44, 0.35, +1, 50e-12, 400e-12)


def test_settled_phase_folds_into_one_ui():
    first = 1e-9
    rises = first + 10e-12 + 2 * UI * np.arange(8)
    phase, spread = linkmodel.settled_phase(rises, first, UI, "ck")
    assert phase == pytest.approx(10e-12)
    assert spread == pytest.approx(0.0, abs=1e-18)
    late = first + 40e-12 + 2 * UI * np.arange(8)
    assert linkmodel.settled_phase(late, first, UI, "ck")[0] == pytest.approx(40e-12 - UI)


def test_unsettled_or_missing_clock_fails():
    first = 1e-9
    wandering = first + 2 * UI * np.arange(8) + np.linspace(0, 16e-12, 8)
    with pytest.raises(linkmodel.ChainError):
        linkmodel.settled_phase(wandering, first, UI, "ck")
    with pytest.raises(linkmodel.ChainError):
        linkmodel.settled_phase(first + 2 * UI * np.arange(3), first, UI, "ck")


def test_trim_table_from_the_falling_edge():
    rises = [100e-12] * len(linkmodel.TRIM_CODES)
    falls = [150e-12 + 0.9e-12 * code for code in linkmodel.TRIM_CODES]
    table = linkmodel.trim_shifts(rises, falls)
    assert table.shape == (64,)
    assert table[32] == pytest.approx(0.0)
    assert table[0] == pytest.approx(-28.8e-12)
    assert table[63] == pytest.approx(27.9e-12)


def test_trim_table_allows_a_small_move_of_the_other_edge():
    rises = [100.6e-12] + [100e-12] * (len(linkmodel.TRIM_CODES) - 1)
    falls = [150e-12 + 0.9e-12 * code for code in linkmodel.TRIM_CODES]
    assert linkmodel.trim_shifts(rises, falls)[0] == pytest.approx(-28.8e-12)


def test_trim_moving_the_wrong_edge_or_backwards_fails():
    falls = [150e-12 + 0.9e-12 * code for code in linkmodel.TRIM_CODES]
    with pytest.raises(linkmodel.ChainError):
        linkmodel.trim_shifts(falls, falls)
    with pytest.raises(linkmodel.ChainError):
        linkmodel.trim_shifts([100e-12] * len(linkmodel.TRIM_CODES), falls[::-1])


# The logic's training as the chain reads it

def fake_training(monkeypatch, **found):
    sys.path.insert(0, str(ROOT / "tb"))
    import train
    result = {"status": "done", "step": "check", "cause": "none", "delay_code": 21, "dtrim": 30, "step_errors": [],
              "check_problems": []}
    result.update(found)
    monkeypatch.setattr(train, "train", lambda *args, **kwargs: result)


def test_training_gives_the_codes_it_ended_on(monkeypatch, tmp_path):
    fake_training(monkeypatch)
    assert linkmodel.training(tmp_path / "p.json", 32, 33, tmp_path) == (21, 30)


def test_failed_training_stops_the_chain(monkeypatch, tmp_path):
    fake_training(monkeypatch, status="error", step="train", cause="lane_flagged")
    with pytest.raises(linkmodel.ChainError, match="lane_flagged"):
        linkmodel.training(tmp_path / "p.json", 32, 33, tmp_path)


def test_training_with_step_errors_stops_the_chain(monkeypatch, tmp_path):
    fake_training(monkeypatch, step_errors=["code 20 -> 22 at 5000 ps"])
    with pytest.raises(linkmodel.ChainError, match="out of turn"):
        linkmodel.training(tmp_path / "p.json", 32, 33, tmp_path)


def test_calibration_needs_the_replica(monkeypatch, tmp_path):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".subckt tx_driver a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(linkmodel.ChainError, match="zq_replica"):
        linkmodel.calibrate(None)


def test_training_that_fails_the_corner_checks_stops_the_chain(monkeypatch, tmp_path):
    fake_training(monkeypatch, check_problems=["code 21, centre of (18, 26) expected"])
    with pytest.raises(linkmodel.ChainError, match="corner case"):
        linkmodel.training(tmp_path / "p.json", 32, 33, tmp_path)
