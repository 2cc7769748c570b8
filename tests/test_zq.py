import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import zq  # noqa: E402
from zq import ZqError  # noqa: E402

CASES = Path(__file__).parent / "cases"


# Thresholds from bisection decisions

def test_threshold_lies_between_the_last_zero_and_first_one():
    levels = [0.0, -0.1, -0.05, -0.075]
    decisions = [True, False, True, True]
    assert zq.threshold_from_decisions(levels, decisions) == pytest.approx(-0.0875)


def test_threshold_in_both_orders():
    levels = [0.02, -0.01, 0.01, 0.0]
    decisions = [True, False, True, False]
    assert zq.threshold_from_decisions(levels, decisions) == pytest.approx(0.005)
    assert zq.threshold_from_decisions(levels[::-1], decisions[::-1]) == pytest.approx(0.005)


def test_threshold_rejects_no_turn_an_overlap_or_garbage():
    with pytest.raises(ZqError):
        zq.threshold_from_decisions([0.1, 0.2], [True, True])
    with pytest.raises(ZqError):
        zq.threshold_from_decisions([0.1, 0.2], [False, True][::-1])
    with pytest.raises(ZqError):
        zq.threshold_from_decisions([], [])
    with pytest.raises(ZqError):
        zq.threshold_from_decisions([0.1, float("nan")], [False, True])


def test_parse_decisions_reads_both_kinds():
    text = (CASES / "zq_comparator_run.log").read_text()
    parsed = zq.parse_decisions(text, 0.7, 3)
    assert parsed[0]["levels"] == [0.0, -0.1, -0.05, -0.075]
    assert parsed[0]["pins"] == pytest.approx([-0.0003, -0.1003, -0.0503, -0.0753])
    assert parsed[0]["decisions"] == [True, False, True, True]
    assert parsed[1]["shorted"] is False
    assert parsed[2]["shorted"] is True


def test_parse_decisions_rejects_an_unconfirmed_or_garbled_decision():
    with pytest.raises(ZqError):
        # out high but the latch inputs say reset
        zq.parse_decisions("decision 0 0.01 0.0097 0.69 0.69 0.001\n", 0.7, 1)
    with pytest.raises(ZqError):
        # neither side of the StrongARM won
        zq.parse_decisions("decision 0 0.01 0.0097 0.69 0.69 0.69\n", 0.7, 1)
    with pytest.raises(ZqError):
        zq.parse_decisions("decision 0 0.01 0.0097 high 0.001 0.69\n", 0.7, 1)
    with pytest.raises(ZqError):
        zq.parse_decisions("decision 3 0.01 0.0097 0.69 0.001 0.69\n", 0.7, 1)
    with pytest.raises(ZqError):
        # a decision without its pin difference
        zq.parse_decisions("decision 0 0.01 0.69 0.001 0.69\n", 0.7, 1)


# Offset spread

def test_sigma_adds_devices_in_quadrature():
    assert zq.sigma_from_sensitivities([1.0, -1.0]) == pytest.approx(0.015 * np.sqrt(2))
    assert zq.sigma_from_sensitivities([3.0, 4.0], sigma_device=0.01) == pytest.approx(0.05)
    with pytest.raises(ZqError):
        zq.sigma_from_sensitivities([])


def test_worst_case_shifts_give_the_asked_offset_with_its_sign():
    sensitivities = np.array([1.4, -1.4, 0.6, -0.6, -0.2, 0.2])
    sigma = zq.sigma_from_sensitivities(sensitivities)
    for sigmas in (3.0, -3.0):
        shifts = zq.worst_case_shifts(sensitivities, sigmas)
        assert np.dot(sensitivities, shifts) == pytest.approx(sigmas * sigma)
    with pytest.raises(ZqError):
        zq.worst_case_shifts([0.0, 0.0], 3.0)


# Replica tables

def test_by_code_adds_the_legs_of_set_bits():
    table = zq.by_code(10.0, [1.0, 2.0, 4.0], 3)
    assert list(table) == [10, 11, 12, 13, 14, 15, 16, 17]
    with pytest.raises(ZqError):
        zq.by_code(10.0, [1.0, 2.0], 3)


def test_root_of_a_resistor_divider():
    volts = np.linspace(-0.015, 0.33, 174)
    # 240 ohm from 0.3 V against 240 ohm to ground: 0.15 V
    net = (0.3 - volts) / 240 - volts / 240
    assert zq.root(volts, net) == pytest.approx(0.15, abs=1e-9)
    # 50 ohm against 150 ohm: 0.225 V, not the middle
    net = (0.3 - volts) / 50 - volts / 150
    assert zq.root(volts, net) == pytest.approx(0.225, abs=1e-9)


