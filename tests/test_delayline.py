import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import delayline  # noqa: E402
import measure  # noqa: E402


def square_wave(period, high, delay=0.0, edge=10.0, cycles=6, vdd=0.7, step=0.25):
    """A trapezoid clock in ps that rises through vdd/2 at delay + k * period and stays above it for HIGH."""
    time = np.arange(0.0, (cycles + 3) * period, step)
    phase = np.mod(time - delay + edge / 2, period)
    value = np.clip(phase / edge, 0, 1) - np.clip((phase - high) / edge, 0, 1)
    value[time < delay - edge / 2] = 0.0
    return time, vdd * value


# delay from edge pairs

def test_edge_delays_pair_in_order_and_drop_the_settling_edge():
    inputs = [10.0, 135.0, 260.0, 385.0]
    outputs = [310.0, 433.0, 558.0]
    assert delayline.edge_delays(inputs, outputs, 1, 2) == pytest.approx([298.0, 298.0])


def test_edge_delays_fail_when_the_run_ends_early():
    with pytest.raises(delayline.MeasureError, match="rising edges"):
        delayline.edge_delays([10.0, 135.0, 260.0], [310.0], 1, 2)


def test_edge_delays_fail_when_an_output_edge_leads():
    with pytest.raises(delayline.MeasureError, match="before its input"):
        delayline.edge_delays([10.0, 135.0, 260.0], [5.0, 130.0, 255.0], 1, 2)


def test_settled_delay_averages_and_rejects_a_spread():
    assert delayline.settled_delay([300.0, 300.4]) == pytest.approx(300.2)
    with pytest.raises(delayline.MeasureError, match="not settled"):
        delayline.settled_delay([300.0, 303.0])
    with pytest.raises(delayline.MeasureError):
        delayline.settled_delay([])


# step table

def test_step_figures_of_a_known_table():
    table = 200.0 + 2.0 * np.arange(80)
    table[40:] += 1.0
    figures = delayline.step_figures(table)
    assert figures["step_max_ps"] == pytest.approx(3.0)
    assert figures["step_min_ps"] == pytest.approx(2.0)
    assert figures["range_ps"] == pytest.approx(159.0)
    assert figures["insertion_ps"] == pytest.approx(200.0)
    assert figures["nonmonotonic_steps"] == 0


def test_nonmonotonic_steps_are_counted_in_either_order():
    rising = np.array([100.0, 102.0, 101.5, 104.0, 103.0, 106.0])
    assert delayline.step_figures(rising)["nonmonotonic_steps"] == 2
    assert delayline.step_figures(rising)["step_min_ps"] == pytest.approx(-1.0)
    falling = rising[::-1]
    figures = delayline.step_figures(falling)
    assert figures["nonmonotonic_steps"] == 3
    assert figures["range_ps"] == pytest.approx(-6.0)


def test_a_flat_step_is_not_counted_as_nonmonotonic():
    assert delayline.step_figures([100.0, 100.0, 102.0])["nonmonotonic_steps"] == 0


def test_step_figures_reject_garbled_tables():
    with pytest.raises(delayline.MeasureError):
        delayline.step_figures([100.0])
    with pytest.raises(delayline.MeasureError):
        delayline.step_figures([100.0, np.inf, 104.0])


# duty cycle and complement skew

def test_duty_error_of_a_known_clock():
    time, value = square_wave(125.0, 65.5, delay=40.0)
    rises = measure.crossings(time, value, 0.35, +1)
    falls = measure.crossings(time, value, 0.35, -1)
    assert delayline.duty_error(rises, falls) == pytest.approx(3.0, abs=0.01)
    time, value = square_wave(125.0, 60.0, delay=40.0)
    rises = measure.crossings(time, value, 0.35, +1)
    falls = measure.crossings(time, value, 0.35, -1)
    assert delayline.duty_error(rises, falls) == pytest.approx(-2.5, abs=0.01)


def test_complement_skew_of_a_late_complement():
    time, true = square_wave(125.0, 62.5, delay=40.0)
    _, complement = square_wave(125.0, 62.5, delay=40.0 + 62.5 + 1.5)
    rises = measure.crossings(time, true, 0.35, +1)
    complement_rises = measure.crossings(time, complement, 0.35, +1)
    assert delayline.complement_skew(rises, complement_rises) == pytest.approx(1.5, abs=0.01)


