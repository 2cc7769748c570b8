import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import delaystep  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_steady_divider_has_no_wrong_period():
    rises = 100.0 + 500.0 * np.arange(12)
    wrong, count, worst = delaystep.period_errors(rises, 500.0, 10.0, 50.0, 5700.0)
    assert (wrong, count) == (0, 11)
    assert worst == pytest.approx(0.0)


def test_a_lost_pulse_and_an_extra_one_are_counted():
    rises = list(100.0 + 500.0 * np.arange(12))
    lost = rises[:5] + rises[6:]
    wrong, _, worst = delaystep.period_errors(lost, 500.0, 10.0, 50.0, 5700.0)
    assert wrong == 1 and worst == pytest.approx(500.0)
    extra = sorted(rises + [rises[4] + 125.0])
    wrong, _, worst = delaystep.period_errors(extra, 500.0, 10.0, 50.0, 5700.0)
    assert wrong == 2 and worst == pytest.approx(-375.0)


def test_worst_deviation_keeps_its_sign_in_either_order():
    for shifts in ((0, 3.0, -7.0), (0, -7.0, 3.0)):
        rises = 100.0 + 500.0 * np.arange(4) + np.array((0,) + shifts)
        _, _, worst = delaystep.period_errors(rises, 500.0, 10.0, 50.0, 1700.0)
        assert worst == pytest.approx(-10.0 if shifts[1] > 0 else 10.0)


def test_a_divider_that_stops_is_caught():
    rises = 100.0 + 500.0 * np.arange(4)
    wrong, _, _ = delaystep.period_errors(rises, 500.0, 10.0, 50.0, 5700.0)
    assert wrong == 1


def test_too_few_edges_fail():
    with pytest.raises(MeasureError, match="fewer than two"):
        delaystep.period_errors([100.0], 500.0, 10.0, 50.0, 5700.0)
    with pytest.raises(MeasureError, match="two periods"):
        delaystep.period_errors([100.0, 600.0], 500.0, 10.0, 50.0, 700.0)


def test_phase_shift_of_a_later_clock_folds_across_the_period():
    inputs = 10.0 + 125.0 * np.arange(40)
    early = 10.0 + 120.0 + 125.0 * np.arange(10)
    late = 10.0 + 125.0 * np.arange(10, 40) + 3.0
    moved = delaystep.phase_shift(inputs, np.concatenate([early, late]), 1200.0, 5000.0, 125.0)
    assert moved == pytest.approx(8.0)
    moved = delaystep.phase_shift(inputs, np.concatenate([late[:0], 10.0 + 3.0 + 125.0 * np.arange(10),
                                                          10.0 + 120.0 + 125.0 * np.arange(10, 40)]),
                                  1200.0, 5000.0, 125.0)
    assert moved == pytest.approx(-8.0)


def test_walks_step_one_code_at_a_time_and_stay_in_range():
    times = delaystep.code_times(79, -1, 5, 1200.0, 125.0, 8)
    assert [code for _, code in times] == [78, 77, 76, 75, 74]
    gaps = np.diff([moment for moment, _ in times])
    assert np.all(gaps >= 8 * 125.0)
    with pytest.raises(MeasureError, match="range"):
        delaystep.code_times(2, -1, 5, 1200.0, 125.0, 8)
