import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import driver  # noqa: E402
from driver import BenchError  # noqa: E402


# Resistance and codes

def test_resistance_from_current():
    assert driver.resistance(0.15, 3e-3) == pytest.approx(50.0)
    assert driver.resistance(0.15, 1.5e-3) == pytest.approx(100.0)


def test_resistance_rejects_wrong_sign_and_garbage():
    with pytest.raises(BenchError):
        driver.resistance(0.15, -3e-3)
    with pytest.raises(BenchError):
        driver.resistance(0.0, 3e-3)
    with pytest.raises(BenchError):
        driver.resistance(0.15, float("nan"))


def test_code_resistances_adds_enabled_legs():
    base, legs = 2e-3, [1e-6, 2e-6, 4e-6, 8e-6, 16e-6, 32e-6]
    total = driver.code_resistances(base, legs)
    assert total.shape == (64,)
    assert total[0] == pytest.approx(2e-3)
    assert total[5] == pytest.approx(2e-3 + 1e-6 + 4e-6)
    assert total[63] == pytest.approx(2e-3 + 63e-6)


def test_code_resistances_rejects_missing_or_dead_legs():
    with pytest.raises(BenchError):
        driver.code_resistances(2e-3, [1e-6] * 5)
    with pytest.raises(BenchError):
        driver.code_resistances(2e-3, [1e-6, 0, 4e-6, 8e-6, 16e-6, 32e-6])


def test_best_code_in_both_orders():
    assert driver.best_code([75, 60, 51, 48, 40]) == 2
    assert driver.best_code([40, 48, 51, 60, 75]) == 2
    assert driver.best_code([49, 51]) == 0
    with pytest.raises(BenchError):
        driver.best_code([])


def test_farthest_from_target_in_both_orders():
    assert driver.farthest([49.0, 52.0, 50.5]) == 52.0
    assert driver.farthest([50.5, 52.0, 49.0]) == 52.0
    assert driver.farthest([47.0, 52.0]) == 47.0
    assert driver.farthest([52.0, 47.0]) == 47.0
    with pytest.raises(BenchError):
        driver.farthest([])
    with pytest.raises(BenchError):
        driver.farthest([50.0, float("nan")])


# Return loss and capacitance

def pad_voltage(impedance, z0=50.0):
    return impedance / (impedance + z0)


def test_return_loss_of_known_loads():
    assert driver.return_loss_db([pad_voltage(150.0)]) == pytest.approx(20 * np.log10(0.5))
    assert driver.return_loss_db([pad_voltage(50.0 / 3)]) == pytest.approx(20 * np.log10(0.5))
    assert driver.return_loss_db([pad_voltage(50.0)]) < -200


def test_return_loss_takes_the_worst_point_in_both_orders():
    better, worse = pad_voltage(60.0), pad_voltage(100.0)
    expected = 20 * np.log10(50 / 150)
    assert driver.return_loss_db([better, worse]) == pytest.approx(expected)
    assert driver.return_loss_db([worse, better]) == pytest.approx(expected)


def test_return_loss_of_a_capacitor_follows_its_reactance():
    frequency = 8e9
    impedance = 1 / (2j * np.pi * frequency * 170e-15) * 50 / (50 + 1 / (2j * np.pi * frequency * 170e-15))
    gamma = (impedance - 50) / (impedance + 50)
    assert driver.return_loss_db([pad_voltage(impedance)]) == pytest.approx(20 * np.log10(abs(gamma)))


def test_return_loss_rejects_garbage():
    with pytest.raises(BenchError):
        driver.return_loss_db([])
    with pytest.raises(BenchError):
        driver.return_loss_db([complex("nan")])


def test_pad_capacitance_of_resistor_and_capacitor():
    frequency = np.array([1e9, 4e9, 8e9])
    admittance = 1 / 50 + 2j * np.pi * frequency * 40e-15
    voltage = np.full(3, 0.5 + 0.1j)
    assert driver.pad_capacitance(frequency, voltage, voltage * admittance) == pytest.approx(40e-15)