def test_duty_error_fails_on_a_missing_edge():
    with pytest.raises(delayline.MeasureError):
        delayline.duty_error([0.0, 125.0, 250.0, 375.0], [62.0, 312.0])
    with pytest.raises(delayline.MeasureError):
        delayline.complement_skew([0.0, 125.0], [60.0])


def test_worst_keeps_the_sign_in_either_order():
    assert delayline.worst([1.0, -2.5]) == -2.5
    assert delayline.worst([-2.5, 1.0]) == -2.5
    assert delayline.worst([0.5, 2.0]) == 2.0
    assert delayline.worst([2.0, 0.5]) == 2.0
    with pytest.raises(delayline.MeasureError):
        delayline.worst([])


def test_slowest_edge_of_a_known_ramp():
    time = np.array([0.0, 10.0, 40.0, 100.0, 110.0, 130.0, 200.0])
    value = np.array([0.0, 0.0, 0.7, 0.7, 0.7, 0.0, 0.0])
    # 20 % to 80 % of a 30 ps edge is 18 ps and of a 20 ps edge 12 ps, slow rise first, then slow fall
    assert delayline.slowest_edge(time, value, 0.14, 0.56) == pytest.approx(18.0)
    time = np.array([0.0, 10.0, 30.0, 100.0, 110.0, 140.0, 200.0])
    assert delayline.slowest_edge(time, value, 0.14, 0.56) == pytest.approx(18.0)


# steps measured locally in one running line

NETLIST = (Path(__file__).resolve().parent.parent / "circuits" / "rx_delay.sp").read_text()


def test_load_pairs_reads_every_enable_of_the_line():
    pairs = delayline.load_pairs(NETLIST)
    assert len(pairs) == 79
    assert pairs[0] == [2, 3] and pairs[7] == [3, 4] and pairs[78] == [2, 3]


def test_load_pairs_fail_on_a_missing_or_misplaced_load():
    with pytest.raises(delayline.MeasureError, match="no rx_delay"):
        delayline.load_pairs(NETLIST.replace(".subckt rx_delay", ".subckt other"))
    with pytest.raises(delayline.MeasureError, match="en0 to en78"):
        delayline.load_pairs(NETLIST.replace("Ns78a n2 gate78 ", "Ns78a n2 gate77 ")
                             .replace("Ns78b n3 gate78 ", "Ns78b n3 gate77 "))
    with pytest.raises(delayline.MeasureError, match="adjacent"):
        delayline.load_pairs(NETLIST.replace("Ns3b n9 gate3 ", "Ns3b n12 gate3 "))


def test_load_pairs_follow_the_enable_drivers():
    # A bare enable on the switch gates reads the same as one through two inverters
    lines = [line for line in NETLIST.splitlines() if not line.startswith(("Nen", "Nep", "Ngn", "Ngp"))]
    bare = "\n".join(re.sub(r"^(N[sk]\S+ \S+) gate(\d+) ", r"\1 en\2 ", line) for line in lines)
    assert delayline.load_pairs(bare) == delayline.load_pairs(NETLIST)
    # One inverter would turn every load on at the wrong code
    inverted = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(("Ngn5 ", "Ngp5 ")))
    inverted = re.sub(r"^(N[sk]5[ab] \S+) gate5 ", r"\1 enb5 ", inverted, flags=re.MULTILINE)
    with pytest.raises(delayline.MeasureError, match="inverted"):
        delayline.load_pairs(inverted)


def test_drivers_name_both_nets_of_every_enable():
    chains = delayline.drivers(NETLIST)
    assert len(chains) == 79
    assert chains[0] == (0, ["enb0", "gate0"]) and chains[78] == (78, ["enb78", "gate78"])


def test_plates_name_every_half_load_with_its_node_and_enable():
    halves = delayline.plates(NETLIST)
    assert len(halves) == 158
    assert ("m0a", 2, 0) in halves and ("m78b", 3, 78) in halves
    assert sorted(enable for _, _, enable in halves) == sorted(list(range(79)) * 2)


def test_windows_stop_at_the_ends_of_the_line():
    assert delayline.step_window([2, 3]) == (1, 5)
    assert delayline.step_window([14, 15]) == (13, 17)
    assert delayline.step_window([16, 17]) == (15, 18)