def test_root_rejects_no_crossing_or_garbage():
    volts = np.linspace(0.0, 0.3, 10)
    with pytest.raises(ZqError):
        zq.root(volts, np.ones(10))
    with pytest.raises(ZqError):
        zq.root(volts, np.full(10, np.nan))
    with pytest.raises(ZqError):
        zq.root(volts[::-1], volts - 0.15)


def linear_replica(vddq=0.3, pull_up=240.0, pull_down=240.0):
    """Replica sweeps of ideal resistors: a base of 32 units and legs of 1 to 32, so code 63 is the target."""
    volts = np.linspace(-0.05 * vddq, 1.1 * vddq, 173)
    unit_up, unit_down = 1 / (pull_up * 95), 1 / (pull_down * 95)
    legs = [2 ** bit for bit in range(6)]
    zq_current = zq.by_code(32 * unit_up * (vddq - volts), [w * unit_up * (vddq - volts) for w in legs], 6)
    mid_pu = zq.by_code(32 * unit_up * (vddq - volts) - 32 * unit_down * volts,
                        [w * unit_up * (vddq - volts) for w in legs], 6)
    mid_pd = zq.by_code(np.zeros_like(volts), [-w * unit_down * volts for w in legs], 6)
    return {"vddq": vddq, "reference": vddq / 2, "volts": volts, "zq": zq_current, "mid_pu": mid_pu, "mid_pd": mid_pd}


def test_replica_resistances_of_ideal_legs():
    up, down = zq.replica_resistances(linear_replica(pull_up=240.0, pull_down=120.0))
    # 95 units at code 63: the target; 32 units at code 0
    assert up[63] == pytest.approx(240.0)
    assert down[63] == pytest.approx(120.0)
    assert up[0] == pytest.approx(240.0 * 95 / 32)
    assert down[0] == pytest.approx(120.0 * 95 / 32)


def test_replica_voltages_against_rzq():
    zq_v, mid_v = zq.replica_voltages(linear_replica(), 240.0)
    assert zq_v[63] == pytest.approx(0.15, abs=1e-6)
    assert zq_v[0] == pytest.approx(0.3 * 240 / (240 + 240 * 95 / 32), abs=1e-6)
    assert mid_v[63, 63] == pytest.approx(0.15, abs=1e-6)
    # A stronger pull-down lowers mid
    assert mid_v[63, 0] > mid_v[63, 63]
    open_v, _ = zq.replica_voltages(linear_replica(), zq.RZQ_OPEN_OHM)
    short_v, _ = zq.replica_voltages(linear_replica(), zq.RZQ_SHORT_OHM)
    assert np.all(open_v > 0.2999) and np.all(np.abs(short_v) < 1e-3)


def test_linear_fit_and_its_worst_distance():
    slope, intercept, worst = zq.linear_fit([0, 1, 2], [1.0, 0.0, -1.0])
    assert (slope, intercept, worst) == pytest.approx((-1.0, 1.0, 0.0))
    _, _, worst = zq.linear_fit([0, 1, 2], [0.0, 0.3, 0.0])
    assert worst == pytest.approx(0.2)
    with pytest.raises(ZqError):
        zq.linear_fit([1, 1], [0.0, 1.0])


def test_zq_parameters_signs():
    table = -0.001 * (np.arange(256) - 127.5) + 0.02
    parameters = zq.zq_parameters({"corner": _Corner(), "replica": linear_replica(), "thresholds": table})
    assert parameters["comparator_offset_mv"] == pytest.approx(-20.0)
    assert parameters["trim_mv"][0] == pytest.approx(-127.5)
    assert parameters["trim_mv"][255] == pytest.approx(127.5)
    assert len(parameters["pullup_ohm"]) == 64 and len(parameters["trim_mv"]) == 256


def test_shorted_decisions_override_the_pin_table_in_both_directions():
    pin = 1e-4 * (100.5 - np.arange(256))          # pin table turns at os_code 101
    earlier = zq.shorted_by_code(pin, {99: False, 100: True, 101: True})
    later = zq.shorted_by_code(pin, {100: False, 101: False, 102: True})
    assert np.argmax(earlier) == 100 and np.argmax(later) == 102


def test_shorted_decisions_must_turn_once():
    pin = 1e-4 * (100.5 - np.arange(256))
    with pytest.raises(ZqError):
        zq.shorted_by_code(pin, {100: True, 101: False, 102: True})
    with pytest.raises(ZqError):
        zq.shorted_by_code(pin, {300: True})


