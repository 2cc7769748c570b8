"""Gaussian noise and jitter, and the eye and margins at a target error rate."""

from dataclasses import dataclass

import numpy as np
from scipy.special import erfc, erfcinv

from .pulse import ModelError


def q_factor(error_rate):
    """Q with 0.5 erfc(Q / sqrt 2) = ERROR_RATE, the tail of a unit Gaussian on one side."""
    if not 0 < error_rate < 0.5:
        raise ModelError(f"an error rate must lie between 0 and 0.5, got {error_rate}")
    return float(np.sqrt(2) * erfcinv(2 * error_rate))


def error_rate(q):
    return float(0.5 * erfc(q / np.sqrt(2)))


@dataclass
class Opening:
    """An eye opening in time: its first and last open instant, with the slopes at both ends (V/s)."""

    start: float
    stop: float
    slope_start: float
    slope_stop: float

    @property
    def width(self):
        return max(0.0, self.stop - self.start)

    @property
    def centre(self):
        return (self.start + self.stop) / 2


def opening(times, one, zero, high, low):
    """The widest run of TIMES where the lowest one is above HIGH and the highest zero below LOW.

    Returns None when the eye is shut. The ends are interpolated between grid points, and each
    slope is that of the contour which closes the eye there.
    """
    times = np.asarray(times, dtype=float)
    one = np.asarray(one, dtype=float)
    zero = np.asarray(zero, dtype=float)
    if not times.shape == one.shape == zero.shape or times.size < 3:
        raise ModelError("eye contours and their times must match")
    if not (np.all(np.isfinite(one)) and np.all(np.isfinite(zero))):
        raise ModelError("an eye contour holds a value that is not finite")
    headroom = np.minimum(one - high, low - zero)
    open_ = headroom > 0
    if not open_.any():
        return None

    # longest run of open points
    edges = np.diff(np.concatenate([[0], open_.astype(int), [0]]))
    starts, stops = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1
    pick = int(np.argmax(stops - starts))
    first, last = starts[pick], stops[pick]
    if first == 0 or last == times.size - 1:
        raise ModelError("the eye is still open at an end of its phase window, so that end is not known")

    def end(index, neighbour):
        fraction = headroom[index] / (headroom[index] - headroom[neighbour])
        moment = times[index] + fraction * (times[neighbour] - times[index])
        contour = one - high if one[neighbour] - high < low - zero[neighbour] else low - zero
        slope = abs((contour[neighbour] - contour[index]) / (times[neighbour] - times[index]))
        return moment, slope

    start, slope_start = end(first, first - 1)
    stop, slope_stop = end(last, last + 1)
    return Opening(start, stop, slope_start, slope_stop)


def timing_sigma(jitter, noise, slope):
    """Timing sigma at an eye edge: the strobe jitter and the voltage noise over the edge slope, in RSS."""
    if slope <= 0:
        return float(jitter)
    return float(np.hypot(jitter, noise / slope))


def shrink(eye, q, jitter, noise):
    """The opening at the target error rate: each end moves in by Q timing sigmas."""
    start = eye.start + q * timing_sigma(jitter, noise, eye.slope_start)
    stop = eye.stop - q * timing_sigma(jitter, noise, eye.slope_stop)
    return Opening(start, stop, eye.slope_start, eye.slope_stop)


def bathtub(eye, times, jitter, noise):
    """Error rate of a sampling instant at each of TIMES against the worst-case EYE, with its two edges.

    BER(t) = 1/2 erfc((t - start) / (sqrt 2 sigma_start)) + 1/2 erfc((stop - t) / (sqrt 2 sigma_stop)),
    each sigma taken as shrink() takes it, and capped at 1/2 where a guess is as good.
    """
    times = np.asarray(times, dtype=float)
    early = timing_sigma(jitter, noise, eye.slope_start)
    late = timing_sigma(jitter, noise, eye.slope_stop)
    if early <= 0 or late <= 0:
        raise ModelError("a bathtub needs some jitter or noise at both eye edges")
    rate = 0.5 * erfc((times - eye.start) / (np.sqrt(2) * early)) + 0.5 * erfc((eye.stop - times) / (np.sqrt(2) * late))
    return np.minimum(rate, 0.5)


def voltage_margins(one, zero, trip, offset, q, noise):
    """Margins above and below the trip point at one instant, each with the trip offset against it.

    high = one - (trip + offset) - Q sigma_n,   low = (trip - offset) - zero - Q sigma_n
    """
    return float(one - trip - offset - q * noise), float(trip - offset - zero - q * noise)
