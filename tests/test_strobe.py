import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
import strobe  # noqa: E402
from measure import MeasureError  # noqa: E402

PERIOD = 125.0


def clock_edges(high, periods=10, start=100.0, period=PERIOD, drift=0.0):
    """Rising and falling edge times of a clock with the given high time, drifting by DRIFT a period."""
    rises = start + period * np.arange(periods)
    falls = rises + high + drift * np.arange(periods)
    return rises, falls


# high times and duty

def test_high_times_known_answer():
    rises, falls = clock_edges(70.0)
    highs, periods = strobe.high_times(rises, falls, 100.0, 4)
    assert highs == pytest.approx([70.0] * 4)
    assert periods == pytest.approx([PERIOD] * 4)


def test_duty_error_sign_and_size():
    rises, falls = clock_edges(64.5)
    assert strobe.duty_error(rises, falls, 300.0, 4) == pytest.approx(2.0)
    rises, falls = clock_edges(60.5)
    assert strobe.duty_error(rises, falls, 300.0, 4) == pytest.approx(-2.0)


def test_duty_error_does_not_confuse_the_edges():
    # swapping rising and falling edges turns a 70 ps high time into 55 ps
    rises, falls = clock_edges(70.0)
    assert strobe.duty_error(falls, rises + PERIOD, 300.0, 4) == pytest.approx(55.0 - PERIOD / 2)


def test_duty_error_ignores_edges_before_start():
    rises, falls = clock_edges(62.5)
    falls[0] += 20.0
    assert strobe.duty_error(rises, falls, 150.0, 4) == pytest.approx(0.0)


def test_duty_error_fails_on_a_drift():
    rises, falls = clock_edges(62.5, drift=0.5)
    with pytest.raises(MeasureError, match="not settled"):
        strobe.duty_error(rises, falls, 100.0, 6)


def test_high_times_fail_on_a_missing_falling_edge():
    rises, falls = clock_edges(62.5)
    with pytest.raises(MeasureError, match="0 falling edges"):
        strobe.high_times(rises, np.delete(falls, 3), 100.0, 6)


def test_high_times_fail_when_the_run_is_short():
    rises, falls = clock_edges(62.5, periods=3)
    with pytest.raises(MeasureError, match="rising edges"):
        strobe.high_times(rises, falls, 100.0, 4)


# clock spacing

def test_spacing_known_answer_and_direction():
    rises = 100.0 + PERIOD * np.arange(8)
    assert strobe.spacing(rises, rises + 66.0, 100.0, 5) == pytest.approx(66.0)
    # ck_b ahead of ck by 4 ps reads as 121 ps, not -4 ps
    assert strobe.spacing(rises, rises - 4.0, 100.0, 5) == pytest.approx(121.0)


def test_spacing_fails_on_a_missing_complement_edge():
    rises = 100.0 + PERIOD * np.arange(8)
    with pytest.raises(MeasureError, match="0 rising edges of ck_b"):
        strobe.spacing(rises, np.delete(rises + 62.5, 2), 100.0, 5)


# trim table and search

def linear_table(step=0.9, middle=62.5):
    return middle + step * (np.arange(64) - 32)


def test_trim_figures_known_answer():
    figures = strobe.trim_figures(linear_table(0.9))
    assert figures["trim_step_max_ps"] == pytest.approx(0.9)
    assert figures["trim_down_ps"] == pytest.approx(28.8)
    assert figures["trim_up_ps"] == pytest.approx(27.9)
    assert figures["trim_range_ps"] == pytest.approx(27.9)
    assert figures["trim_nonmonotonic_steps"] == 0


def test_trim_figures_count_a_step_back_and_pick_the_smaller_reach_in_both_orders():
    table = linear_table(1.0)
    table[10] = table[9] - 0.2
    figures = strobe.trim_figures(table)
    assert figures["trim_nonmonotonic_steps"] == 1
    assert figures["trim_step_max_ps"] == pytest.approx(2.2)
    up_short = linear_table(1.0)
    up_short[33:] -= 3.0
    down_short = linear_table(1.0)
    down_short[:32] += 3.0
    assert strobe.trim_figures(up_short)["trim_range_ps"] == pytest.approx(28.0)
    assert strobe.trim_figures(down_short)["trim_range_ps"] == pytest.approx(29.0)


