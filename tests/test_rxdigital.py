"""Tests of the sampler and demux bench measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import demux  # noqa: E402
import measure  # noqa: E402
import sampler  # noqa: E402


# Edge distance

def test_edge_distance_takes_nearest_clock_on_either_side():
    clocks = [0.0, 60.0, 125.0]
    assert demux.edge_distance([10.0, 100.0], clocks) == pytest.approx(10.0)
    assert demux.edge_distance([100.0, 10.0], clocks) == pytest.approx(10.0)
    assert demux.edge_distance([100.0], clocks) == pytest.approx(25.0)
    assert demux.edge_distance([55.0], clocks[::-1]) == pytest.approx(5.0)


def test_edge_distance_fails_without_edges():
    with pytest.raises(demux.BenchError, match="clock"):
        demux.edge_distance([10.0], [])
    with pytest.raises(demux.BenchError, match="data edge"):
        demux.edge_distance([], [0.0])


# Stable window

def test_stable_window_worst_of_each_side():
    before, after = demux.stable_window([100.0, 600.0], [900.0, 50.0, 560.0, 420.0])
    assert before == pytest.approx(40.0)
    assert after == pytest.approx(300.0)
    before, after = demux.stable_window([600.0, 100.0], [50.0, 420.0, 590.0, 700.0])
    assert before == pytest.approx(10.0)
    assert after == pytest.approx(100.0)


def test_stable_window_fails_without_changes():
    with pytest.raises(demux.BenchError, match="never change"):
        demux.stable_window([100.0], [])
    with pytest.raises(demux.BenchError, match="one side"):
        demux.stable_window([100.0], [50.0])


# Word alignment

def test_alignment_finds_shift_and_counts_errors():
    pattern = measure.prbs7(127)
    received = pattern[(37 + np.arange(64)) % 127].copy()
    assert demux.cyclic_alignment(received, pattern) == (37, 0)
    received[[3, 20, 50]] ^= 1
    assert demux.cyclic_alignment(received, pattern) == (37, 3)
    wrapped = pattern[(120 + np.arange(40)) % 127]
    assert demux.cyclic_alignment(wrapped, pattern) == (120, 0)


def test_alignment_rejects_garbled_input():
    pattern = measure.prbs7(127)
    with pytest.raises(demux.BenchError, match="too few"):
        demux.cyclic_alignment([1, 0, 1], pattern)
    with pytest.raises(demux.BenchError, match="0 or 1"):
        demux.cyclic_alignment([2] * 40, pattern)
    with pytest.raises(demux.BenchError, match="empty"):
        demux.cyclic_alignment([0] * 40, [])


# Divider recovery

def johnson(count, a=0, b=0):
    states = []
    for _ in range(count):
        states.append([a, b, 1 - a, 1 - b, a, b, 1 - a, 1 - b])
        a, b = 1 - b, a
    return states


def test_recovery_counts_edges_to_the_count():
    assert demux.johnson_recovery(johnson(10)) == 0
    bad = [[1, 1, 1, 1, 0, 0, 0, 0], [1, 0, 0, 1, 0, 1, 1, 0]]
    assert demux.johnson_recovery(bad + johnson(10, 1, 0)) == 2
    # legal states that step the wrong way are not the count
    backwards = johnson(3)[::-1]
    assert demux.johnson_recovery(backwards + johnson(10, 1, 1)) == 3


def test_recovery_fails_when_never_in_the_count():
    with pytest.raises(demux.BenchError, match="outside the count"):
        demux.johnson_recovery(johnson(8) + [[1, 1, 1, 1, 1, 1, 1, 1]])
    with pytest.raises(demux.BenchError, match="six states"):
        demux.johnson_recovery(johnson(3))


# Sampler capture classification and window

def test_classify_outcomes():
    assert sampler.classify(100.0, [(125.0, 1)], True, 40.0, 125.0) == ("new", 25.0)
    assert sampler.classify(100.0, [(125.0, -1)], False, 40.0, 125.0) == ("new", 25.0)
    assert sampler.classify(100.0, [(150.0, 1)], True, 40.0, 125.0) == ("late", 50.0)
    assert sampler.classify(100.0, [(50.0, 1), (240.0, 1)], True, 40.0, 125.0) == ("old", None)
    assert sampler.classify(100.0, [(125.0, -1)], True, 40.0, 125.0)[0] == "late"
    assert sampler.classify(100.0, [(120.0, 1), (130.0, -1)], True, 40.0, 125.0)[0] == "late"


def test_window_edges_and_order():
    offsets = [-3.0, -2.0, -1.0, 0.0, 1.0, 2.0]
    outcomes = ["new", "new", "late", "late", "old", "old"]
    assert sampler.window(offsets, outcomes) == (-2.0, 1.0)
    order = [4, 0, 5, 2, 1, 3]
    assert sampler.window([offsets[i] for i in order], [outcomes[i] for i in order]) == (-2.0, 1.0)
    # a clean capture inside the window does not shrink it
    assert sampler.window([-3, -2, -1, 0, 1, 2], ["new", "late", "new", "old", "late", "old"]) == (-3.0, 2.0)
    # a direct flip from new to old gives the step as the window
    assert sampler.window([-1.0, -0.9, -0.8], ["new", "new", "old"]) == (-0.9, -0.8)


def test_window_fails_on_a_short_or_garbled_sweep():
    with pytest.raises(sampler.BenchError, match="both sides"):
        sampler.window([-1.0, 0.0, 1.0], ["new", "late", "late"])
    with pytest.raises(sampler.BenchError, match="both sides"):
        sampler.window([-1.0, 0.0], ["late", "old"])
    with pytest.raises(sampler.BenchError, match="unknown outcome"):
        sampler.window([-1.0, 0.0], ["new", "maybe"])
    with pytest.raises(sampler.BenchError, match="same length"):
        sampler.window([-1.0, 0.0], ["new"])


def test_fine_offsets_cover_the_bracket():
    points = sampler.fine_offsets(-2.0, 0.0, 0.5, 1.0)
    assert points[0] == pytest.approx(-3.0)
    assert points[-1] == pytest.approx(1.0)
    assert np.allclose(np.diff(points), 0.5)
    with pytest.raises(sampler.BenchError):
        sampler.fine_offsets(1.0, 0.0, 0.1, 0.5)


def test_input_capacitance_of_a_known_ramp():
    # 2 fF charged by 0.7 V in 20 ps draws 70 uA for 20 ps
    time = np.linspace(0, 100e-12, 1001)
    current = np.where((time > 30e-12) & (time < 50e-12), 2e-15 * 0.7 / 20e-12, 0.0)
    assert sampler.input_capacitance(time, current, 10e-12, 90e-12, 0.7) == pytest.approx(2e-15, rel=0.02)
    assert sampler.input_capacitance(time, -current, 10e-12, 90e-12, 0.7) == pytest.approx(2e-15, rel=0.02)
    with pytest.raises(sampler.BenchError, match="outside"):
        sampler.input_capacitance(time, current, 10e-12, 200e-12, 0.7)