def model_run(pairs, stage_ps=10.0, step_ps=2.0, period=125.0, guard=0):
    """Arrival times of every edge at every node in a line whose loads act only on their own nodes."""
    first = np.cumsum([stage_ps] * len(delayline.NODES))
    gains = np.zeros((79, len(delayline.NODES)))
    for enable, nodes in pairs.items():
        for node in nodes:
            gains[enable, node:] += step_ps / 2
    windows = [delayline.step_window(pairs[enable]) for enable in range(79)]
    changes, before, after = delayline.schedule_steps(windows, first, gains, 10.0, period, 2, 25.0, guard)
    edges = max(after) + 2
    arrivals = np.array([delayline.trace(first, gains, 10.0 + k * period, changes) for k in range(edges)]).T
    return windows, changes, before, after, arrivals


def test_enable_gains_add_up_to_the_range_at_every_node():
    pairs = delayline.load_pairs(NETLIST)
    first = np.cumsum([10.0] * len(delayline.NODES))
    # n0 and n1 carry no load, so the range only starts to build up at n2
    last = first + np.concatenate([[0.0, 0.0], np.linspace(10.0, 160.0, len(delayline.NODES) - 2)])
    gains = delayline.enable_gains(first, last, pairs)
    assert gains.sum(axis=0) == pytest.approx(last - first)
    assert np.all(gains[0, :2] == 0) and gains[0, 2] > 0


def test_trace_follows_the_enables_that_have_switched():
    first = np.array([10.0, 20.0, 30.0])
    gains = np.array([[0.0, 2.0, 2.0], [0.0, 0.0, 3.0]])
    assert delayline.trace(first, gains, 0.0, [None, None]) == pytest.approx([10.0, 20.0, 30.0])
    assert delayline.trace(first, gains, 0.0, [0.0, None]) == pytest.approx([10.0, 22.0, 32.0])
    # en1 switches while the edge is between nodes 1 and 2, so it loads node 2 only
    assert delayline.trace(first, gains, 0.0, [None, 15.0]) == pytest.approx([10.0, 20.0, 33.0])
    assert delayline.trace(first, gains, 0.0, [None, 25.0]) == pytest.approx([10.0, 20.0, 30.0])


def test_local_steps_recover_the_steps_of_a_known_line():
    pairs = delayline.load_pairs(NETLIST)
    windows, changes, before, after, arrivals = model_run(pairs)
    steps = delayline.local_steps(arrivals, windows, changes, before, after, 8.0, 0)
    assert steps == pytest.approx(np.full(79, 2.0), abs=1e-9)
    # Steps far apart share edges, so the walk takes fewer edges than steps (51 on this line)
    assert max(after) < 60


def test_overlapping_steps_switch_in_code_order():
    pairs = delayline.load_pairs(NETLIST)
    for guard in (0, 2):
        windows, changes, before, after, _ = model_run(pairs, guard=guard)
        zones = [delayline.guarded(window, guard) for window in windows]
        for step in range(79):
            for other in range(step):
                if delayline.overlaps(zones[other], zones[step]):
                    assert changes[other] < changes[step]


def test_an_enable_edge_inside_a_window_crossing_fails():
    pairs = delayline.load_pairs(NETLIST)
    windows, changes, before, after, arrivals = model_run(pairs)
    moved = list(changes)
    moved[40] = arrivals[windows[40][1]][before[40]] - 2.0
    with pytest.raises(delayline.MeasureError, match="step 40"):
        delayline.local_steps(arrivals, windows, moved, before, after, 8.0, 0)
    with pytest.raises(delayline.MeasureError, match="ended"):
        delayline.local_steps(arrivals[:, :max(before)], windows, changes, before, after, 8.0, 0)


def test_running_deck_without_breakpoints_has_no_pwl_enable(monkeypatch, tmp_path):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.setenv(key, str(tmp_path / "x.spice"))
    (tmp_path / "x.spice").write_text("")
    changes = [400.0 + 100.0 * bit for bit in range(79)]
    plain = delayline.deck("t", [(0, changes)], 9000.0, 125.0)
    ramped = delayline.deck("t", [(0, changes)], 9000.0, 125.0, breakpoints=False, options="method=trap klu")
    assert plain.count(" pwl(") == 79 and " pulse(" in plain and ".options method=trap\n" in plain
    assert " pwl(" not in ramped.replace("pwl(time", "") and ramped.count(" pulse(") == 1
    assert ramped.count("V = pwl(time, 0p, 0, ") == 79 and ".options method=trap klu\n" in ramped
    # en40 rises from 4392.5 to 4407.5 ps in both
    assert "4392.50p 0 4407.50p {vdd})" in plain and "4392.5p, 0, 4407.5p, {vdd}" in ramped