def test_trim_figures_refuse_a_short_or_garbled_table():
    with pytest.raises(MeasureError, match="64 codes"):
        strobe.trim_figures(linear_table()[:63])
    with pytest.raises(MeasureError, match="64 codes"):
        strobe.trim_figures(linear_table()[:32])
    table = linear_table()
    table[5] = np.nan
    with pytest.raises(MeasureError, match="not finite"):
        strobe.trim_figures(table)


def test_nearest_code_cancels_an_error_of_either_sign():
    table = linear_table(1.0)
    # a high time 5 ps too long needs 5 codes less
    assert strobe.nearest_code(table, 5.0) == (27, pytest.approx(0.0))
    assert strobe.nearest_code(table, -3.2) == (35, pytest.approx(-0.2))


def test_nearest_code_stops_at_the_ends():
    table = linear_table(1.0)
    assert strobe.nearest_code(table, 40.0) == (0, pytest.approx(8.0))
    assert strobe.nearest_code(table, -40.0) == (63, pytest.approx(-9.0))


def test_nearest_code_refuses_garbled_input():
    with pytest.raises(MeasureError):
        strobe.nearest_code(linear_table()[:20], 1.0)
    with pytest.raises(MeasureError):
        strobe.nearest_code(linear_table(), float("nan"))


def test_interpolate_table_between_measured_codes():
    table = strobe.interpolate_table([0, 16, 32, 48, 63], [-32.0, -16.0, 0.0, 12.0, 24.0])
    assert table.shape == (64,)
    assert table[4] == pytest.approx(-28.0)
    assert table[32] == pytest.approx(0.0)
    assert table[40] == pytest.approx(6.0)
    assert table[63] == pytest.approx(24.0)


