"""Tests of the lane and comparator model that the logic bench runs around the RTL."""

import copy
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

import lane_model  # noqa: E402

TT = ROOT / "model" / "corners" / "tt.json"


@pytest.fixture
def params():
    return lane_model.load(TT)


def test_widest_known_runs():
    assert lane_model.widest([0, 1, 1, 1, 0, 1, 1, 0]) == (1, 3)
    assert lane_model.widest([0, 1, 1, 0, 1, 1, 1, 0]) == (4, 6)
    assert lane_model.widest([0, 1, 1, 0, 1, 1, 0]) == (1, 2)


def test_widest_ignores_runs_at_either_end():
    assert lane_model.widest([1, 1, 1, 1, 0, 1, 0]) == (5, 5)
    assert lane_model.widest([0, 1, 0, 1, 1, 1, 1]) == (1, 1)
    assert lane_model.widest([1, 1, 1]) is None


def test_pass_rule_centre_edge_and_fold(params):
    timing = params["timing"]
    timing.update(sample_ps={"even": 0.0, "odd": 0.0}, lane_skew_ps=[0.0] * 9, eye_centre_ps=10.0, eye_width_ps=20.0)
    timing["delay_ps"] = [float(code) for code in range(80)]
    lane = lane_model.Lane(params)
    middle = lane_model.DTRIM_MID
    assert lane.passes(0, "even", 10, middle)
    assert lane.passes(0, "even", 20, middle)
    assert not lane.passes(0, "even", 21, middle)
    assert not lane.passes(0, "even", 40, middle)

    # One UI later is the next eye
    assert lane.passes(0, "even", 72, middle) and not lane.passes(0, "even", 52, middle)


def test_dtrim_moves_only_the_trimmed_sampler_later(params):
    lane = lane_model.Lane(params)
    middle = lane_model.DTRIM_MID
    step = params["timing"]["dtrim_ps"][middle + 4] - params["timing"]["dtrim_ps"][middle]
    assert step > 0
    assert lane.instant(0, "odd", 10, middle + 4) - lane.instant(0, "odd", 10, middle) == pytest.approx(step)
    assert lane.instant(0, "even", 10, middle + 4) == lane.instant(0, "even", 10, middle)


def test_dead_lane_and_table_layout(params):
    lane = lane_model.Lane(params, dead_lanes=[3])
    table = lane.table()
    middle = lane_model.DTRIM_MID
    assert len(table) == 80 * 64
    assert all(not (word >> 3) & 1 and not (word >> 12) & 1 for word in table)
    code = next(c for c in range(80) if lane.passes(0, "odd", c, middle) and not lane.passes(0, "even", c, middle))
    word = table[code * 64 + middle]
    assert (word >> 9) & 1 and not word & 1


def test_comparator_search_follows_offset_sign(params):
    zero = lane_model.Comparator(params).search()
    high = lane_model.Comparator(params, offset_mv=64.0).search()
    low = lane_model.Comparator(params, offset_mv=-64.0).search()
    assert zero[3] == high[3] == low[3] == 0
    assert high[0] < zero[0] < low[0]
    assert zero[1] == 32


def test_comparator_rzq_open_and_shorted_end_in_error(params):
    assert lane_model.Comparator(params, rzq_ohm=float("inf")).search()[3] == 0b010
    assert lane_model.Comparator(params, rzq_ohm=0.0).search()[3] == 0b010


def test_load_refuses_missing_short_and_garbled_input(params, tmp_path):
    short = copy.deepcopy(params)
    short["timing"]["delay_ps"] = short["timing"]["delay_ps"][:79]
    missing = copy.deepcopy(params)
    del missing["zq"]["trim_mv"]
    wrong = copy.deepcopy(params)
    wrong["timing"]["trimmed"] = "both"
    for number, data in enumerate((short, missing, wrong)):
        path = tmp_path / f"case{number}.json"
        path.write_text(json.dumps(data))
        with pytest.raises(lane_model.ParameterError):
            lane_model.load(path)
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"zq\": ")
    with pytest.raises(lane_model.ParameterError):
        lane_model.load(garbled)
    with pytest.raises(lane_model.ParameterError):
        lane_model.load(tmp_path / "absent.json")