class _Corner(dict):
    vddq = 0.3
    rzq = 240.0


# Search results

def result(os_code=120, pu_code=30, pd_code=31, error=0, done=True):
    return {"done": done, "os_code": os_code, "pu_code": pu_code, "pd_code": pd_code, "error": error}


def test_ended_without_flag_counts_only_unflagged_ends():
    assert zq.ended_without_flag(result()) == 0
    assert zq.ended_without_flag(result(pu_code=63)) == 1
    assert zq.ended_without_flag(result(os_code=0, pd_code=0)) == 2
    # A flagged pull-up stops the run, so the pull-down code was never searched
    assert zq.ended_without_flag(result(pu_code=0, pd_code=0, error=2)) == 0


def test_parse_search_needs_exactly_one_result():
    text = "result done=1 os=101 pu=25 pd=26 error=0 decisions=23\n"
    assert zq.parse_search(text)["pd_code"] == 26
    with pytest.raises(ZqError):
        zq.parse_search("")
    with pytest.raises(ZqError):
        zq.parse_search(text + text)
    with pytest.raises(ZqError):
        zq.parse_search("result done=1 os=x pu=25 pd=26 error=0 decisions=23\n")


def test_write_tables_refuses_a_short_table(tmp_path):
    with pytest.raises(ZqError):
        zq.write_tables(tmp_path / "t.txt", 0.15, np.zeros(64), np.zeros((64, 63)), np.zeros(256), np.zeros(256))
    with pytest.raises(ZqError):
        zq.write_tables(tmp_path / "t.txt", 0.15, np.zeros(64), np.zeros((64, 64)), np.zeros(256), np.zeros(255))


# The RTL search on tables with a known answer

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    if shutil.which("iverilog") is None:
        pytest.fail("iverilog is not installed")
    return zq.build_search(tmp_path_factory.mktemp("zq_search"))


def known_tables():
    codes = np.arange(64)
    zq_v = 0.1 + 0.002 * codes                      # reaches the 0.15 V reference at code 25
    mid_v = np.tile(0.2 - 0.002 * codes, (64, 1))   # falls through it at pull-down code 25
    thresholds = 0.01 - 1e-4 * np.arange(256)       # zero at os_code 100
    return zq_v, mid_v, thresholds


def test_search_on_known_tables(image):
    zq_v, mid_v, thresholds = known_tables()
    found = zq.run_search(image, 0.15, zq_v, mid_v, thresholds, thresholds < 0, "known")
    assert (found["os_code"], found["pu_code"], found["pd_code"], found["error"]) == (101, 25, 26, 0)


def test_auto_zero_turns_on_the_shorted_decisions(image):
    zq_v, mid_v, thresholds = known_tables()
    lower = zq.run_search(image, 0.15, zq_v, mid_v, thresholds, np.arange(256) >= 98, "turn_lower")
    higher = zq.run_search(image, 0.15, zq_v, mid_v, thresholds, np.arange(256) >= 103, "turn_higher")
    assert lower["os_code"] == 98 and higher["os_code"] == 103


def test_search_flags_rzq_open_and_shorted(image):
    zq_v, mid_v, thresholds = known_tables()
    opened = zq.run_search(image, 0.15, np.full(64, 0.3), mid_v, thresholds, thresholds < 0, "open")
    shorted = zq.run_search(image, 0.15, np.zeros(64), mid_v, thresholds, thresholds < 0, "shorted")
    assert opened["error"] == 2 and shorted["error"] == 2
    assert zq.ended_without_flag(opened) == 0 and zq.ended_without_flag(shorted) == 0


def test_search_flags_an_offset_beyond_the_trim(image):
    zq_v, mid_v, thresholds = known_tables()
    found = zq.run_search(image, 0.15, zq_v, mid_v, thresholds + 0.5, thresholds + 0.5 < 0, "beyond")
    assert found["error"] & 1


def test_source_stepping_is_asked_for_only_where_wanted(tmp_path, monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = tmp_path / f"{key.lower()}.spice"
        path.write_text("* empty\n")
        monkeypatch.setenv(key, str(path))
    corner = zq.simulate.Corner(vdd=0.7, vddq=0.3)
    cases = [zq.full_range(128), {"code": 128, "shorted": True}]
    assert "gminsteps" not in zq.comparator_deck(corner, {}, cases)
    deck = zq.comparator_deck(corner, {}, cases, source_stepping=True)
    assert deck.count("option gminsteps=0") == 1
    assert deck.index("option gminsteps=0") < deck.index("tran ")