def test_interpolate_table_refuses_codes_out_of_order_or_short_of_the_ends():
    with pytest.raises(MeasureError):
        strobe.interpolate_table([0, 32, 16, 63], [0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        strobe.interpolate_table([0, 16, 32, 48], [0.0, 1.0, 2.0, 3.0])
    with pytest.raises(MeasureError):
        strobe.interpolate_table([0, 8, 16, 24, 31], [0.0, 1.0, 2.0, 3.0, 4.0])


def merge_output(highs, delay, vdd=0.7, edge=2.0):
    """Merge output on the table's schedule: a rise DELAY after each c edge, then a fall HIGHS[k] later."""
    start = strobe.TABLE_START_PS + PERIOD / 2 + delay
    rises = start + PERIOD * np.arange(2 * len(highs))
    falls = rises + np.repeat(highs, 2)
    time = np.arange(0.0, rises[-1] + PERIOD, 0.25)
    out = np.zeros_like(time)
    for rise, fall in zip(rises, falls):
        out = np.maximum(out, np.clip(np.minimum(time - rise, fall - time) / edge + 0.5, 0.0, 1.0))
    return time, vdd * out


@pytest.mark.parametrize("delay", [60.0, 142.0])
def test_table_high_times_follow_a_merge_slower_than_a_period(delay):
    highs = [61.0, 63.5, 60.2, 64.8]
    time, out = merge_output(highs, delay)
    assert strobe.table_high_times(time, out, 0.7, len(highs)) == pytest.approx(highs, abs=0.01)


def test_table_high_times_fail_on_a_missing_pulse():
    time, out = merge_output([62.0, 62.5, 63.0], 142.0)
    # the pulse of the second code's measured period
    begin = strobe.TABLE_START_PS + 2.5 * PERIOD + 142.0 - 10
    out[(time > begin) & (time < begin + PERIOD)] = 0.0
    with pytest.raises(MeasureError, match="trim step 1"):
        strobe.table_high_times(time, out, 0.7, 3)


def test_code_bits_cover_six_bits_lsb_first():
    assert strobe.code_bits(37) == [1, 0, 1, 0, 0, 1]
    assert strobe.code_bits(strobe.TRIM_MIDDLE) == [0, 0, 0, 0, 0, 1]
    with pytest.raises(strobe.BenchError):
        strobe.code_bits(64)
    with pytest.raises(strobe.BenchError):
        strobe.code_bits(-1)


def test_worst_keeps_the_sign_in_both_orders():
    assert strobe.worst([1.0, -3.0, 2.0]) == -3.0
    assert strobe.worst([-1.0, 3.0, -2.0]) == 3.0
    with pytest.raises(MeasureError):
        strobe.worst([])


# path delays

def test_first_delay_counts_from_the_first_source_edge():
    sources = 500.0 + PERIOD * np.arange(10)
    outputs = np.concatenate([[300.0], sources + 430.0])
    assert strobe.first_delay(sources, outputs, 450.0, 250.0) == pytest.approx(430.0)


def test_follow_delays_pick_the_edge_near_the_guess():
    sources = 500.0 + PERIOD * np.arange(30)
    outputs = sources + 430.0
    # a guess one period off would pair the wrong edges, and half a period off is refused
    assert strobe.follow_delays(sources, outputs, [(600.0, 2000.0)], [440.0]) == pytest.approx([430.0])
    assert strobe.follow_delays(sources, outputs, [(600.0, 2000.0)], [440.0 + PERIOD]) == pytest.approx([430.0 + PERIOD])
    with pytest.raises(MeasureError):
        strobe.follow_delays(sources, outputs, [(600.0, 2000.0)], [430.0 + PERIOD / 2])


def test_follow_delays_fail_past_the_window():
    sources = 500.0 + PERIOD * np.arange(30)
    with pytest.raises(MeasureError, match="before"):
        strobe.follow_delays(sources, sources + 430.0, [(600.0, 900.0)], [430.0])


# stimulus

def test_pad_waveform_has_the_lane_stretch():
    vddq = 0.285
    points = strobe.pad_points(500.0, 2000.0, vddq)
    time = np.array([t for t, _ in points])
    value = np.array([v for _, v in points])
    rises = measure.crossings(time, value, vddq / 2, +1)
    falls = measure.crossings(time, value, vddq / 2, -1)
    highs = falls[:len(rises)] - rises[:len(falls)]
    assert sorted(set(np.round(highs[1:], 6))) == pytest.approx([75.8, 77.0])
    assert value[time > 700].min() == pytest.approx(0.063)
    assert value.max() == pytest.approx(0.239)


# stepped delay line

def test_spacing_windows_wait_for_the_deepest_code_and_switch_after_the_window():
    switches, starts = strobe.spacing_schedule([0, 40, 79])
    settled = strobe.first_measured()
    assert switches[0] == 0.0
    assert starts[0] == pytest.approx(settled + strobe.delay_insertion(0))
    window = (strobe.SPACING_PERIODS + 1.5) * PERIOD
    for index in (1, 2):
        assert switches[index] == pytest.approx(starts[index - 1] + window)
        assert starts[index] == pytest.approx(switches[index] + strobe.delay_insertion([0, 40, 79][index]))
    # stepping down waits for the code the edges entered at
    _, down = strobe.spacing_schedule([79, 0])
    assert down[1] - down[0] == pytest.approx(window + strobe.delay_insertion(79))


def test_stepped_enables_follow_the_thermometer_code():
    lines = strobe.stepped_enables("x", [0, 40, 79], [0.0, 1000.0, 2000.0])
    sources = {line.split()[0]: line for line in lines if line.startswith("V")}
    assert len(sources) == strobe.ENABLES
    # enable 10 rises at the first switch, enable 60 at the second, and neither falls
    assert "1000.0p {vdd*0} 1015.0p {vdd*1}" in sources["Ven_x_10"]
    assert "2000.0p" not in sources["Ven_x_10"]
    assert "2000.0p {vdd*0} 2015.0p {vdd*1}" in sources["Ven_x_60"]
    assert "1000.0p" not in sources["Ven_x_60"]


def test_spacing_schedule_counts_from_a_given_settled_time():
    _, starts = strobe.spacing_schedule([0, 79], 350.0)
    assert starts[0] == pytest.approx(350.0 + strobe.delay_insertion(0))
    _, default = strobe.spacing_schedule([0, 79])
    assert default[0] == pytest.approx(strobe.first_measured() + strobe.delay_insertion(0))


# trimmed deck going on from the middle-code deck

def test_shifted_pwl_starts_at_the_value_of_the_moment():
    text = strobe.shifted_pwl([(0.0, 0.0), (100.0, 1.0), (200.0, 0.0)], 50.0)
    assert text == "pwl(0.000p 0.50000 50.000p 1.00000 150.000p 0.00000)"


def square(rises, high, stop, step=0.5, vdd=0.7):
    time = np.arange(0.0, stop, step)
    level = np.zeros_like(time)
    for rise in rises:
        level = np.maximum(level, np.clip(np.minimum(time - rise, rise + high - time) / 2.0 + 0.5, 0.0, 1.0))
    return time, vdd * level


def test_restart_moment_follows_the_last_rise_with_two_periods_left():
    rises = 100.0 + PERIOD * np.arange(10)
    time, out = square(rises, 62.5, 1400.0)
    plot = {"time": time, "v(strobe_x)": out, "v(strobe_y)": out}
    moment = strobe.restart_moment(plot, ["x", "y"], 0.7)
    assert moment == pytest.approx(rises[8] + strobe.STATE_LAG_PS, abs=0.1)


def test_restart_moment_refuses_a_copy_whose_output_is_low():
    rises = 100.0 + PERIOD * np.arange(10)
    time, out = square(rises, 62.5, 1400.0)
    _, late = square(rises + 40.0, 62.5, 1400.0)
    with pytest.raises(strobe.BenchError, match="copy y"):
        strobe.restart_moment({"time": time, "v(strobe_x)": out, "v(strobe_y)": late}, ["x", "y"], 0.7)


def test_copy_state_keeps_the_copy_and_sets_the_new_trim_code():
    time = np.array([0.0, 100.0])
    plot = {"time": time, "v(xmerge_x.trim)": np.array([0.0, 0.6]), "v(xmerge_x.en5)": np.array([0.7, 0.7]),
            "v(xfe_t_x.buf_in)": np.array([0.2, 0.3]), "v(fe_c_x)": np.array([0.0, 0.7]),
            "v(n.xfe_t_x.nstage2_n#di)": np.array([0.1, 0.1]), "v(line_t)": np.array([0.0, 0.1]),
            "v(load_x)": np.array([0.7, 0.0]), "v(xfe_t_y.buf_in)": np.array([0.2, 0.3])}
    state = strobe.copy_state(plot, 50.0, "x", 33, 0.7, delay_line=True)
    assert state["xfe_t_x.buf_in"] == pytest.approx(0.25)
    assert state["fe_c_x"] == pytest.approx(0.35)
    assert not any("#" in node for node in state)
    assert "line_t" not in state and "xfe_t_y.buf_in" not in state
    # the delay line replaces the load of the merge output
    assert "load_x" not in state
    assert state["xmerge_x.en0"] == pytest.approx(0.7) and state["xmerge_x.en0_b"] == 0.0
    assert state["xmerge_x.en4"] == 0.0 and state["xmerge_x.en5"] == pytest.approx(0.7)
    assert state["xmerge_x.cap0"] == pytest.approx(0.3) and "xmerge_x.cap1" not in state
    assert state["trim_x_5"] == pytest.approx(0.7) and state["trim_x_1"] == 0.0
    assert "load_x" in strobe.copy_state(plot, 50.0, "x", 33, 0.7, delay_line=False)


def test_ic_lines_split_long_lists():
    lines = strobe.ic_lines({f"n{index}": 0.5 for index in range(20)}, per_line=8)
    assert len(lines) == 3
    assert lines[0].startswith(".ic v(n0)=0.5 v(n1)=0.5")
    assert lines[-1].count("v(") == 4


def test_waits_cover_the_slowest_line_and_keep_the_pad_pattern():
    # rx_delay in to ck at ss with the wires doubled (delayline bench), plus 30 ps for an enable's driver
    assert strobe.delay_insertion(0) > 137.0 + 30.0
    assert strobe.delay_insertion(79) > 320.0 + 30.0
    # Each wait is shorter by whole two-period pad cycles than the old 500 ps and 3.5 ps a code, so
    # every path edge keeps the pad period it was measured on.
    for code in (0, 40, 79):
        cycles = (500.0 + 3.5 * code - strobe.delay_insertion(code)) / (2 * PERIOD)
        assert cycles == pytest.approx(round(cycles)) and cycles >= 1
    # The trimmed deck's first window opens where it did with the old waits
    _, starts = strobe.spacing_schedule([0, 40, 79], (strobe.STATE_WARMUP_PERIODS + strobe.FIRST_WINDOW_EXTRA_PERIODS) * PERIOD)
    assert starts[0] == pytest.approx(strobe.STATE_WARMUP_PERIODS * PERIOD + 500.0)

