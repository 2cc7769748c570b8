import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

UI = 62.5e-12


def nrz(bits, ui=UI, rise=10e-12, low=0.0, high=0.7, points=50, start=0.0):
    """Piecewise-linear NRZ with ramps centred on the bit boundaries."""
    time, value = [start], [high if bits[0] else low]
    for index in range(1, len(bits)):
        edge = start + index * ui
        time += [edge - rise / 2, edge + rise / 2]
        value += [high if bits[index - 1] else low, high if bits[index] else low]
    time.append(start + len(bits) * ui)
    value.append(high if bits[-1] else low)
    fine = np.linspace(time[0], time[-1], points * len(bits))
    return fine, np.interp(fine, time, value)


# PRBS

def test_prbs7_period_and_balance():
    bits = measure.prbs7(254)
    assert np.array_equal(bits[:127], bits[127:])
    assert bits[:127].sum() == 64
    assert np.count_nonzero(np.diff(np.concatenate([bits[:127], bits[:1]]))) == 64


def test_prbs7_mirror_differs():
    assert not np.array_equal(measure.prbs7(127), measure.prbs7_mirror(127))
    assert measure.prbs7_mirror(127).sum() == 64


def test_prbs7_rejects_zero_state():
    with pytest.raises(MeasureError):
        measure.prbs7(10, state=0)


# Crossings

def test_crossings_direction_and_time():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 1.0, 0.0, 0.0])
    assert np.allclose(measure.crossings(time, value, 0.25, +1), [0.25])
    assert np.allclose(measure.crossings(time, value, 0.25, -1), [2.75])
    assert np.allclose(measure.crossings(time, value, 0.25), [0.25, 2.75])


def test_crossings_reject_garbled_input():
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 2.0, 1.0], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, np.nan], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([], [], 0.5)
    with pytest.raises(MeasureError):
        measure.crossings([0.0, 1.0], [0.0, 0.5, 0.7], 0.5)


def test_sample_outside_run_fails():
    with pytest.raises(MeasureError):
        measure.sample([0.0, 1.0], [0.0, 1.0], [1.5])


def test_count_edges_window():
    bits = [0, 1, 0, 1, 1, 0, 0, 1]
    time, value = nrz(bits)
    assert measure.count_edges(time, value, 0.35, 0, len(bits) * UI) == 5
    assert measure.count_edges(time, value, 0.35, 2.5 * UI, 8 * UI) == 3
    with pytest.raises(MeasureError):
        measure.count_edges(time, value, 0.35, 3 * UI, 2 * UI)


# Eye width

def test_eye_width_from_known_jitter():
    edges = np.array([10, 12, 10, 14]) * 1e-12 + np.arange(4) * 3 * UI
    assert measure.eye_width(edges, UI) == pytest.approx(UI - 4e-12)


def test_eye_width_wraps_around_the_ui():
    edges = np.array([61.0, 1.5, 62.0]) * 1e-12 + np.arange(3) * UI
    assert measure.eye_width(edges, UI) == pytest.approx(UI - 3e-12)
    assert measure.eye_centre(edges, UI) == pytest.approx(31.25e-12, abs=1e-15)


def test_eye_width_of_waveform():
    bits = list(measure.prbs7(60))
    time, value = nrz(bits)
    edges = measure.crossings(time, value, 0.35)
    assert measure.eye_width(edges, UI) == pytest.approx(UI, rel=1e-6)


def test_eye_width_needs_edges():
    with pytest.raises(MeasureError):
        measure.eye_width([1e-12], UI)


# Vertical margins

def test_vertical_margins_known_levels():
    bits = list(measure.prbs7(40))
    time, value = nrz(bits, low=0.30, high=0.52)
    high, low, phase = measure.vertical_margins(time, value, bits, 0.0, UI, 0.40)
    assert high == pytest.approx(0.12, abs=1e-9)
    assert low == pytest.approx(0.10, abs=1e-9)
    assert 10e-12 < phase < UI - 10e-12


