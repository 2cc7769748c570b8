import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import txmux  # noqa: E402
from measure import MeasureError  # noqa: E402

UI = 62.5e-12
VDD = 0.7


def serial(bits, lane_delay=(30e-12,) * 4, ramp=10e-12, fall_ramp=None, start=100e-12, step=0.25e-12):
    """Out as the 4:1 would drive it: bit n leaves at its window start plus its input's delay.

    Each edge is linear over RAMP (FALL_RAMP for falling edges) and centred on the crossing,
    so a 20 to 80 % edge takes 0.6 of its ramp.
    """
    rise_ramp = ramp
    time = np.arange(0.0, start + (len(bits) + 2) * UI, step)
    value = np.full(time.size, VDD * bits[0])
    for n in range(1, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        centre = start + n * UI + lane_delay[n % 4]
        ramp = rise_ramp if bits[n] else (fall_ramp or rise_ramp)
        ramp_up = np.clip((time - centre) / ramp + 0.5, 0, 1)
        after = time >= centre - ramp / 2
        level = ramp_up if bits[n] else 1 - ramp_up
        value[after] = VDD * level[after]
    return time, value, txmux.window_grid(start, UI, len(bits))


def test_directed_pattern_covers_every_case():
    assert txmux.coverage_gaps(txmux.directed_bits()) == []
    assert len(txmux.directed_bits()) == 40


def test_coverage_reports_what_is_missing():
    gaps = txmux.coverage_gaps([0, 1] * 20)
    assert "boundary 0->1 never sees 0->0" in gaps
    assert "input 0 never carries an isolated 1" in gaps
    assert "input 2 never rises after four 0s" in gaps


def test_both_decks_hold_whole_words_and_the_full_cover():
    for part in (0, 1):
        bits, count = txmux.serial_stream(part)
        assert len(bits) % 8 == 0
        assert count == 40 + txmux.PRBS_BITS[part]
        assert txmux.coverage_gaps(bits[:count]) == []
    assert txmux.PRBS_BITS[0] >= 127


def test_clean_stream_has_no_errors_or_notches():
    bits = txmux.directed_bits()
    time, out, starts = serial(bits)
    assert txmux.order_errors(time, out, VDD, starts, 30e-12, UI, bits) == 0
    assert txmux.notches(time, out, VDD, starts, 30e-12, UI, bits) == 0


def test_order_errors_count_swapped_bits():
    bits = txmux.directed_bits()
    swapped = list(bits)
    swapped[4], swapped[8] = swapped[8], swapped[4]
    assert swapped != bits
    time, out, starts = serial(swapped)
    assert txmux.order_errors(time, out, VDD, starts, 30e-12, UI, bits) == 2


def test_notch_in_a_run_of_ones_and_a_double_crossing():
    bits = txmux.directed_bits()
    time, out, starts = serial(bits)
    dip = (time > starts[5] + 25e-12) & (time < starts[5] + 35e-12)
    out = out.copy()
    out[dip] = 0.7 * VDD
    assert txmux.notches(time, out, VDD, starts, 30e-12, UI, bits) == 1
    # a glitch back across mid-level right after the 1 -> 0 edge at bit 8
    assert bits[4:8] == [1, 1, 1, 1] and bits[8] == 0
    glitch = (time > starts[8] + 42e-12) & (time < starts[8] + 48e-12)
    out[glitch] = 0.9 * VDD
    assert txmux.notches(time, out, VDD, starts, 30e-12, UI, bits) == 2


def test_skew_is_the_spread_of_the_input_delays():
    bits = txmux.directed_bits()
    for delays in ((30e-12, 31e-12, 33e-12, 30.5e-12), (33e-12, 30.5e-12, 30e-12, 31e-12)):
        time, out, starts = serial(bits, delays)
        edges = txmux.edge_delays(time, out, VDD, starts, UI, bits)
        assert txmux.input_skew(edges) == pytest.approx(3e-12, abs=0.05e-12)
        assert txmux.mean_delay(edges) == pytest.approx(np.mean(delays), abs=0.5e-12)


def test_skew_needs_every_input():
    bits = [0, 0, 0, 0, 1, 1, 1, 1] * 4
    time, out, starts = serial(bits)
    edges = txmux.edge_delays(time, out, VDD, starts, UI, bits)
    with pytest.raises(MeasureError, match="all four inputs"):
        txmux.input_skew(edges)


def test_rise_and_fall_are_measured_apart():
    bits = txmux.directed_bits()
    time, out, _ = serial(bits, ramp=10e-12)
    rise, fall = txmux.transition_times(time, out, 0.0, VDD)
    assert rise == pytest.approx(6e-12, abs=0.2e-12)
    assert fall == pytest.approx(6e-12, abs=0.2e-12)
    for rise_ramp, fall_ramp in ((10e-12, 20e-12), (20e-12, 10e-12)):
        time, out, _ = serial(bits, ramp=rise_ramp, fall_ramp=fall_ramp)
        rise, fall = txmux.transition_times(time, out, 0.0, VDD)
        assert rise == pytest.approx(0.6 * rise_ramp, abs=0.2e-12)
        assert fall == pytest.approx(0.6 * fall_ramp, abs=0.2e-12)


def clock(time, rising, period, ramp=10e-12):
    phase = np.mod(time - rising + ramp / 2, period)
    rise = np.clip(phase / ramp, 0, 1)
    fall = np.clip((phase - period / 2) / ramp, 0, 1)
    return VDD * (rise - fall)


def test_phase_error_is_the_spread_from_the_ideal_grid():
    time = np.arange(0, 3e-9, 0.25e-12)
    ideal = [100e-12 + k * UI for k in range(4)]
    for shifts in ((0, 1e-12, -0.5e-12, 0), (0, -0.5e-12, 1e-12, 0)):
        phases = [clock(time, ideal[k] + 20e-12 + shifts[k], 250e-12) for k in range(4)]
        error = txmux.phase_error(time, phases, VDD, ideal, 250e-12, 0.5e-9)
        assert error == pytest.approx(1.5e-12, abs=0.05e-12)


def test_phase_error_needs_four_phases():
    time = np.arange(0, 1e-9, 1e-12)
    with pytest.raises(MeasureError, match="four"):
        txmux.phase_error(time, [clock(time, 0, 250e-12)] * 3, VDD, [0, 0, 0], 250e-12, 0)


def test_garbled_input_fails():
    bits = txmux.directed_bits()
    time, out, starts = serial(bits)
    with pytest.raises(MeasureError):
        txmux.order_errors(time, out, VDD, starts, 30e-12, UI, bits[:-1])
    with pytest.raises(MeasureError):
        txmux.order_errors(time[:-5], out, VDD, starts, 30e-12, UI, bits)
    with pytest.raises(MeasureError):
        txmux.notches(time, out, VDD, starts + 1e-9, 30e-12, UI, bits)


def test_clock_sources_start_at_their_running_level():
    edge = 15e-12
    assert txmux.clock_source(100e-12, 250e-12, edge).startswith("pulse(0 {vdd} 92.500p")
    assert txmux.clock_source(162.5e-12, 250e-12, edge).startswith("pulse({vdd} 0 30.000p")
    assert txmux.clock_source(287.5e-12, 250e-12, edge).startswith("pulse(0 {vdd} 30.000p")


def test_first_window_is_the_third_ck4g0_edge_after_ck2g():
    for phase in (60.0, 220.0):
        ck2g, launches, first = txmux.timing(phase, 40.0, 2, UI)
        assert first == pytest.approx(txmux.START_PS * 1e-12 + 750e-12)
        assert launches[0] == pytest.approx(ck2g + 40e-12)


def test_missing_predriver_fails():
    with pytest.raises(MeasureError, match="tx_predriver"):
        txmux.predriver_load(".subckt tx_mux4to1 d0 d1 d2 d3")


def edges_by_sense(bits, rise_delay, fall_delay, late=None, start=100e-12, step=0.25e-12, ramp=10e-12):
    """Out with every rising crossing RISE_DELAY and every falling one FALL_DELAY after its window start.

    LATE = (bit, extra) delays the edge that opens window BIT by EXTRA.
    """
    time = np.arange(0.0, start + (len(bits) + 2) * UI, step)
    value = np.full(time.size, VDD * bits[0])
    for n in range(1, len(bits)):
        if bits[n] == bits[n - 1]:
            continue
        centre = start + n * UI + (rise_delay if bits[n] else fall_delay)
        if late and late[0] == n:
            centre += late[1]
        ramp_up = np.clip((time - centre) / ramp + 0.5, 0, 1)
        after = time >= centre - ramp / 2
        value[after] = VDD * (ramp_up if bits[n] else 1 - ramp_up)[after]
    return time, value, txmux.window_grid(start, UI, len(bits))


def test_rise_minus_fall_keeps_its_sign():
    bits = [int(bit) for bit in txmux.measure.prbs7(127)]
    for rise, fall in ((30e-12, 33e-12), (33e-12, 30e-12)):
        time, out, starts = edges_by_sense(bits, rise, fall)
        offsets = txmux.grid_offsets(time, out, VDD, starts, UI, 31.5e-12, 1, len(bits))
        figures = txmux.jitter_figures(offsets)
        assert figures["rise_minus_fall"] == pytest.approx(rise - fall, abs=0.05e-12)
        assert figures["ddj_pp"] == pytest.approx(3e-12, abs=0.05e-12)
        assert figures["ddj_rise_pp"] == pytest.approx(0, abs=0.05e-12)
        assert figures["edges"] == 63


def test_one_late_edge_sets_the_spread_wherever_it_falls():
    bits = [int(bit) for bit in txmux.measure.prbs7(127)]
    changes = [n for n in range(1, len(bits)) if bits[n] != bits[n - 1]]
    for where in (changes[2], changes[-2]):
        time, out, starts = edges_by_sense(bits, 30e-12, 30e-12, late=(where, 4e-12))
        offsets = txmux.grid_offsets(time, out, VDD, starts, UI, 30e-12, 1, len(bits))
        assert txmux.jitter_figures(offsets)["ddj_pp"] == pytest.approx(4e-12, abs=0.05e-12)


def test_an_output_delay_past_half_a_ui_stays_with_its_window():
    bits = [int(bit) for bit in txmux.measure.prbs7(127)]
    time, out, starts = edges_by_sense(bits, 50e-12, 46e-12)
    offsets = txmux.grid_offsets(time, out, VDD, starts, UI, 48e-12, 1, len(bits))
    figures = txmux.jitter_figures(offsets)
    assert figures["ddj_pp"] == pytest.approx(4e-12, abs=0.05e-12)
    assert figures["rise_minus_fall"] == pytest.approx(4e-12, abs=0.05e-12)


def test_jitter_needs_both_senses_and_windows_inside_the_run():
    bits = [0] * 8 + [1] * 8
    time, out, starts = edges_by_sense(bits, 30e-12, 30e-12)
    with pytest.raises(MeasureError, match="rising and falling"):
        txmux.jitter_figures(txmux.grid_offsets(time, out, VDD, starts, UI, 30e-12, 1, len(bits)))
    with pytest.raises(MeasureError, match="inside"):
        txmux.grid_offsets(time, out, VDD, starts, UI, 30e-12, 1, len(bits) + 5)
