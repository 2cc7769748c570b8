"""Tests of the IBIS file, the switching coefficients and the bench's eye measurement."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "ibis"))

import ibis as bench  # noqa: E402
import ibis_model  # noqa: E402
import measure  # noqa: E402
from ibis_model import IbisError  # noqa: E402

VOLTS = {"tt": 0.3, "ss": 0.285, "ff": 0.315}
OHMS = {"tt": 50.0, "ss": 56.0, "ff": 45.0}
TEMPS = {"tt": 25.0, "ss": 105.0, "ff": 0.0}
C_COMP = 150e-15
EDGE_AT = 40e-12
EDGE_LENGTH = 20e-12


def ramp_coefficient(time, rising):
    """A raised-cosine step from EDGE_AT over EDGE_LENGTH, 0 to 1 when RISING, else 1 to 0."""
    phase = np.clip((time - EDGE_AT) / EDGE_LENGTH, 0, 1)
    step = 0.5 - 0.5 * np.cos(np.pi * phase)
    return step if rising else 1 - step


def fixture_wave(vddq, ohm, up, down, fixture, c_comp):
    """Pad voltage of a linear buffer of OHM each way with coefficients UP and DOWN into 50 ohm to FIXTURE."""
    time = ibis_model.wave_times()
    fine = np.linspace(time[0], time[-1], 20 * (time.size - 1) + 1)
    up_fine, down_fine = np.interp(fine, time, up), np.interp(fine, time, down)
    volts = np.empty_like(fine)
    conductance = up_fine[0] / ohm + down_fine[0] / ohm + 1 / 50
    volts[0] = (up_fine[0] * vddq / ohm + fixture / 50) / conductance
    step = fine[1] - fine[0]
    for index in range(1, fine.size):
        # Backward Euler of C dV/dt = Ku (VDDQ - V)/R - Kd V/R - (V - Vf)/50
        g = up_fine[index] / ohm + down_fine[index] / ohm + 1 / 50
        source = up_fine[index] * vddq / ohm + fixture / 50
        volts[index] = (c_comp / step * volts[index - 1] + source) / (c_comp / step + g)
    return np.interp(time, fine, volts)


def linear_column(corner="tt", c_comp=None):
    """A buffer of linear resistors, with clamps that conduct only outside the rails, so the
    waveforms need no clamp current. Each corner has its own resistance, temperature and C_comp."""
    vddq, ohm = VOLTS[corner], OHMS[corner]
    c_comp = C_COMP * ohm / 50 if c_comp is None else c_comp
    time = ibis_model.wave_times()
    outside = np.minimum(ibis_model.IV_VOLTS, 0.0)
    values = {"corner": corner, "vdd": 0.7, "vddq": vddq, "temp": TEMPS[corner], "pu_code": 32, "pd_code": 33,
              "pulldown": ibis_model.IV_VOLTS / ohm, "pullup": -ibis_model.IV_VOLTS / ohm,
              "gnd_clamp": outside / (20 * ohm), "power_clamp": outside / (40 * ohm), "c_comp": c_comp}
    for edge, rising in (("rise", True), ("fall", False)):
        up, down = ramp_coefficient(time, rising), ramp_coefficient(time, not rising)
        for fixture, fixture_volts in (("gnd", 0.0), ("vddq", vddq)):
            values[f"{edge}_{fixture}"] = fixture_wave(vddq, ohm, up, down, fixture_volts, c_comp)
    return ibis_model.Column.from_dict(values).check()


# Switching coefficients

def test_coefficients_recover_a_linear_buffer():
    column = linear_column()
    time = ibis_model.wave_times()
    for edge, rising in (("rise", True), ("fall", False)):
        up, down = ibis_model.coefficients(column, edge)
        assert np.max(np.abs(up - ramp_coefficient(time, rising))) < 0.01
        assert np.max(np.abs(down - ramp_coefficient(time, not rising))) < 0.01


def test_coefficients_see_a_wrong_c_comp():
    column = linear_column()
    column.c_comp *= 2
    up, _ = ibis_model.coefficients(column, "rise")
    assert np.max(np.abs(up - ramp_coefficient(ibis_model.wave_times(), True))) > 0.05


def test_swapped_fixtures_are_refused():
    column = linear_column()
    column.rise_gnd, column.rise_vddq = column.rise_vddq.copy(), column.rise_gnd.copy()
    with pytest.raises(IbisError):
        ibis_model.edge_steps(column)


def test_steps_end_at_exactly_one():
    steps, worst = ibis_model.edge_steps(linear_column())
    assert worst < 0.01
    assert steps["rise"][0][-1] == pytest.approx(1.0) and steps["rise"][1][-1] == pytest.approx(-1.0)
    assert steps["fall"][0][-1] == pytest.approx(-1.0) and steps["fall"][1][-1] == pytest.approx(1.0)


def test_stream_coefficients_follow_the_bits():
    steps, _ = ibis_model.edge_steps(linear_column())
    ui = 62.5e-12
    bits = [0, 1, 1, 0, 1, 0, 0, 1]
    edges = [index * ui for index in range(1, len(bits)) if bits[index] != bits[index - 1]]
    grid = np.arange(0, 700e-12, 0.5e-12)
    up, down = ibis_model.stream_coefficients(steps, edges, 0, grid)
    # Each bit's edge has settled by the end of its UI
    for index, bit in enumerate(bits):
        at = np.searchsorted(grid, index * ui + EDGE_AT + EDGE_LENGTH + 1e-12)
        if at < grid.size:
            assert up[at] == pytest.approx(bit, abs=0.01)
            assert down[at] == pytest.approx(1 - bit, abs=0.01)
    # Started from the other level, every coefficient is the complement
    other_up, _ = ibis_model.stream_coefficients(steps, edges, 1, grid)
    assert np.max(np.abs(other_up - (1 - up))) < 0.02


def test_overlapping_edges_add():
    steps, _ = ibis_model.edge_steps(linear_column())
    grid = np.arange(0, 300e-12, 0.5e-12)
    # A pulse shorter than the edge never reaches the far level, and the level returns to 0
    up, _ = ibis_model.stream_coefficients(steps, [0.0, 10e-12], 0, grid)
    assert 0.1 < up.max() < 0.9
    assert up[-1] == pytest.approx(0.0, abs=1e-9)


def test_stream_coefficients_refuse_unordered_edges():
    steps, _ = ibis_model.edge_steps(linear_column())
    with pytest.raises(IbisError):
        ibis_model.stream_coefficients(steps, [50e-12, 10e-12], 0, np.arange(0, 1e-10, 1e-12))


# Ramp and pwl points

def test_transition_of_a_linear_ramp():
    time = np.arange(0, 101) * 1e-12
    volts = np.clip((time - 20e-12) / 50e-12, 0, 1) * 0.15
    dv, dt = ibis_model.transition(time, volts)
    assert dv == pytest.approx(0.09)
    assert dt == pytest.approx(30e-12)
    dv, dt = ibis_model.transition(time, 0.15 - volts)
    assert dv == pytest.approx(0.09) and dt == pytest.approx(30e-12)


def test_transition_refuses_a_flat_wave():
    with pytest.raises(IbisError):
        ibis_model.transition(np.arange(5.0), np.zeros(5))


def test_pwl_points_keep_the_corners():
    grid = np.arange(0, 11.0)
    values = np.clip(grid - 3, 0, 4)
    points = ibis_model.pwl_points(grid, values)
    assert [moment for moment, _ in points] == [0.0, 3.0, 7.0, 10.0]


# File

def three_columns():
    return [linear_column(corner) for corner in ibis_model.CORNERS]


def test_file_round_trip_within_rounding():
    columns = three_columns()
    text = ibis_model.write_file(columns)
    for column in columns:
        read = ibis_model.read_column(text, column.corner)
        assert ibis_model.differences(read, column) == []
        assert (read.vddq, read.pu_code, read.pd_code) == (column.vddq, 32, 33)
        assert read.c_comp == pytest.approx(column.c_comp, rel=1e-3)


def test_a_changed_table_is_found():
    columns = three_columns()
    text = ibis_model.write_file(columns)
    fresh = linear_column("ss")
    fresh.pulldown = fresh.pulldown * 1.002
    found = ibis_model.differences(ibis_model.read_column(text, "ss"), fresh)
    assert len(found) == 1 and found[0].startswith("pulldown")


def test_columns_are_read_in_typ_min_max_order():
    text = ibis_model.write_file(three_columns())
    assert ibis_model.read_column(text, "ss").resistance()[1] == pytest.approx(OHMS["ss"], rel=1e-3)
    assert ibis_model.read_column(text, "ff").resistance()[0] == pytest.approx(OHMS["ff"], rel=1e-3)


def test_within_rounding_both_orders():
    assert ibis_model.within_rounding(ibis_model.rounded(1.23456e-3), 1.23456e-3)
    assert ibis_model.within_rounding(1.23456e-3, ibis_model.rounded(1.23456e-3))
    assert not ibis_model.within_rounding(1.236e-3, 1.234e-3)
    assert not ibis_model.within_rounding(1.234e-3, 1.236e-3)


def test_writer_refuses_columns_out_of_order():
    columns = three_columns()
    with pytest.raises(IbisError):
        ibis_model.write_file([columns[1], columns[0], columns[2]])


def test_reader_refuses_a_file_without_end_or_with_garbage():
    text = ibis_model.write_file(three_columns())
    with pytest.raises(IbisError):
        ibis_model.read_column(text.replace("[End]", ""), "tt")
    lines = text.splitlines()
    row = lines.index("[Pulldown]") + 3
    lines[row] = lines[row].replace("e", "x", 1)
    with pytest.raises(IbisError):
        ibis_model.read_column("\n".join(lines), "tt")
    with pytest.raises(IbisError):
        ibis_model.read_column(text, "skew_vdd_low")
    with pytest.raises(IbisError):
        ibis_model.read_column("", "tt")


def test_parser_loads_the_file_and_refuses_it_without_end():
    pytest.importorskip("pyibisami")
    text = ibis_model.write_file(three_columns())
    assert bench.parser_loaded(text) == 1
    assert bench.parser_loaded(text.replace("[End]", "")) == 0


def test_parser_check_wants_distinct_columns():
    pytest.importorskip("pyibisami")
    columns = three_columns()
    same = [ibis_model.Column.from_dict({**columns[0].to_dict(), "corner": corner}) for corner in ibis_model.CORNERS]
    assert bench.parser_loaded(ibis_model.write_file(same)) == 0


# Eye measurement

def nrz(bits, ui, delay, low_one=1.0, high_zero=0.0, late=0.0, points=40):
    """A waveform of BITS from DELAY with flat bits: a one after a zero only reaches LOW_ONE, a
    zero after a one only falls to HIGH_ZERO, and falling edges come LATE."""
    time = np.arange(0, (len(bits) + 12) * ui, ui / points)
    value = np.zeros_like(time)
    for index, bit in enumerate(bits):
        before = bits[index - 1] if index else 0
        level = bit * (low_one if before == 0 else 1.0) + (1 - bit) * (high_zero if before == 1 else 0.0)
        start = delay + index * ui + (late if (before, bit) == (1, 0) else 0.0)
        value[time >= start] = level
    return time, value


def test_stream_eye_height_width_and_latency():
    ui = 62.5e-12
    bits = measure.prbs7(60)
    time, value = nrz(bits, ui, 3 * ui, low_one=0.8, high_zero=0.1, late=5e-12)
    height, width, first = bench.stream_eye(time, value, bits, 0.0, ui, 0.45)
    assert height == pytest.approx(0.7, abs=1e-9)
    assert width == pytest.approx(ui - 5e-12, abs=ui / 40)
    assert first == pytest.approx(3 * ui)


def test_stream_eye_sees_inverted_data_as_closed():
    ui = 62.5e-12
    bits = measure.prbs7(60)
    time, value = nrz(1 - bits, ui, 0.0)
    height, _, _ = bench.stream_eye(time, value, bits, 0.0, ui, 0.5)
    assert height < 0


def test_stream_eye_refuses_missing_input():
    ui = 62.5e-12
    bits = measure.prbs7(60)
    time, value = nrz(bits, ui, 0.0)
    with pytest.raises(measure.MeasureError):
        bench.stream_eye(time, value[:-1], bits, 0.0, ui, 0.5)
    with pytest.raises(measure.MeasureError):
        bench.stream_eye(time, value, bits[:2], 0.0, ui, 0.5)
    with pytest.raises(measure.MeasureError):
        bench.stream_eye(time, value, bits, time[-1], ui, 0.5)


def test_waveforms_off_the_tables_are_refused():
    column = linear_column()
    column.pulldown = column.pulldown * 2
    column.pullup = column.pullup * 2
    with pytest.raises(IbisError):
        ibis_model.edge_steps(column)