def test_vertical_margins_swap_when_trip_moves():
    bits = list(measure.prbs7(40))
    time, value = nrz(bits, low=0.30, high=0.52)
    high, low, _ = measure.vertical_margins(time, value, bits, 0.0, UI, 0.43)
    assert (high, low) == (pytest.approx(0.09, abs=1e-9), pytest.approx(0.13, abs=1e-9))


def test_vertical_margins_worst_one_sets_upper_edge():
    bits = [0, 1, 0, 1, 0, 1, 1, 0]
    time, value = nrz(bits, low=0.30, high=0.52)
    dip = (time > 3 * UI) & (time < 4 * UI)
    value = np.where(dip, value - 0.05, value)
    high, low, _ = measure.vertical_margins(time, value, bits, 0.0, UI, 0.40)
    assert high == pytest.approx(0.07, abs=2e-3)
    assert low == pytest.approx(0.10, abs=1e-9)


def test_vertical_margins_need_both_levels():
    time, value = nrz([1, 1, 1])
    with pytest.raises(MeasureError):
        measure.vertical_margins(time, value, [1, 1, 1], 0.0, UI, 0.35)


# Alignment

def test_align_finds_shift_and_counts_errors():
    sent = measure.prbs7(200)
    received = np.concatenate([[1, 1, 0], sent[37:37 + 140]])
    assert measure.align(received, sent, 127) == (0, 3, 37)
    received[50] ^= 1
    received[90] ^= 1
    errors, start, shift = measure.align(received, sent, 127)
    assert errors == 2 and start - shift == 3 - 37


def test_align_too_few_bits_fails():
    with pytest.raises(MeasureError):
        measure.align([0, 1, 0], measure.prbs7(200), 127)


# Energy

def test_energy_of_constant_current():
    time = np.linspace(0, 1e-9, 11)
    current = np.full_like(time, -2e-3)
    assert measure.energy(time, current, 0.7, 0.0, 1e-9) == pytest.approx(1.4e-12)
    assert measure.energy(time, current, 0.7, 0.25e-9, 0.75e-9) == pytest.approx(0.7e-12)


def test_energy_window_outside_run_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasureError):
        measure.energy(time, np.zeros_like(time), 0.7, 0.0, 2e-9)


# Clocked sampling

def test_stable_samples_flags_late_change():
    bits = [0, 1, 1, 0]
    time, value = nrz(bits, rise=2e-12)
    edges = np.array([0.5, 1.5, 2.5, 3.05]) * UI
    values, late = measure.stable_samples(time, value, 0.35, edges, 10e-12, 5e-12)
    assert list(values) == [0, 1, 1, 0]
    assert list(late) == [False, False, False, True]


# Half-rate streams

def halves_of(stream, odd_first, lag):
    first, second = (stream[1::2], stream[0::2]) if odd_first else (stream[0::2], stream[1::2])
    first = np.concatenate([np.zeros(max(lag, 0), int), first])
    second = np.concatenate([np.zeros(max(-lag, 0), int), second])
    size = min(first.size, second.size)
    quiet = np.zeros(size, bool)
    return {"qe": (first[:size], quiet.copy()), "qo": (second[:size], quiet.copy())}


@pytest.mark.parametrize("odd_first", [False, True])
@pytest.mark.parametrize("lag", [-2, 0, 3])
def test_align_halves_finds_interleave(odd_first, lag):
    sent = measure.prbs7(200)
    halves = halves_of(sent[11:181], odd_first, lag)
    errors, _, _, late, _ = measure.align_halves(halves, sent, 127)
    assert (errors, late) == (0, 0)


def test_align_halves_counts_errors_and_late_bits():
    sent = measure.prbs7(200)
    halves = halves_of(sent[11:181], True, 1)
    halves["qo"][0][30] ^= 1
    halves["qe"][1][40] = True
    errors, _, _, late, _ = measure.align_halves(halves, sent, 127)
    assert (errors, late) == (1, 1)


def test_align_halves_too_short_fails():
    sent = measure.prbs7(200)
    with pytest.raises(MeasureError):
        measure.align_halves(halves_of(sent[:100], False, 0), sent, 127)