def test_pad_capacitance_takes_the_largest_in_both_orders():
    frequency = np.array([1e9, 8e9])
    voltage = np.ones(2, dtype=complex)
    rising = 2j * np.pi * frequency * np.array([30e-15, 45e-15])
    assert driver.pad_capacitance(frequency, voltage, rising) == pytest.approx(45e-15)
    assert driver.pad_capacitance(frequency[::-1], voltage, rising[::-1]) == pytest.approx(45e-15)


def test_pad_capacitance_rejects_mismatched_input():
    with pytest.raises(BenchError):
        driver.pad_capacitance(np.array([1e9, 2e9]), np.ones(2), np.ones(3))
    with pytest.raises(BenchError):
        driver.pad_capacitance(np.array([0.0]), np.ones(1), np.ones(1))


# Edges, overlap and input charge

def ramps(rise, fall, high=0.7):
    """Low until 100 ps, a linear rise of RISE (0 to 100 %), high until 300 ps, a linear fall of FALL."""
    time = np.array([0, 100e-12, 100e-12 + rise, 300e-12, 300e-12 + fall, 500e-12])
    value = np.array([0, 0, high, high, 0, 0])
    fine = np.linspace(0, 500e-12, 50001)
    return fine, np.interp(fine, time, value)


def test_edge_times_of_unequal_ramps():
    time, value = ramps(10e-12, 20e-12)
    rises, falls = driver.edge_times(time, value, 0.0, 0.7)
    assert rises == pytest.approx([6e-12], abs=0.05e-12)
    assert falls == pytest.approx([12e-12], abs=0.05e-12)
    time, value = ramps(20e-12, 10e-12)
    rises, falls = driver.edge_times(time, value, 0.0, 0.7)
    assert rises == pytest.approx([12e-12], abs=0.05e-12)
    assert falls == pytest.approx([6e-12], abs=0.05e-12)


def test_edge_times_ignores_a_runt():
    time = np.linspace(0, 100e-12, 1001)
    value = 0.5 * np.sin(np.pi * time / 100e-12)
    rises, falls = driver.edge_times(time, value, 0.0, 0.7)
    assert rises.size == 0 and falls.size == 0
    with pytest.raises(BenchError):
        driver.edge_times(time, value, 0.7, 0.0)


def test_overlap_of_two_gates():
    time = np.linspace(0, 100e-12, 10001)
    up = (time > 40e-12).astype(float)
    down = (time < 45e-12).astype(float)
    assert driver.overlap(time, up, down, 0.5) == pytest.approx(5e-12, abs=0.02e-12)
    assert driver.overlap(time, down, up, 0.5) == pytest.approx(5e-12, abs=0.02e-12)
    with pytest.raises(BenchError):
        driver.overlap(time, up[:-1], down, 0.5)


def test_overlap_interpolates_between_coarse_points():
    # up crosses 0.5 at 41.25 ps and down at 44.75 ps, between points 1 ps apart
    time = np.arange(0, 101) * 1e-12
    up = np.clip((time - 40.0e-12) / 2.5e-12, 0, 1)
    down = np.clip((46.0e-12 - time) / 2.5e-12, 0, 1)
    assert driver.overlap(time, up, down, 0.5) == pytest.approx(3.5e-12, abs=0.01e-12)


def test_input_charge_of_a_capacitor():
    time = np.linspace(0, 50e-12, 501)
    # a 0.2 fF input charged by 0.7 V over 10 ps; the source delivers negative current in ngspice's sign
    current = -np.where((time > 10e-12) & (time <= 20e-12), 0.2e-15 * 0.7 / 10e-12, 0.0)
    assert driver.input_charge(time, current, 0.0, 50e-12) / 0.7 == pytest.approx(0.2e-15, rel=0.02)
    with pytest.raises(BenchError):
        driver.input_charge(time, current, 0.0, 60e-12)
