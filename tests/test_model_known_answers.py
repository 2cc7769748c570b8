"""Margin evaluation of the link model against answers worked by hand.

Each one-line change of the model below fails the tests named after it (line numbers as of
the commit that added this file):

- timing margin without its factor 2 (link.py 146): test_timing_margin_takes_the_worse_sampler
- setup and hold swapped in the clock window (link.py 129): test_clock_window
- rise and fall delays swapped, as early and late swapped (link.py 129): test_clock_window
- aperture centre with its sign flipped (link.py 153): test_voltage_margins_at_a_sampler_on_the_eye_edge
- trip offset removed (link.py 122): test_buf_in_eye_ends, test_voltage_margins_in_the_flat_eye
- max for min over the samplers (link.py 146): test_timing_margin_takes_the_worse_sampler
- contour slope halved (margin.py 70): test_buf_in_eye_slopes, test_opening_slope_is_that_of_the_closing_contour
- baseline dropped (link.py 119): test_buf_in_eye_ends, test_voltage_margins_in_the_flat_eye
- holder switch delay of zero (link.py 89): test_buf_in_eye_ends
- buffer delay left out of the sampling instant (link.py 153): test_voltage_margins_at_a_sampler_on_the_eye_edge

The rise and fall delays enter the model only through their larger, their smaller and their
mean, so swapping them as such changes nothing. The swap tested is that of the early and late
delays in the clock window.
"""

import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.special import erfcinv

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import link, margin, pulse, strobe  # noqa: E402

PS = 1e-12
UI = 62.5 * PS
DT = 0.25 * PS
PHASE = 0.25 * PS

# Front end
COUPLING = 0.9
TAU = 0.01 * PS
LEVEL_LOW = 0.30
LEVEL_HIGH = 0.57
TRIP = 0.44
TRIP_SIGMA = 5e-3
BASELINE = 4e-3
SETUP = 3 * PS
HOLD = 4 * PS
JITTER = 0.5 * PS
NOISE = 1.5e-3
CODE = 20

# Q at 1e-15 on one side
Q = np.sqrt(2) * erfcinv(2e-15)

# BUF_IN levels and the thresholds with the 3-sigma trip offset either way
OFFSET = 3 * TRIP_SIGMA                                  # 15 mV
ZERO = LEVEL_LOW + BASELINE                              # 0.304 V
ONE = LEVEL_HIGH + BASELINE                              # 0.574 V
HALF = (ZERO + ONE) / 2                                  # 0.439 V, read next to each edge
ABOVE = TRIP + OFFSET                                    # 0.455 V
BELOW = TRIP - OFFSET                                    # 0.425 V

# The holder switches 21.125 ps after the buffer trips at 10 ps, so each BUF_IN step lands
# on the response grid at 31.25 ps, between the phases 31.125 and 31.375 ps (the phase grid
# starts UI/4 before the pad's half swing at 30 ps, half a grid step off). The phase before
# the step reads half of it and the one after reads all of it, for the cursor bit's own edge
# at 31.25 ps and for the next bit's at 93.75 ps.
OPEN = min(ONE - ABOVE, BELOW - ZERO)                    # 119 mV of headroom inside the eye
SHUT = min(HALF - ABOVE, BELOW - HALF)                   # -16 mV at the half-step phase
INSIDE = OPEN / (OPEN - SHUT) * PHASE                    # 0.2204 ps from the first open phase to the end
EYE_START = 31.375 * PS - INSIDE                         # 31.1546 ps
EYE_STOP = 93.375 * PS + INSIDE                          # 93.5954 ps

# The one contour closes the eye at both ends (-16 mV against -14 mV), over one phase step
SLOPE = (ONE - HALF) / PHASE                             # 0.54 V/ps


def square_link(delay_rise, delay_fall, even, odd, half_swing=30 * PS):
    """A pad staircase (0.18 V at 10 ps to trip the buffer, 0.4 V at HALF_SWING) and a holder far faster than the grid.

    With so short a time constant BUF_IN follows the held level alone, so every edge there is a
    square step of H - L at the holder's switch.
    """
    time = np.arange(int(4 * UI / DT)) * DT
    rise = np.where(time < 10 * PS, 0.0, np.where(time < half_swing, 0.18, 0.4))
    frontend = link.FrontEnd(COUPLING, TAU, LEVEL_LOW, LEVEL_HIGH, TRIP, TRIP_SIGMA,
                             delay_rise, delay_fall, BASELINE)
    path = strobe.StrobePath({"even": even, "odd": odd}, np.arange(strobe.CODES) * 1 * PS)
    params = link.LinkParameters(UI, pulse.EdgePair(rise, -rise, DT), [], frontend, SETUP, HOLD, path,
                                 jitter=JITTER, noise=NOISE)
    return link.evaluate(params, codes=(CODE, strobe.MIDDLE_TRIM))


