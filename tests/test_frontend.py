"""Measurement code of the front-end bench and the trip-point sweep."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import frontend  # noqa: E402
import measure  # noqa: E402
import trip  # noqa: E402


# Trip point from a transfer curve

def falling_curve(trip_at, high=0.7, low=0.3, width=0.02):
    inp = np.linspace(0.0, 0.7, 1401)
    out = low + (high - low) / (1 + np.exp((inp - trip_at) / width))
    return inp, out


def test_trip_of_a_known_curve():
    inp, out = falling_curve(0.42)
    assert trip.trip_from_sweep(inp, out) == pytest.approx(0.42, abs=2e-4)


def test_trip_uses_the_output_mid_level_not_half_vdd():
    # Output swings 0.3 to 0.7, so its mid-level is 0.5 and not 0.35
    inp = np.linspace(0.0, 0.7, 701)
    out = np.clip(0.7 - (inp - 0.3) * 2.0, 0.3, 0.7)
    assert trip.trip_from_sweep(inp, out) == pytest.approx(0.4, abs=1e-3)


def test_rising_curve_is_refused():
    inp, out = falling_curve(0.42)
    with pytest.raises(trip.TripError, match="rises"):
        trip.trip_from_sweep(inp, out[::-1])


def test_two_crossings_are_refused():
    inp = np.linspace(0.0, 0.7, 701)
    out = 0.5 + 0.2 * np.cos(2 * np.pi * inp / 0.5)
    with pytest.raises(trip.TripError, match="crosses"):
        trip.trip_from_sweep(inp, out)


def test_garbled_sweeps_are_refused():
    inp, out = falling_curve(0.42)
    with pytest.raises(trip.TripError):
        trip.trip_from_sweep(inp, out[:-1])
    bad = out.copy()
    bad[100] = np.nan
    with pytest.raises(trip.TripError, match="finite"):
        trip.trip_from_sweep(inp, bad)
    with pytest.raises(trip.TripError, match="swings"):
        trip.trip_from_sweep(inp, np.full_like(inp, 0.5))


def test_output_outside_the_rails_is_refused():
    # The false operating point at ff, 105 C: the output follows the input 50 mV above it
    inp = np.linspace(0.0, 0.665, 1331)
    with pytest.raises(trip.TripError, match="false operating point"):
        trip.trip_from_sweep(inp, inp + 0.05, 0.665)
    inp, out = falling_curve(0.42)
    with pytest.raises(trip.TripError, match="false operating point"):
        trip.trip_from_sweep(inp, out - 0.32, 0.7)
    assert trip.trip_from_sweep(inp, out, 0.7) == pytest.approx(0.42, abs=2e-4)


def test_sweep_sets_every_output_low_at_the_first_point(monkeypatch):
    monkeypatch.setattr(trip.simulate, "header_and_netlist", lambda: "* header")
    deck = trip.sweep_deck([(0.0, 0.0), (0.01, 0.0), (0.0, -0.01)], 0.7, 0.3)
    nodeset = [line for line in deck.splitlines() if line.startswith(".nodeset")]
    assert nodeset == [".nodeset v(out0)=0 v(out1)=0 v(out2)=0"]
    assert ".dc vinput 0.7 0 -0.0005" in deck


def test_trip_needs_the_corner_supplies(monkeypatch):
    monkeypatch.delenv("SIGNOFF_VDDQ", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "0.7")
    with pytest.raises(trip.TripError, match="SIGNOFF_VDDQ"):
        trip.corner_volts()


# Delay and bit sampling

def bit_wave(bits, ui, delay, edge=10e-12, high=0.7):
    time = np.arange(0, (len(bits) + 2) * ui, 0.5e-12)
    levels = np.concatenate([[0], bits])
    value = np.zeros_like(time)
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = (index - 1) * ui + delay
            ramp = np.clip((time - start) / edge + 0.5, 0, 1)
            value = value + (levels[index] - levels[index - 1]) * ramp * high
    return time, value


def test_edge_delay_of_a_known_shift():
    ui = 62.5e-12
    bits = [0, 1, 0, 1, 1, 0, 0, 1, 0]
    time, value = bit_wave(bits, ui, 70e-12)
    levels = [0] + bits
    edges = np.array([index * ui for index in range(len(bits)) if levels[index + 1] != levels[index]])
    assert frontend.edge_delay(time, value, 0.35, edges) == pytest.approx(70e-12, abs=0.5e-12)


def test_edge_delay_averages_rising_and_falling():
    ui = 62.5e-12
    bits = [0, 1, 0, 1, 1, 0, 0, 1, 0]
    time = np.arange(0, (len(bits) + 2) * ui, 0.5e-12)
    levels = [0] + bits
    edges = np.array([index * ui for index in range(len(bits)) if levels[index + 1] != levels[index]])
    crossings_wanted = edges + np.where(np.arange(edges.size) % 2 == 0, 50e-12, 80e-12)
    wave = np.zeros_like(time)
    for index, moment in enumerate(crossings_wanted):
        step = np.clip((time - moment) / 10e-12 + 0.5, 0, 1) * 0.7
        wave = wave + (step if index % 2 == 0 else -step)
    assert frontend.edge_delay(time, wave, 0.35, edges) == pytest.approx(65e-12, abs=0.5e-12)


def test_edge_delay_refuses_a_missing_edge():
    ui = 62.5e-12
    time, value = bit_wave([0, 1, 0, 0, 0], ui, 20e-12)
    edges = np.array([1 * ui, 2 * ui, 3 * ui])
    with pytest.raises(measure.MeasureError, match="2 output crossings for 3"):
        frontend.edge_delay(time, value, 0.35, edges)


def test_sampled_bits_follow_the_pattern_and_the_delay():
    ui = 62.5e-12
    bits = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1]
    time, value = bit_wave(bits, ui, 40e-12)
    got = frontend.sample_bits(time, value, 0.35, ui / 2 + 40e-12, ui, len(bits))
    assert list(got) == bits

    # Sampling one UI late must show the shift, not the same bits
    late = frontend.sample_bits(time, value, 0.35, ui / 2 + 40e-12 + ui, ui, len(bits) - 1)
    assert list(late) == bits[1:]


def test_source_pattern_has_its_edges_where_the_bits_change():
    text = frontend.bit_pwl([1, 1, 0], 100e-12, 50e-12, 0.3, 10e-12)
    assert text.startswith("pwl(0.000p 0 100.000p 0 110.000p 0.3 200.000p 0.3 210.000p 0")


# Mismatch sigma and the trip shift

def test_sigma_of_known_samples():
    samples = 0.42 + 0.01 * np.array([-1.5, -1, -0.5, 0, 0, 0.5, 1, 1.5])
    assert frontend.sigma_of_trip(samples) == pytest.approx(0.01 * np.std([-1.5, -1, -0.5, 0, 0, 0.5, 1, 1.5], ddof=1))
    with pytest.raises(measure.MeasureError):
        frontend.sigma_of_trip(samples[:4])


def test_white_draw_has_exactly_its_sigma_and_no_correlation():
    draw = frontend.white_draw(np.random.default_rng(7), 64)
    assert draw.shape == (64, 2)
    assert np.std(draw, axis=0, ddof=1) == pytest.approx([0.015, 0.015], rel=1e-9)
    assert np.corrcoef(draw.T)[0, 1] == pytest.approx(0.0, abs=1e-9)
    assert np.abs(draw.mean(axis=0)).max() < 1e-12


@pytest.mark.parametrize("slopes", [(-0.7, 0.3), (0.3, -0.7), (-0.5, 0.5)])
def test_mismatch_of_a_linear_stage(monkeypatch, slopes):
    def fake_trip_points(offsets, name):
        return np.array([0.42 + slopes[0] * dvtn + slopes[1] * dvtp for dvtn, dvtp in offsets])

    monkeypatch.setattr(frontend.tripmod, "trip_points", fake_trip_points)
    spread = frontend.mismatch()
    assert spread["sensitivities"] == pytest.approx(list(slopes))
    assert spread["linear"] == pytest.approx(0.015 * np.hypot(*slopes))
    assert spread["sigma"] == pytest.approx(spread["linear"], rel=1e-9)


def test_mismatch_shows_a_stage_that_bends(monkeypatch):
    # a square term, which the probes' central difference cancels and the draw does not
    def fake_trip_points(offsets, name):
        return np.array([0.42 - 0.7 * dvtn + 30 * dvtn ** 2 + 0.3 * dvtp for dvtn, dvtp in offsets])

    monkeypatch.setattr(frontend.tripmod, "trip_points", fake_trip_points)
    spread = frontend.mismatch()
    assert spread["sensitivities"] == pytest.approx([-0.7, 0.3])
    assert spread["sigma"] / spread["linear"] > 1.1


def test_mismatch_refuses_a_sweep_with_too_few_points(monkeypatch):
    monkeypatch.setattr(frontend.tripmod, "trip_points", lambda offsets, name: np.full(6, 0.42))
    with pytest.raises(measure.MeasureError):
        frontend.mismatch()


def test_mismatch_refuses_a_trip_that_is_not_finite(monkeypatch):
    def fake_trip_points(offsets, name):
        trips = np.array([0.42 - 0.7 * dvtn + 0.3 * dvtp for dvtn, dvtp in offsets])
        trips[2] = np.nan
        return trips

    monkeypatch.setattr(frontend.tripmod, "trip_points", fake_trip_points)
    with pytest.raises(frontend.zq.ZqError):
        frontend.mismatch()


@pytest.mark.parametrize("slope", [-0.7, 0.7])
def test_shift_follows_the_sign_of_the_slope(monkeypatch, slope):
    def fake_trip_points(offsets, name):
        return np.array([0.42 + slope * dvtn for dvtn, _ in offsets])

    monkeypatch.setattr(frontend.tripmod, "trip_points", fake_trip_points)
    shift = frontend.shift_for(0.03)
    assert shift == pytest.approx(0.03 / slope)
    assert 0.42 + slope * shift == pytest.approx(0.45)


# Small-signal figures

def ac_plot(tau_low, tau_high, coupling_low, coupling_high, pad_cap=120e-15):
    frequency = np.array([1e3, 1e9, 1e10])
    capacitance = 120e-15
    plot = {"frequency": frequency}
    for state, tau, coupling in (("low", tau_low, coupling_low), ("high", tau_high, coupling_high)):
        resistance = tau / capacitance
        plot[f"v(xhold_{state}.buf_in)"] = resistance / (1 + 2j * np.pi * frequency * resistance * capacitance)
        plot[f"v(xcouple_{state}.buf_in)"] = np.full(3, coupling + 0j)
    plot["i(vpad_esd)"] = -2j * np.pi * frequency * pad_cap
    return plot


def op_plot(low_ua, high_ua, pin_ua=0.0):
    return {"v(xhold_high.buf_in)": np.array([0.58]),
            "i(vdd_hold_low)": np.array([-low_ua * 1e-6]), "i(vddq_hold_low)": np.array([0.0]),
            "i(vdd_hold_high)": np.array([-high_ua * 1e-6]), "i(vddq_hold_high)": np.array([0.5e-6]),
            "i(vpin_hold_high)": np.array([-pin_ua * 1e-6])}


def test_holder_tau_of_a_known_rc():
    plot = ac_plot(4e-9, 20e-9, 0.97, 0.96)
    low = frontend.at_frequency(plot, "v(xhold_low.buf_in)", 1e3)
    high = frontend.at_frequency(plot, "v(xhold_low.buf_in)", 1e9)
    assert frontend.holder_tau(low, high, 1e9) == pytest.approx(4e-9, rel=1e-3)


def test_small_signal_picks_the_worst_state_in_either_order():
    for tau, coupling, current in (((4e-9, 20e-9), (0.97, 0.96), (0.1, 0.6)),
                                   ((20e-9, 4e-9), (0.96, 0.97), (0.6, 0.1))):
        figures = frontend.small_signal_figures(op_plot(*current), ac_plot(*tau, *coupling))
        assert figures["tau"] == pytest.approx(4e-9, rel=1e-3)
        assert figures["coupling"] == pytest.approx(0.96)
        assert figures["current"] == pytest.approx(0.6e-6)
        assert figures["pad_cap"] == pytest.approx(120e-15)


def test_pin_current_counts_towards_the_high_state():
    figures = frontend.small_signal_figures(op_plot(0.1, 0.6, pin_ua=0.07), ac_plot(4e-9, 20e-9, 0.97, 0.96))
    assert figures["current"] == pytest.approx(0.67e-6)


def test_missing_small_signal_vectors_fail():
    op = op_plot(0.1, 0.6)
    del op["i(vdd_hold_low)"]
    with pytest.raises(frontend.BenchError, match="i\\(vdd_hold_low\\)"):
        frontend.small_signal_figures(op, ac_plot(4e-9, 20e-9, 0.97, 0.96))
    ac = ac_plot(4e-9, 20e-9, 0.97, 0.96)
    ac["frequency"] = np.array([1e3, 2e9, 1e10])
    with pytest.raises(frontend.BenchError, match="no point"):
        frontend.small_signal_figures(op_plot(0.1, 0.6), ac)


def test_small_signal_decks_hold_one_copy_each(monkeypatch):
    monkeypatch.setattr(frontend.simulate, "header_and_netlist", lambda: "* header")
    for copy in frontend.SMALL_SIGNAL_COPIES:
        deck = frontend.small_signal_deck(0.7, 0.3, copy)
        instances = [line.split()[-1] for line in deck.splitlines() if line.startswith("x")]
        assert instances == (["pad_esd"] if copy == "pad_esd" else ["rx_frontend", "frontend_load"])
        assert (f"vpin_{copy}" in deck) == copy.endswith("_high")
    with pytest.raises(frontend.BenchError, match="nocopy"):
        frontend.small_signal_deck(0.7, 0.3, "nocopy")


def test_merged_copies_give_the_figures_of_one_deck():
    op, ac = op_plot(0.1, 0.6), ac_plot(4e-9, 20e-9, 0.97, 0.96)
    runs = []
    for copy in ("hold_low", "hold_high", "couple"):
        runs.append(({key: value for key, value in op.items() if copy in key},
                     {key: value for key, value in ac.items() if key == "frequency" or copy in key}))
    runs.append(({}, {"frequency": ac["frequency"], "i(vpad_esd)": ac["i(vpad_esd)"]}))
    merged = frontend.small_signal_figures(*frontend.merge_small_signal(runs))
    assert merged == frontend.small_signal_figures(op, ac)


def test_copies_at_different_frequencies_are_refused():
    ac = ac_plot(4e-9, 20e-9, 0.97, 0.96)
    shifted = dict(ac, frequency=ac["frequency"] * 2)
    with pytest.raises(frontend.BenchError, match="frequencies"):
        frontend.merge_small_signal([({}, ac), ({}, shifted)])


def test_negative_holder_resistance_is_refused():
    with pytest.raises(measure.MeasureError):
        frontend.holder_tau(complex(-1e3, 0), complex(0, -1e3), 1e9)


# Rise and fall delays

def alternating_wave(edges, delays, edge=10e-12, high=0.7):
    time = np.arange(0, edges[-1] + 200e-12, 0.5e-12)
    wave = np.zeros_like(time)
    for index, (moment, delay) in enumerate(zip(edges, delays)):
        step = np.clip((time - moment - delay) / edge + 0.5, 0, 1) * high
        wave = wave + (step if index % 2 == 0 else -step)
    return time, wave


@pytest.mark.parametrize("rise, fall", [(30e-12, 45e-12), (45e-12, 30e-12)])
def test_rise_and_fall_delays_keep_their_own_edges(rise, fall):
    edges = np.array([100e-12, 225e-12, 287.5e-12, 475e-12, 537.5e-12, 600e-12])
    delays = np.where(np.arange(edges.size) % 2 == 0, rise, fall)
    time, wave = alternating_wave(edges, delays)
    got = frontend.rise_fall_delays(time, wave, 0.35, edges)
    assert got == pytest.approx((rise, fall), abs=0.3e-12)


def test_an_inverted_output_is_refused():
    edges = np.array([100e-12, 225e-12, 350e-12, 475e-12])
    time, wave = alternating_wave(edges, np.full(edges.size, 30e-12))
    with pytest.raises(measure.MeasureError, match="against"):
        frontend.rise_fall_delays(time, 0.7 - wave, 0.35, edges)


def test_an_extra_output_edge_is_refused():
    edges = np.array([100e-12, 225e-12, 350e-12, 475e-12])
    time, wave = alternating_wave(edges, np.full(edges.size, 30e-12))
    wave = wave + 0.7 * ((time > 600e-12) & (time < 620e-12))
    with pytest.raises(measure.MeasureError, match="6 output crossings for 4"):
        frontend.rise_fall_delays(time, wave, 0.35, edges)


# Eye levels without a trip point

def levels_wave(bits, ui, ones, zeros, settle=0.3):
    """Each bit holds its own level from SETTLE*ui into the bit, ramping from the last level before that."""
    time = np.arange(0, (len(bits) + 1) * ui, 0.25e-12)
    targets = [ones[index] if bit else zeros[index] for index, bit in enumerate(bits)]
    value = np.full_like(time, targets[0])
    for index in range(1, len(bits)):
        begin = index * ui
        ramp = np.clip((time - begin) / (settle * ui), 0, 1)
        value = np.where(time >= begin, targets[index - 1] + (targets[index] - targets[index - 1]) * ramp, value)
    return time, value


def test_eye_levels_of_a_known_eye():
    ui = 62.5e-12
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1]
    ones = [0.55 if index != 4 else 0.52 for index in range(len(bits))]
    zeros = [0.30 if index != 6 else 0.34 for index in range(len(bits))]
    time, value = levels_wave(bits, ui, ones, zeros)
    top, bottom, phase = frontend.eye_levels(time, value, bits, 0.0, ui)
    assert top == pytest.approx(0.34, abs=1e-4)
    assert bottom == pytest.approx(0.52, abs=1e-4)
    assert phase > 0.3 * ui


def test_eye_levels_swapped_bits_give_a_closed_eye():
    ui = 62.5e-12
    bits = [0, 1, 1, 0, 1, 0, 0, 1, 0, 1]
    time, value = levels_wave(bits, ui, [0.55] * len(bits), [0.30] * len(bits))
    top, bottom, _ = frontend.eye_levels(time, value, [1 - bit for bit in bits], 0.0, ui)
    assert bottom - top == pytest.approx(-0.25, abs=1e-3)


def test_eye_levels_need_both_values_and_a_run_long_enough():
    ui = 62.5e-12
    time, value = levels_wave([0, 1, 0], ui, [0.55] * 3, [0.30] * 3)
    with pytest.raises(measure.MeasureError, match="ones and zeros"):
        frontend.eye_levels(time, value, [1, 1, 1], 0.0, ui)
    with pytest.raises(measure.MeasureError, match="outside"):
        frontend.eye_levels(time, value, [0, 1, 0, 1, 0, 1], 0.0, ui)


def test_nominal_pattern_holds_runs_prbs_and_clock():
    assert frontend.NOMINAL[frontend.RUN_ONES[0]:frontend.RUN_ONES[1]] == [1] * 64
    assert frontend.NOMINAL[frontend.RUN_ZEROS[0]:frontend.RUN_ZEROS[1]] == [0] * 64
    prbs = frontend.NOMINAL[frontend.PRBS_SPAN[0]:frontend.PRBS_SPAN[1]]
    assert prbs == list(measure.prbs7(127)) and sum(prbs) == 64
    assert frontend.NOMINAL[frontend.CLOCK_SPAN[0]:frontend.CLOCK_SPAN[1]] == [1, 0] * 32


def test_missing_channel_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(frontend, "CHANNEL", tmp_path / "channel.sp")
    with pytest.raises(frontend.BenchError, match="missing"):
        frontend.line_text()


# Levels and delays of the nominal case

def pattern_wave(time, bits, start, ui, low, high, rise_delay, fall_delay, edge=10e-12):
    """Linear edges centred on each bit boundary plus its delay, rising and falling delays apart."""
    value = np.full_like(time, low)
    levels = [0] + list(bits)
    for index in range(len(bits)):
        if levels[index + 1] == levels[index]:
            continue
        rising = levels[index + 1] > levels[index]
        centre = start + index * ui + (rise_delay if rising else fall_delay)
        step = np.clip((time - centre) / edge + 0.5, 0, 1) * (high - low)
        value = value + (step if rising else -step)
    return value


def nominal_waves(clock_lift=0.0, out_rise=40e-12, out_fall=50e-12):
    ui = 62.5e-12
    corner = frontend.simulate.Corner(vdd=0.7, vddq=0.3, ui=ui)
    start = frontend.pattern_start(ui)
    time = np.arange(0, start + (len(frontend.NOMINAL) + 4) * ui, 0.5e-12)
    bits = frontend.NOMINAL
    edge_mid = frontend.EDGE_PS * 0.5e-12
    pad = pattern_wave(time, bits, start, ui, 0.0, 0.3, 30e-12 + edge_mid, 30e-12 + edge_mid)
    buf_in = pattern_wave(time, bits, start, ui, 0.30, 0.58, 30e-12 + edge_mid, 30e-12 + edge_mid)
    clock_begin = start + 30e-12 + edge_mid + frontend.CLOCK_SPAN[0] * ui
    buf_in = buf_in + clock_lift * np.clip((time - clock_begin) / (frontend.CLOCK_BITS * ui), 0, 1)
    out = pattern_wave(time, bits, start, ui, 0.0, 0.7, 30e-12 + edge_mid + out_rise, 30e-12 + edge_mid + out_fall)
    return time, {"pad": pad, "buf_in": buf_in, "out": out}, corner


def test_nominal_levels_of_known_waves():
    time, waves, corner = nominal_waves()
    levels = frontend.nominal_levels(time, waves, corner, trip=0.45)
    assert levels["runs_low"] == pytest.approx(0.30, abs=1e-4)
    assert levels["runs_high"] == pytest.approx(0.58, abs=1e-4)
    assert levels["prbs_zero_top"] == pytest.approx(0.30, abs=1e-3)
    assert levels["prbs_one_bottom"] == pytest.approx(0.58, abs=1e-3)
    assert levels["trip_offset"] == pytest.approx(0.45 - 0.44, abs=1e-3)
    assert levels["clock_low"] == pytest.approx(0.30, abs=1e-3)
    assert levels["clock_high"] == pytest.approx(0.58, abs=1e-3)
    assert levels["clock_drift"] == pytest.approx(0.0, abs=1e-4)
    assert levels["rise_delay"] == pytest.approx(40e-12, abs=0.3e-12)
    assert levels["fall_delay"] == pytest.approx(50e-12, abs=0.3e-12)
    assert levels["pad_delay"] == pytest.approx(30e-12, abs=0.3e-12)


def zero_run_dip(time, depth, ui=62.5e-12):
    """A dip of DEPTH volts, 2 UI wide, in the second and third bits of the nominal zero run."""
    first = frontend.pattern_start(ui) + frontend.EDGE_PS * 0.5e-12 + 30e-12
    begin = first + (frontend.RUN_ZEROS[0] + 1) * ui
    shape = np.clip(1 - np.abs(time - begin - ui) / ui, 0, 1)
    return -depth * shape


def test_zero_run_undershoot_of_a_known_dip():
    time, waves, corner = nominal_waves()
    levels = frontend.nominal_levels(time, waves, corner, trip=0.45)
    assert levels["zero_run_undershoot"] == pytest.approx(0.0, abs=1e-4)
    waves["buf_in"] = waves["buf_in"] + zero_run_dip(time, 0.005)
    levels = frontend.nominal_levels(time, waves, corner, trip=0.45)
    assert levels["zero_run_undershoot"] == pytest.approx(-0.005, abs=2e-4)


def test_zero_run_overshoot_keeps_its_sign():
    time, waves, corner = nominal_waves()
    waves["buf_in"] = waves["buf_in"] - zero_run_dip(time, 0.004) - 0.002 * (time > 0)
    levels = frontend.nominal_levels(time, waves, corner, trip=0.45)
    assert levels["zero_run_undershoot"] == pytest.approx(0.0, abs=2e-4)
    waves["buf_in"] = waves["buf_in"] + zero_run_dip(time, 0.006)
    levels = frontend.nominal_levels(time, waves, corner, trip=0.45)
    assert levels["zero_run_undershoot"] == pytest.approx(-0.002, abs=2e-4)


def test_zero_run_undershoot_needs_the_run():
    time, waves, corner = nominal_waves()
    cut = time < frontend.pattern_start(corner.ui) + frontend.RUN_ZEROS[0] * corner.ui
    with pytest.raises((measure.MeasureError, ValueError, IndexError)):
        frontend.nominal_levels(time[cut], {key: wave[cut] for key, wave in waves.items()}, corner, trip=0.45)


def test_nominal_levels_keep_the_signs_of_drift_and_delay():
    time, waves, corner = nominal_waves(clock_lift=0.02, out_rise=50e-12, out_fall=40e-12)
    levels = frontend.nominal_levels(time, waves, corner, trip=0.43)
    assert levels["trip_offset"] == pytest.approx(-0.01, abs=1e-3)
    assert 0.01 < levels["clock_drift"] < 0.02
    assert levels["rise_delay"] > levels["fall_delay"]


def test_nominal_levels_refuse_a_lost_output_edge():
    time, waves, corner = nominal_waves()
    ui = corner.ui
    prbs_begin = frontend.pattern_start(ui) + frontend.PRBS_SPAN[0] * ui
    waves["out"] = np.where((time > prbs_begin + 20 * ui) & (time < prbs_begin + 40 * ui), 0.7, waves["out"])
    with pytest.raises(measure.MeasureError, match="output crossings"):
        frontend.nominal_levels(time, waves, corner, trip=0.45)


def test_model_parameters_report_the_measured_values(monkeypatch):
    time, waves, corner = nominal_waves()
    monkeypatch.setattr(frontend.simulate, "corner", lambda: corner)
    monkeypatch.setattr(frontend.tripmod, "trip_point", lambda name: 0.45)
    monkeypatch.setattr(frontend, "mismatch_sigma", lambda name: 0.0095)
    monkeypatch.setattr(frontend, "run_case", lambda corner, name, pattern: (time, waves))
    monkeypatch.setattr(frontend, "small_signal", lambda corner, name: {"coupling": 0.97, "tau": 4e-9, "current": 2e-6})
    parameters = frontend.model_parameters()
    assert parameters["trip_offset_3sigma_v"] == pytest.approx(0.0285)
    assert parameters["trip_offset_v"] == pytest.approx(0.01, abs=1e-3)
    assert parameters["holder_tau_s"] == pytest.approx(4e-9)
    assert parameters["rise_delay_s"] == pytest.approx(40e-12, abs=0.3e-12)
    assert parameters["fall_delay_s"] == pytest.approx(50e-12, abs=0.3e-12)
    assert parameters["prbs_middle_v"] == pytest.approx(0.44, abs=1e-3)
    assert all(isinstance(value, float) for value in parameters.values())


# Run test from the TX driver

def test_driver_pattern_has_the_isolated_bits_after_each_run():
    pattern = "".join(str(bit) for bit in frontend.DRIVER_PATTERN)
    after = "".join(str(bit) for bit in frontend.AFTER_RUN)
    complement = "".join(str(1 - bit) for bit in frontend.AFTER_RUN)
    assert "1" * 64 + after in pattern
    assert "0" * 64 + complement in pattern
    assert "1" * 65 not in pattern and "0" * 65 not in pattern
    assert pattern.index("0" * 64 + complement) < pattern.index("1" * 64 + after)
    # The bits after the last run are checked, the last two are not
    assert pattern.endswith(after + "0000")


def test_driver_source_sets_the_codes_bit_by_bit():
    lines = frontend.driver_source("pwl(0 0)", (0b100101, 0b010011))
    pull_up = {line.split()[1]: line.split()[2] for line in lines if line.startswith("rpu_code")}
    pull_down = {line.split()[1]: line.split()[2] for line in lines if line.startswith("rpd_code")}
    assert [pull_up[f"pu_code{bit}"] for bit in range(6)] == ["vdd", "0", "vdd", "0", "0", "vdd"]
    assert [pull_down[f"pd_code{bit}"] for bit in range(6)] == ["vdd", "vdd", "0", "0", "vdd", "0"]
    instances = [line.split()[-1] for line in lines if line.startswith("x")]
    assert instances == ["tx_predriver", "tx_driver"]
    assert any(line.startswith("xdrv ") and " near vddq 0 tx_driver" in line for line in lines)


def test_driver_codes_outside_the_range_are_refused():
    for codes in ((64, 30), (30, -1)):
        with pytest.raises(frontend.BenchError, match="code"):
            frontend.driver_source("pwl(0 0)", codes)


def test_transient_deck_takes_the_driver_in_place_of_the_source(monkeypatch):
    monkeypatch.setattr(frontend.simulate, "header_and_netlist", lambda: "* header")
    monkeypatch.setattr(frontend, "line_text", lambda: "* line")
    corner = frontend.simulate.Corner(name="tt", vdd=0.7, vddq=0.3, rate_gbps=16.0, ui=62.5e-12)
    plain = frontend.transient_deck(corner, [1, 0, 1])
    driven = frontend.transient_deck(corner, [1, 0, 1], shift=0.01, driver=(32, 33))
    assert "rsource data near" in plain and "tx_driver" not in plain
    assert "rsource" not in driven and "xdrv " in driven and "rserial data ser" in driven
    # The predriver takes serial data at VDD, the 50 ohm source swings to VDDQ
    assert " 0.7)" in driven.split("vdata data 0 ")[1].splitlines()[0]
    assert " 0.3)" in plain.split("vdata data 0 ")[1].splitlines()[0]
    assert "dvtn=0.01" in driven


def test_driver_run_test_counts_wrong_bits_at_every_code_and_offset(monkeypatch):
    corner = frontend.simulate.Corner(name="tt", vdd=0.7, vddq=0.3, rate_gbps=16.0, ui=62.5e-12)
    ui, start = corner.ui, frontend.pattern_start(corner.ui)
    pad_delay, pad_to_out = 90e-12, 40e-12
    calls = []

    def fake_run_case(corner_, name, pattern, shift, driver):
        calls.append((driver, shift))
        time = np.arange(0.0, start + (len(pattern) + 4) * ui, 1e-12)
        bits = np.array(pattern)
        # pad and output follow the pattern with their delays; at pull-up code 30 and +offset one one is lost
        def follow(delay, high, lose=()):
            index = np.clip(((time - start - delay) // ui).astype(int), -1, len(bits) - 1)
            level = np.where(index >= 0, bits[np.maximum(index, 0)], 0).astype(float)
            for lost in lose:
                level[index == lost] = 0.0
            return high * level
        lose = (frontend.DRIVER_PATTERN.index(1, 128 + 3),) if driver[0] == 30 and shift > 0 else ()
        pad = follow(pad_delay, corner.vddq)
        out = follow(pad_delay + pad_to_out, corner.vdd, lose)
        return time, {"pad": pad, "buf_in": pad, "out": out}

    monkeypatch.setattr(frontend, "run_case", fake_run_case)
    trips = [("plus", 0.05, 0.48), ("minus", -0.05, 0.42)]
    errors, checked, cases, margins = frontend.driver_run_test(corner, trips, pad_to_out, (32, 33))
    assert [driver for driver, _ in calls[::2]] == [(32, 33), (31, 32), (30, 31)]
    assert [shift for _, shift in calls[:2]] == [0.05, -0.05]
    assert checked == 6 * (len(frontend.DRIVER_PATTERN) - 2)
    assert errors == 1 and cases["driver_pu30_pd31_plus"] == 1
    # buf_in here is the pad wave, 0 to 0.3 V: isolated ones miss both trips, zeros clear them
    assert margins["driver_pu32_pd33_plus"] == pytest.approx(0.3 - 0.48)
    assert margins["driver_pu32_pd33_minus"] == pytest.approx(0.3 - 0.42)


def test_isolated_margin_takes_the_nearest_isolated_bit():
    ui, first = 62.5e-12, 100e-12
    bits = [0, 0, 1, 0, 0, 1, 1, 0, 1, 1, 0, 0]
    time = np.arange(0.0, first + (len(bits) + 1) * ui, 0.5e-12)
    index = np.clip(((time - first) // ui).astype(int), 0, len(bits) - 1)
    wave = np.where(np.array(bits)[index] == 1, 0.50, 0.30)
    wave[index == 2] = 0.47        # the isolated one reaches only 0.47
    wave[index == 7] = 0.41        # the isolated zero falls only to 0.41
    assert frontend.isolated_margin(time, wave, first, ui, bits, 0.45) == pytest.approx(0.02)
    assert frontend.isolated_margin(time, wave, first, ui, bits, 0.40) == pytest.approx(-0.01)
    with pytest.raises(measure.MeasureError, match="isolated"):
        frontend.isolated_margin(time, wave, first, ui, [0, 0, 1, 1, 0, 0], 0.45)
