"""Steps that trained codes take under drift, and the drift decks' measurements, on made-up numbers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import linkmodel  # noqa: E402
from model import drift  # noqa: E402
from model.pulse import ModelError  # noqa: E402

PS = 1e-12

# Trained margins (left, right) of the two samplers, unequal everywhere
MARGINS = {"even": (7 * PS, 10 * PS), "odd": (8 * PS, 9 * PS)}


# margins after a move

def test_margins_after_a_move():
    moves = drift.Moves(even=-15 * PS, odd=-16 * PS, start=-0.5 * PS, stop=-1.5 * PS)
    after = drift.margins_after(MARGINS, moves)
    assert after["even"] == pytest.approx((-7.5 * PS, 23.5 * PS))
    assert after["odd"] == pytest.approx((-7.5 * PS, 23.5 * PS))


def test_eye_ends_move_the_margins_their_own_way():
    later_start = drift.margins_after(MARGINS, drift.Moves(0.0, 0.0, 2 * PS, 0.0))
    later_stop = drift.margins_after(MARGINS, drift.Moves(0.0, 0.0, 0.0, 2 * PS))
    assert later_start["even"] == pytest.approx((5 * PS, 10 * PS))
    assert later_stop["odd"] == pytest.approx((8 * PS, 11 * PS))


def test_a_move_that_is_not_finite_fails():
    with pytest.raises(ModelError):
        drift.margins_after(MARGINS, drift.Moves(np.nan, 0.0, 0.0, 0.0))


# tolerated step

def test_step_up_stops_at_the_first_left_margin():
    # even left shrinks by 14.5 ps in 10 mV, odd left by 15.5 ps: 7 x 10 / 14.5 and 8 x 10 / 15.5
    moves = drift.Moves(even=-15 * PS, odd=-16 * PS, start=-0.5 * PS, stop=-1.5 * PS)
    assert drift.tolerated_step(MARGINS, moves, 10.0) == pytest.approx(70 / 14.5)


def test_the_worse_sampler_is_found_in_either_order():
    moves = drift.Moves(even=-16 * PS, odd=-15 * PS, start=-0.5 * PS, stop=-1.5 * PS)
    # even left: 7 x 10 / 15.5; odd left: 8 x 10 / 14.5
    assert drift.tolerated_step(MARGINS, moves, 10.0) == pytest.approx(70 / 15.5)
    swapped = {"even": MARGINS["odd"], "odd": MARGINS["even"]}
    assert drift.tolerated_step(swapped, moves, 10.0) == pytest.approx(70 / 14.5)


def test_step_down_is_given_as_a_positive_size():
    # the edges come later: right margins shrink by 16 - 1.6 and 15 - 1.6 ps over the step
    moves = drift.Moves(even=16 * PS, odd=15 * PS, start=0.6 * PS, stop=1.6 * PS)
    assert drift.tolerated_step(MARGINS, moves, -10.0) == pytest.approx(min(100 / 14.4, 90 / 13.4))


def test_a_step_on_the_eye_start_alone():
    moves = drift.Moves(0.0, 0.0, 2 * PS, 0.0)
    assert drift.tolerated_step(MARGINS, moves, 10.0) == pytest.approx(7 * 10 / 2)


def test_a_step_that_shrinks_nothing_gives_the_ceiling():
    moves = drift.Moves(0.0, 0.0, -1 * PS, 1 * PS)
    assert drift.tolerated_step(MARGINS, moves, 10.0) == drift.CEILING


def test_a_margin_already_gone_takes_no_step():
    closed = {"even": (-1 * PS, 10 * PS), "odd": (8 * PS, 9 * PS)}
    assert drift.tolerated_step(closed, drift.Moves(0.0, 0.0, -1 * PS, 1 * PS), 10.0) == 0.0


def test_a_zero_step_fails():
    with pytest.raises(ModelError):
        drift.tolerated_step(MARGINS, drift.Moves(0.0, 0.0, 0.0, 0.0), 0.0)


# retrain interval

def test_retrain_interval_of_the_standards_example():
    # 0.5 % of correction against 0.15 %/mV and 1.5 %/C is a step of 10/3 mV and 1/3 C;
    # at 15 mV/s and 1 C/s the standard's formula gives 0.5 / (1.5 + 2.25) = 0.133 s
    interval = drift.retrain_interval((10 / 3, 5.0), (1 / 3, 2.0))
    assert interval == pytest.approx(0.5 / 3.75)


def test_retrain_interval_takes_the_smaller_step_of_each_pair():
    assert drift.retrain_interval((7.0, 5.0), (20.0, 40.0)) == pytest.approx(1 / (15 / 5 + 1 / 20))
    assert drift.retrain_interval((5.0, 7.0), (40.0, 20.0)) == pytest.approx(1 / (15 / 5 + 1 / 20))


def test_no_step_means_no_interval():
    assert drift.retrain_interval((0.0, 7.0), (20.0, 40.0)) == 0.0


def test_sensitivity_through_both_steps():
    assert drift.sensitivity(590.0, 619.0, 10.0) == pytest.approx(-1.45)
    with pytest.raises(ModelError):
        drift.sensitivity(1.0, 0.0, 0.0)


# drift deck measurements

def square(time, rises, falls):
    """0 to 1 V square wave with 2 ps edges, rising at RISES and falling at FALLS."""
    value = np.zeros_like(time)
    for moment in rises:
        value += np.clip((time - moment) / (2 * PS) + 0.5, 0, 1)
    for moment in falls:
        value -= np.clip((time - moment) / (2 * PS) + 0.5, 0, 1)
    return value


def clock_plot(even_ps, odd_ps, startup=(108.0,)):
    period, quiet = 125.0, linkmodel.DRIFT_QUIET_PS
    time = np.arange(0, 2400, 0.25) * PS
    in_t = quiet + period * np.arange(14)
    in_c = in_t + period / 2
    # the merge rises on in_c and falls on in_t; ck_b is its complement
    ck_rises = [moment + even_ps for moment in in_c]
    ck_falls = [moment + odd_ps for moment in in_t[1:]]
    start_rises = [moment * PS for moment in startup]
    start_falls = [(moment + 60) * PS for moment in startup]
    ck = square(time, start_rises + [moment * PS for moment in ck_rises], start_falls + [moment * PS for moment in ck_falls])
    return {"time": time,
            "v(in_t)": square(time, in_t * PS, (in_t + period / 2 - 5) * PS),
            "v(in_c)": square(time, in_c * PS, (in_c + period / 2 - 5) * PS),
            "v(ck)": ck, "v(ck_b)": 1.0 - ck}


def test_clock_delays_pair_each_clock_with_its_input():
    even, odd = linkmodel.clock_delays(clock_plot(600.0, 590.0), 1.0, 62.5 * PS, "test")
    assert even == pytest.approx(600 * PS, abs=0.05 * PS)
    assert odd == pytest.approx(590 * PS, abs=0.05 * PS)
    even, odd = linkmodel.clock_delays(clock_plot(590.0, 600.0), 1.0, 62.5 * PS, "test")
    assert even == pytest.approx(590 * PS, abs=0.05 * PS)
    assert odd == pytest.approx(600 * PS, abs=0.05 * PS)


def test_clock_delays_refuse_start_up_edges_next_to_the_train():
    # a start-up edge 1.5 periods before the first real ck edge at 700 + 62.5 + 600 ps
    with pytest.raises(linkmodel.ChainError):
        linkmodel.clock_delays(clock_plot(600.0, 590.0, startup=(1175.0,)), 1.0, 62.5 * PS, "test")


def test_clock_delays_need_the_clock():
    plot = clock_plot(600.0, 590.0)
    del plot["v(ck_b)"]
    with pytest.raises(linkmodel.ChainError):
        linkmodel.clock_delays(plot, 1.0, 62.5 * PS, "test")


def test_paired_delays_must_settle():
    inputs = np.array([0.0, 125.0, 250.0, 375.0]) * PS
    assert linkmodel.paired_delays(inputs, np.array([600.0, 725.0, 850.0]) * PS, 3, "test") == pytest.approx(600 * PS)
    with pytest.raises(linkmodel.ChainError):
        linkmodel.paired_delays(inputs, np.array([600.0, 725.0, 852.0]) * PS, 3, "test")
    with pytest.raises(linkmodel.ChainError):
        linkmodel.paired_delays(inputs, np.array([600.0, 725.0]) * PS, 3, "test")


def test_rising_delays_of_a_front_end():
    time = np.arange(0, 1500, 0.25) * PS
    pads = 100.0 + 125.0 * np.arange(10)
    pad = square(time, pads * PS, (pads + 70) * PS)
    out = square(time, (pads + 35) * PS, (pads + 100) * PS)
    assert linkmodel.rising_delays(time, pad, out, 0.5, 0.5, 300 * PS, "test") == pytest.approx(35 * PS, abs=0.05 * PS)


def test_drift_moves_follow_each_line_to_its_sampler():
    reference = {"even": 600.0, "odd": 590.0, "strobe_t": 36.0, "strobe_c": 32.0, "rise": 39.0, "fall": 33.0}
    step = {"even": 586.0, "odd": 577.0, "strobe_t": 35.0, "strobe_c": 31.5, "rise": 38.5, "fall": 31.0}
    scaled = {name: {key: value * PS for key, value in point.items()} for name, point in
              (("reference", reference), ("vdd_up", step))}
    moves = linkmodel.drift_moves(scaled)["vdd_up"]
    assert moves.even == pytest.approx(-14.5 * PS)     # in_c and the complement line
    assert moves.odd == pytest.approx(-14.0 * PS)      # in_t and the true line
    assert moves.start == pytest.approx(-0.5 * PS)     # the later of rise and fall
    assert moves.stop == pytest.approx(-2.0 * PS)      # the earlier
