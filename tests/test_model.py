"""Link model on signals with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import link, margin, pulse, strobe  # noqa: E402

UI = 62.5e-12
DT = 0.25e-12
CASES = ROOT / "tests" / "cases"


def steps(first_rise, first_fall, swing=0.3, length=4):
    """Edges that reach FIRST_RISE (or -FIRST_FALL) within the first UI and the full swing after it."""
    time = np.arange(int(length * UI / DT)) * DT
    rise = np.where(time < UI, first_rise, swing)
    fall = np.where(time < UI, -first_fall, -swing)
    return pulse.EdgePair(rise, fall, DT)


def crosstalk(height, length=4):
    time = np.arange(int(length * UI / DT)) * DT
    bump = np.where(time < UI, height, 0.0)
    return pulse.EdgePair(bump, -bump, DT)


MIDDLE = np.array([0.25, 0.5, 0.75]) * UI


# Peak distortion

def test_worst_one_and_zero_of_a_known_edge():
    # A one after a zero reaches 0.24 V in its own UI, a zero after a one falls to 0.3 - 0.24
    victim = steps(0.24, 0.24)
    assert pulse.extreme(victim, UI, MIDDLE, 6, cursor=1) == pytest.approx([0.24] * 3)
    assert pulse.extreme(victim, UI, MIDDLE, 6, cursor=0, lowest=False) == pytest.approx([0.06] * 3)


def test_rising_and_falling_edges_are_kept_apart():
    # The fall is slower than the rise, so the highest zero is set by the fall alone
    victim = steps(0.24, 0.18)
    assert pulse.extreme(victim, UI, MIDDLE, 6, cursor=1) == pytest.approx([0.24] * 3)
    assert pulse.extreme(victim, UI, MIDDLE, 6, cursor=0, lowest=False) == pytest.approx([0.12] * 3)
    swapped = steps(0.18, 0.24)
    assert pulse.extreme(swapped, UI, MIDDLE, 6, cursor=1) == pytest.approx([0.18] * 3)
    assert pulse.extreme(swapped, UI, MIDDLE, 6, cursor=0, lowest=False) == pytest.approx([0.06] * 3)


def test_each_neighbour_adds_its_own_worst_case():
    one, zero = pulse.worst_eye(steps(0.24, 0.24), [crosstalk(0.01), crosstalk(0.004)], UI, MIDDLE, 6)
    assert one == pytest.approx([0.24 - 0.014] * 3)
    assert zero == pytest.approx([0.06 + 0.014] * 3)


def test_the_next_bit_closes_the_eye_after_one_ui():
    # At 1.1 UI the next bit's edge has arrived, so a one can already be falling
    one = pulse.extreme(steps(0.24, 0.24), UI, np.array([1.1 * UI]), 6, cursor=1)
    assert one == pytest.approx([0.06])


def test_superposition_of_a_pattern():
    victim = steps(0.24, 0.18)
    times = (np.arange(1, 6) + 0.5) * UI
    wave = pulse.superpose(victim, [0, 1, 1, 0, 0, 1], UI, times)
    assert wave == pytest.approx([0.24, 0.3, 0.12, 0.0, 0.24])


def test_cut_edge_takes_the_change_from_the_level_before():
    time = np.linspace(0, 1e-9, 4001)
    wave = 0.1 + 0.2 * (time > 0.3e-9)
    edge = pulse.cut_edge(time, wave, 0.3e-9, 0.2e-9, DT)
    assert edge[0] == pytest.approx(0.0)
    assert edge[-1] == pytest.approx(0.2)


# Front end

def test_holder_follows_the_pad_by_k_and_relaxes_to_the_held_level():
    pad = pulse.EdgePair(np.full(400, 0.3), np.full(400, -0.3), DT)
    tau = 1e-9
    edges = pulse.holder(pad, 0.9, tau, 0.2, 0.0)
    assert edges.rise[1] == pytest.approx(0.27, abs=1e-3)
    at_tau = int(round(tau / DT))
    assert edges.rise[at_tau] == pytest.approx(0.2 + 0.07 / np.e, abs=1e-3)
    assert edges.swing == pytest.approx(0.2, abs=1e-3)
    assert edges.fall[at_tau] == pytest.approx(-edges.rise[at_tau], abs=1e-6)


# Noise, jitter and error rate

def test_q_at_1e15():
    assert margin.q_factor(1e-15) == pytest.approx(7.94, abs=0.005)
    assert margin.error_rate(margin.q_factor(1e-12)) == pytest.approx(1e-12, rel=1e-6)


def test_opening_of_known_contours():
    times = np.linspace(0, UI, 251)
    one = 0.2 + 0.1 * np.sin(np.pi * times / UI)
    zero = 0.1 - 0.1 * np.sin(np.pi * times / UI)
    eye = margin.opening(times, one, zero, 0.25, 0.05)
    # one > 0.25 and zero < 0.05 where sin > 0.5, from UI/6 to 5 UI/6
    assert eye.start == pytest.approx(UI / 6, abs=0.1e-12)
    assert eye.stop == pytest.approx(5 * UI / 6, abs=0.1e-12)


def test_jitter_and_noise_add_in_quadrature_at_each_edge():
    eye = margin.Opening(0.0, 40e-12, 1e9, 2e9)
    shrunk = margin.shrink(eye, 8.0, 0.5e-12, 1.5e-3)
    assert shrunk.start == pytest.approx(8.0 * np.hypot(0.5e-12, 1.5e-12))
    assert shrunk.stop == pytest.approx(40e-12 - 8.0 * np.hypot(0.5e-12, 0.75e-12))


def test_voltage_margins_take_the_offset_and_noise_on_both_sides():
    high, low = margin.voltage_margins(0.50, 0.36, 0.43, 0.03, 8.0, 1e-3)
    assert high == pytest.approx(0.50 - 0.46 - 0.008)
    assert low == pytest.approx(0.40 - 0.36 - 0.008)


def test_bathtub_reaches_the_target_rate_q_sigmas_inside_each_edge():
    eye = margin.Opening(0.0, 50e-12, 0.0, 0.0)
    q = margin.q_factor(1e-15)
    rates = margin.bathtub(eye, [q * 1e-12, 25e-12, 50e-12 - q * 1e-12], 1e-12, 0.0)
    assert rates[0] == pytest.approx(1e-15, rel=1e-3)
    assert rates[2] == pytest.approx(1e-15, rel=1e-3)
    assert rates[1] < 1e-100
    assert margin.bathtub(eye, [-20e-12, 70e-12], 1e-12, 0.0) == pytest.approx([0.5, 0.5])


def test_bathtub_takes_the_noise_over_each_edge_slope_in_either_order():
    # 2 mV rms over 1 mV/ps is 2 ps, which with 1 ps of jitter gives sqrt(5) ps at that edge
    q = margin.q_factor(1e-15)
    sigma = np.hypot(1e-12, 2e-12)
    slow_start = margin.Opening(0.0, 50e-12, 1e9, 1e12)
    slow_stop = margin.Opening(0.0, 50e-12, 1e12, 1e9)
    assert margin.bathtub(slow_start, [q * sigma], 1e-12, 2e-3)[0] == pytest.approx(1e-15, rel=1e-2)
    assert margin.bathtub(slow_stop, [50e-12 - q * sigma], 1e-12, 2e-3)[0] == pytest.approx(1e-15, rel=1e-2)
    assert margin.bathtub(slow_start, [q * 1e-12], 1e-12, 2e-3)[0] > 1e-6


def test_bathtub_without_jitter_or_noise_fails():
    with pytest.raises(pulse.ModelError):
        margin.bathtub(margin.Opening(0.0, 50e-12, 0.0, 0.0), [25e-12], 0.0, 0.0)


# Strobe path and training

def flat_path(odd_offset=0.0, trim_step=1e-12):
    trim = (np.arange(strobe.TRIMS) - strobe.MIDDLE_TRIM) * trim_step
    return strobe.StrobePath({"even": 0.0, "odd": odd_offset}, np.arange(strobe.CODES) * 2e-12, trim)


def test_training_centres_a_known_eye():
    # Codes 10 to 20 put the edge within 10.5 ps of 30 ps
    code, trim, window = strobe.train(flat_path(), 30e-12, 21e-12, UI)
    assert (code, trim, window) == (15, 32, (10, 20))


def test_training_trims_the_odd_sampler_onto_the_even_one():
    code, trim, _ = strobe.train(flat_path(odd_offset=4e-12), 30e-12, 21e-12, UI)
    assert (code, trim) == (15, 28)


def test_trained_margin_takes_the_worse_sampler_in_either_order():
    first = strobe.trained_margins(flat_path(odd_offset=3e-12), 15, 32, 30e-12, 20e-12, UI)
    second = strobe.trained_margins(flat_path(odd_offset=-3e-12), 15, 32, 30e-12, 20e-12, UI)
    assert first["even"] == pytest.approx((10e-12, 10e-12))
    assert first["odd"] == pytest.approx((13e-12, 7e-12))
    assert second["odd"] == pytest.approx((7e-12, 13e-12))
    assert min(min(sides) for sides in first.values()) == pytest.approx(min(min(sides) for sides in second.values()))


# The whole model

def synthetic(noise=1.5e-3, neighbour=0.005):
    time = np.arange(int(6 * UI / DT)) * DT
    rise = 0.3 * (1 - np.exp(-np.maximum(time - 15e-12, 0) / 15e-12))
    frontend = link.FrontEnd(0.95, 2e-9, 0.30, 0.57, 0.435, 0.005, 20e-12, 22e-12)
    path = strobe.StrobePath({"even": 0.0, "odd": 0.0}, np.arange(strobe.CODES) * 1.6e-12)
    params = link.LinkParameters(UI, pulse.EdgePair(rise, -rise, DT), [crosstalk(neighbour)] * 2, frontend,
                                 3e-12, 4e-12, path, noise=noise)
    return params


def test_margins_are_positive_on_an_open_eye():
    result = link.evaluate(synthetic())
    assert result.trained is not None
    assert result.margin_ui > 0.2
    assert result.margin_high > 0.01 and result.margin_low > 0.01


def test_margin_sign_flips_when_the_eye_closes():
    result = link.evaluate(synthetic(neighbour=0.08))
    assert result.margin_high < 0 or result.margin_low < 0
    assert result.margin_ui < 0


def test_pattern_eye_of_an_alternating_pattern():
    params = synthetic(neighbour=0.0)
    eye = link.pattern_eye(params, [0, 1] * 20)
    assert eye.height > 0.1
    assert 0 < eye.width <= UI
    assert eye.high > 0 and eye.low > 0


def test_parameter_file_round_trip(tmp_path):
    params = synthetic()
    link.save(params, tmp_path / "link.json")
    again = link.load(tmp_path / "link.json")
    assert link.evaluate(again).margin_ui == pytest.approx(link.evaluate(params).margin_ui)


# Garbled input

def test_mismatched_edges_fail():
    with pytest.raises(pulse.ModelError):
        pulse.EdgePair(np.zeros(10), np.zeros(9), DT)


def test_edge_with_nan_fails():
    rise = np.zeros(10)
    rise[3] = np.nan
    with pytest.raises(pulse.ModelError):
        pulse.EdgePair(rise, -rise, DT)


def test_pattern_with_a_stray_symbol_fails():
    with pytest.raises(pulse.ModelError):
        pulse.superpose(steps(0.24, 0.24), [0, 1, 2], UI, [UI])


def test_trip_outside_the_levels_fails():
    params = synthetic()
    params.frontend.trip = 0.6
    with pytest.raises(pulse.ModelError):
        link.evaluate(params)


def test_short_delay_table_fails():
    with pytest.raises(pulse.ModelError):
        strobe.StrobePath({"even": 0.0, "odd": 0.0}, np.zeros(79))


def test_impossible_error_rate_fails():
    with pytest.raises(pulse.ModelError):
        margin.q_factor(0.0)


def test_garbled_parameter_file_fails():
    with pytest.raises(pulse.ModelError):
        link.load(CASES / "link_parameters_garbled.json")


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(pulse.ModelError):
        link.load(tmp_path / "absent.json")