# Rise and fall delays in both orders: the slower sets the early end, the faster the late one
DELAYS = [(20 * PS, 22.25 * PS), (22.25 * PS, 20 * PS)]
SLOW, FAST = 22.25 * PS, 20 * PS

# Clock window: the early end takes the slow delay and the setup, the late end the fast delay less the hold
RAW_START = EYE_START + SLOW + SETUP                     # 56.4046 ps
RAW_STOP = EYE_STOP + FAST - HOLD                        # 109.5954 ps

# Each end moves in by Q sigma, the jitter and the noise over the slope in RSS
SIGMA = np.hypot(JITTER, NOISE / SLOPE)                  # 0.500008 ps
EYE_WIDTH = RAW_STOP - RAW_START - 2 * Q * SIGMA         # 45.2492 ps
CENTRE = (RAW_START + RAW_STOP) / 2 - UI                 # 83 ps folded to 20.5 ps

# Sampling instant at BUF_IN: the clock edge, half the aperture (hold - setup) later, less the mean buffer delay
TO_BUF_IN = (HOLD - SETUP) / 2 - (SLOW + FAST) / 2       # -20.625 ps

# Voltage margins in the flat eye and at the phase 93.5 ps, half way down the closing edge
FLAT_HIGH = ONE - ABOVE - Q * NOISE                      # 107.09 mV
FLAT_LOW = BELOW - ZERO - Q * NOISE                      # 109.09 mV
EDGE_HIGH = (ONE + HALF) / 2 - ABOVE - Q * NOISE         # 39.59 mV
EDGE_LOW = BELOW - (ZERO + HALF) / 2 - Q * NOISE         # 41.59 mV
EDGE_CLOCK = 93.5 * PS - TO_BUF_IN - UI                  # 51.625 ps


@pytest.mark.parametrize("delay_rise, delay_fall", DELAYS)
def test_buf_in_eye_ends(delay_rise, delay_fall):
    eye = square_link(delay_rise, delay_fall, 0.0, UI).bufin_eye
    assert eye.start == pytest.approx(EYE_START, abs=0.001 * PS)
    assert eye.stop == pytest.approx(EYE_STOP, abs=0.001 * PS)


@pytest.mark.parametrize("delay_rise, delay_fall", DELAYS)
def test_buf_in_eye_slopes(delay_rise, delay_fall):
    eye = square_link(delay_rise, delay_fall, 0.0, UI).bufin_eye
    assert eye.slope_start == pytest.approx(SLOPE, rel=1e-6)
    assert eye.slope_stop == pytest.approx(SLOPE, rel=1e-6)


@pytest.mark.parametrize("delay_rise, delay_fall", DELAYS)
def test_clock_window(delay_rise, delay_fall):
    result = square_link(delay_rise, delay_fall, 0.0, UI)
    assert result.raw_eye.start == pytest.approx(RAW_START, abs=0.01 * PS)
    assert result.raw_eye.stop == pytest.approx(RAW_STOP, abs=0.01 * PS)
    assert result.eye.start == pytest.approx(RAW_START + Q * SIGMA, abs=0.01 * PS)
    assert result.eye.stop == pytest.approx(RAW_STOP - Q * SIGMA, abs=0.01 * PS)
    assert result.centre == pytest.approx(CENTRE, abs=0.01 * PS)


# Clock edges as (even, odd) at code 20 and 1 ps a code, and the worse sampler's side in ps:
# even at -0.5 ps and odd at +2.5 ps from the centre leave the odd one 2.5 ps short late,
# even at -3.5 ps and odd at +0.5 ps leave the even one 3.5 ps short early
WORSE_SAMPLER = [
    ((0.0, UI + 3 * PS), {"even": (-0.5, 0.5), "odd": (2.5, -2.5)}),
    ((-3 * PS, UI + 1 * PS), {"even": (-3.5, 3.5), "odd": (0.5, -0.5)}),
]


@pytest.mark.parametrize("samples, shifts", WORSE_SAMPLER)
@pytest.mark.parametrize("delay_rise, delay_fall", DELAYS)
def test_timing_margin_takes_the_worse_sampler(delay_rise, delay_fall, samples, shifts):
    result = square_link(delay_rise, delay_fall, *samples)
    # each side is half the eye width moved by the edge's offset from the centre
    for sampler, (left, right) in shifts.items():
        assert result.margins[sampler] == pytest.approx((EYE_WIDTH / 2 + left * PS, EYE_WIDTH / 2 + right * PS),
                                                        abs=0.01 * PS)

    # twice the smallest side, in UI
    worst = EYE_WIDTH / 2 + min(min(sides) for sides in shifts.values()) * PS
    assert result.margin_ui == pytest.approx(2 * worst / UI, abs=0.005)


