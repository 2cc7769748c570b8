import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import strobe_idle  # noqa: E402

PERIOD = 125.0
STEP = 0.5


def square(time, edges):
    """0/1 waveform that rises at each (rise, fall) pair's rise and falls at its fall."""
    wave = np.zeros_like(time)
    for rise, fall in edges:
        wave[(time >= rise) & (time < fall)] = 1.0
    return wave


def lines(periods, start=100.0):
    """Pads t and c of a 1010 strobe, c half a period behind, each high for 76 ps."""
    time = np.arange(0.0, start + (periods + 3) * PERIOD, STEP)
    t_edges = [(start + k * PERIOD, start + k * PERIOD + 76.0) for k in range(periods)]
    c_edges = [(rise + PERIOD / 2, fall + PERIOD / 2) for rise, fall in t_edges]
    return time, square(time, t_edges), square(time, c_edges), t_edges, c_edges


def merged(time, t_edges, c_edges, set_delay, reset_delay, skip=()):
    """Set by c rises, reset by the next t rise; the periods in SKIP pass no pulse."""
    pulses = []
    for index, ((c_rise, _), (t_rise, _)) in enumerate(zip(c_edges, t_edges[1:])):
        if index not in skip:
            pulses.append((c_rise + set_delay, t_rise + reset_delay))
    return square(time, pulses)


def test_every_pulse_found_with_its_high_time():
    time, pad_t, pad_c, t_edges, c_edges = lines(12)
    out = merged(time, t_edges, c_edges, 100.0, 105.0)
    delays = strobe_idle.settled_delays(time, out, pad_c, pad_t, 1.0, 1.0, time[-1])
    assert delays == pytest.approx((100.0, 105.0), abs=STEP)
    highs, extra = strobe_idle.merged_pulses(time, out, pad_c, pad_t, 1.0, 1.0, 0.0, time[-1], *delays)
    assert extra == 0
    assert None not in highs
    assert highs == pytest.approx([PERIOD / 2 + 5.0] * len(highs), abs=STEP)


def test_a_missing_pulse_is_counted():
    time, pad_t, pad_c, t_edges, c_edges = lines(12)
    out = merged(time, t_edges, c_edges, 50.0, 55.0, skip=(2, 3))
    highs, extra = strobe_idle.merged_pulses(time, out, pad_c, pad_t, 1.0, 1.0, 0.0, time[-1], 50.0, 55.0)
    assert [index for index, value in enumerate(highs) if value is None] == [2, 3]
    assert extra == 0


def test_a_path_longer_than_a_period():
    time, pad_t, pad_c, t_edges, c_edges = lines(12)
    out = merged(time, t_edges, c_edges, 140.0, 145.0)
    delays = strobe_idle.settled_delays(time, out, pad_c, pad_t, 1.0, 1.0, time[-1])
    assert delays == pytest.approx((140.0, 145.0), abs=STEP)


def path_case(set_delay, reset_delay):
    """Settled delays read back from a merged output with known path delays, and its pulses."""
    time, pad_t, pad_c, t_edges, c_edges = lines(12)
    out = merged(time, t_edges, c_edges, set_delay, reset_delay)
    delays = strobe_idle.settled_delays(time, out, pad_c, pad_t, 1.0, 1.0, time[-1])
    highs, extra = strobe_idle.merged_pulses(time, out, pad_c, pad_t, 1.0, 1.0, 0.0, time[-1], *delays)
    return delays, highs, extra


def test_a_path_near_the_old_bound():
    # skew_vdd_high with the one-node merge, which the bound of 75 ps missed in CI
    delays, highs, extra = path_case(74.0, 79.0)
    assert delays == pytest.approx((74.0, 79.0), abs=STEP)
    assert None not in highs and extra == 0


@pytest.mark.xfail(strict=True, reason="listed miss: the bench takes the set delay from the first merged rise "
                   "30 ps or more after the pad edge, so a path of more than a period plus 30 ps, as the "
                   "eight-stage merge had at ss (177 ps), is read a period short")
def test_the_slow_path_is_not_taken_for_the_edge_before():
    delays, highs, extra = path_case(177.0, 182.0)
    assert delays == pytest.approx((177.0, 182.0), abs=STEP)
    assert highs[0] == pytest.approx(PERIOD / 2 + 5.0, abs=STEP)
    assert extra == 0


def test_first_good_period():
    assert strobe_idle.first_good([5.0, None, 1.0, 0.5], 2.0) == 3
    assert strobe_idle.first_good([0.1, 0.2], 2.0) == 1
    assert strobe_idle.first_good([0.1, 3.0], 2.0) == 3


def test_an_extra_pulse_is_counted():
    time, pad_t, pad_c, t_edges, c_edges = lines(12)
    out = merged(time, t_edges, c_edges, 50.0, 55.0)
    glitch = c_edges[8][0] + 121.0
    out = np.maximum(out, square(time, [(glitch, glitch + 4.0)]))
    highs, extra = strobe_idle.merged_pulses(time, out, pad_c, pad_t, 1.0, 1.0, 0.0, time[-1], 50.0, 55.0)
    assert extra == 1
    assert [index for index, value in enumerate(highs) if value is None] == [8]
    _, early = strobe_idle.merged_pulses(time, out, pad_c, pad_t, 1.0, 1.0, 0.0, 100.0 + 6 * PERIOD, 50.0, 55.0)
    assert early == 0


def test_counts_after_the_preamble():
    errors = [None, 5.0, None, 0.5, -1.2, None]
    assert strobe_idle.after_preamble(errors, 1, 3, 3) == (1, 2, -1.2)
    assert strobe_idle.after_preamble([None, 3.0, 0.1, 0.2], 0, 0, 2) == (0, 0, 0.2)


def test_no_period_after_the_preamble_is_an_error():
    with pytest.raises(strobe_idle.measure.MeasureError):
        strobe_idle.after_preamble([0.1, 0.2, 0.3], 0, 0, 3)


def test_lines_fall_to_zero_between_bursts():
    points = strobe_idle.line_points([(500.0, 1000.0), (5000.0, 5500.0)], 0.3, 0.0, 0)
    times = [moment for moment, _ in points]
    assert times == sorted(times)
    between = [level for moment, level in points if 1000.0 < moment < 5000.5]
    assert between[-2:] == [0.0, 0.0]