@pytest.mark.parametrize("delay_rise, delay_fall", DELAYS)
def test_voltage_margins_in_the_flat_eye(delay_rise, delay_fall):
    # both instants (-0.625 and 61.875 ps at BUF_IN) fall in the flat middle of the eye
    result = square_link(delay_rise, delay_fall, 0.0, UI)
    assert result.margin_high == pytest.approx(FLAT_HIGH, abs=0.1e-3)
    assert result.margin_low == pytest.approx(FLAT_LOW, abs=0.1e-3)


# One sampler's instant at 93.5 ps on BUF_IN, half way down the step; the other in the flat eye
EDGE_SAMPLERS = [
    (0.0, EDGE_CLOCK - CODE * PS + UI),
    (EDGE_CLOCK - CODE * PS, UI),
]


@pytest.mark.parametrize("samples", EDGE_SAMPLERS)
@pytest.mark.parametrize("delay_rise, delay_fall", DELAYS)
def test_voltage_margins_at_a_sampler_on_the_eye_edge(delay_rise, delay_fall, samples):
    result = square_link(delay_rise, delay_fall, *samples)
    assert result.margin_high == pytest.approx(EDGE_HIGH, abs=0.1e-3)
    assert result.margin_low == pytest.approx(EDGE_LOW, abs=0.1e-3)

    # that sampler's clock sits 31.125 ps after the centre, 8.5 ps past the late end
    assert result.margin_ui == pytest.approx(2 * (EYE_WIDTH / 2 - 31.125 * PS) / UI, abs=0.005)


def test_an_eye_that_lags_the_pad_is_not_cut():
    # the half swing at 10 ps ends the phases at 88.125 ps, before the eye's late end
    try:
        result = square_link(*DELAYS[0], 0.0, UI, half_swing=10 * PS)
    except pulse.ModelError:
        return
    assert result.bufin_eye.stop == pytest.approx(EYE_STOP, abs=0.001 * PS)


# Opening and shrinking on linear contours

def linear_eye(one_start, zero_start, one_stop, zero_stop, one_slope, zero_slope):
    """Contours through the thresholds 0.45 and 0.43 V at the given times (ps), linear on either side of the middle."""
    times = np.arange(0.0, 101.0) * PS
    one = 0.45 + one_slope * np.minimum(times - one_start * PS, one_stop * PS - times)
    zero = 0.43 - zero_slope * np.minimum(times - zero_start * PS, zero_stop * PS - times)
    return margin.opening(times, one, zero, 0.45, 0.43)


# (one contour's crossings, zero contour's crossings, expected ends, slopes there) in ps and V/s;
# the later crossing opens the eye and the earlier one shuts it, so the closing contour swaps
CONTOURS = [
    ((30.4, 80.6), (25.7, 85.2), (30.4, 80.6), (2e9, 2e9)),
    ((25.7, 85.2), (30.4, 80.6), (30.4, 80.6), (5e9, 5e9)),
    ((30.4, 85.2), (25.7, 80.6), (30.4, 80.6), (2e9, 5e9)),
    ((25.7, 80.6), (30.4, 85.2), (30.4, 80.6), (5e9, 2e9)),
]


@pytest.mark.parametrize("one, zero, ends, slopes", CONTOURS)
def test_opening_slope_is_that_of_the_closing_contour(one, zero, ends, slopes):
    eye = linear_eye(one[0], zero[0], one[1], zero[1], 2e9, 5e9)
    assert (eye.start, eye.stop) == pytest.approx((ends[0] * PS, ends[1] * PS), abs=1e-6 * PS)
    assert (eye.slope_start, eye.slope_stop) == pytest.approx(slopes, rel=1e-6)

    # without jitter each end moves in by Q times the noise over its slope (1 mV at 2 mV/ps is 0.5 ps)
    shrunk = margin.shrink(eye, Q, 0.0, 1e-3)
    assert shrunk.start == pytest.approx(ends[0] * PS + Q * 1e-3 / slopes[0], abs=1e-6 * PS)
    assert shrunk.stop == pytest.approx(ends[1] * PS - Q * 1e-3 / slopes[1], abs=1e-6 * PS)


@pytest.mark.parametrize("wide_first", [True, False])
def test_opening_takes_the_widest_run_in_either_order(wide_first):
    times = np.arange(0.0, 101.0) * PS
    runs = [(10, 40), (60, 75)] if wide_first else [(10, 25), (45, 75)]
    inside = np.zeros(times.size, dtype=bool)
    for first, last in runs:
        inside[first:last + 1] = True
    one = np.where(inside, 0.5, 0.4)
    zero = np.where(inside, 0.3, 0.4)
    eye = margin.opening(times, one, zero, 0.45, 0.35)
    # headroom 50 mV inside and -50 mV outside, so each end lies half a step out
    first, last = max(runs, key=lambda run: run[1] - run[0])
    assert (eye.start, eye.stop) == pytest.approx(((first - 0.5) * PS, (last + 0.5) * PS), abs=1e-6 * PS)
