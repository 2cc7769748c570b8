"""Edge responses, their superposition on a bit pattern, and peak-distortion analysis."""

from dataclasses import dataclass

import numpy as np
from scipy.signal import lfilter


class ModelError(ValueError):
    pass


@dataclass
class EdgePair:
    """Rising and falling step responses of one line at the victim's RX pad.

    Both are changes against the level held before the edge, on a grid of step DT seconds that
    starts at the edge's source crossing. After the last point each response keeps its last value.
    """

    rise: np.ndarray
    fall: np.ndarray
    dt: float

    def __post_init__(self):
        self.rise = np.asarray(self.rise, dtype=float)
        self.fall = np.asarray(self.fall, dtype=float)
        if self.rise.ndim != 1 or self.rise.shape != self.fall.shape or self.rise.size < 4:
            raise ModelError("an edge pair needs a rising and a falling response of the same length")
        if not (np.all(np.isfinite(self.rise)) and np.all(np.isfinite(self.fall))):
            raise ModelError("an edge response holds a value that is not finite")
        if not self.dt > 0:
            raise ModelError("the response grid step must be positive")

    def at(self, times):
        """Both responses at TIMES after the edge, zero before it."""
        times = np.asarray(times, dtype=float)
        grid = np.arange(self.rise.size) * self.dt
        rise = np.where(times < 0, 0.0, np.interp(times, grid, self.rise))
        fall = np.where(times < 0, 0.0, np.interp(times, grid, self.fall))
        return rise, fall

    @property
    def swing(self):
        """Settled step, the mean of the rise and the negated fall."""
        return float((self.rise[-1] - self.fall[-1]) / 2)


def cut_edge(time, wave, edge, length, dt):
    """The change of WAVE after EDGE, against its value just before, on a grid of LENGTH seconds."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.shape != wave.shape or time.size < 2:
        raise ModelError("a waveform needs matching time and value arrays")
    if edge - 2 * dt < time[0] or edge + length > time[-1]:
        raise ModelError(f"the edge at {edge * 1e12:.1f} ps and its window do not fit inside the run")
    before = float(np.interp(edge - dt, time, wave))
    grid = edge + np.arange(int(round(length / dt)) + 1) * dt
    return np.interp(grid, time, wave) - before


# Double-edge superposition

def superpose(pair, bits, ui, times, start_level=0.0):
    """Waveform of BITS (bit j from j*UI) at TIMES, as the sum of one edge response per transition.

    v(t) = v0 + sum over j of r(t - j UI) where b[j-1] = 0 and b[j] = 1, or f(t - j UI) where
    b[j-1] = 1 and b[j] = 0. The line starts at b[-1] = bits[0], held since long before.
    """
    bits = _bits(bits)
    value = np.full(np.shape(times), start_level + pair.swing * bits[0], dtype=float)
    for index in range(1, bits.size):
        if bits[index] == bits[index - 1]:
            continue
        rise, fall = pair.at(np.asarray(times) - index * ui)
        value += rise if bits[index] else fall
    return value


def _bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2 or not np.all((bits == 0) | (bits == 1)):
        raise ModelError("a bit pattern must be a list of at least two 0s and 1s")
    return bits.astype(int)


# Peak distortion

def edge_terms(pair, ui, times, history, future):
    """Response of an edge launched J UI before each time, J = -FUTURE .. HISTORY, as (rise, fall) arrays.

    Row J + FUTURE belongs to the bit that starts J UI before the cursor bit, columns follow
    TIMES (measured from the start of the cursor bit).
    """
    offsets = np.arange(-future, history + 1)[:, None] * ui
    return pair.at(np.asarray(times)[None, :] + offsets)


def extreme(pair, ui, times, history, cursor=None, lowest=True, future=3):
    """Lowest (or highest) value at TIMES over every bit pattern, by dynamic programming.

    The value is v = s b[-H-1] + sum over j of g(b[j-1], b[j], t - j UI), with g the rise, the
    fall or nothing, so it is a sum of terms on neighbouring bit pairs. Walking from the oldest
    bit to the newest and keeping, for each value of the latest bit, the best partial sum gives
    the exact extreme over all 2^(H+F+1) patterns. CURSOR fixes bit 0 (0 or 1); None leaves it
    free, as for a neighbour. FUTURE bits after the cursor are kept for the far side of the eye.
    """
    if cursor not in (0, 1, None):
        raise ModelError("the cursor bit must be 0, 1 or None")
    rise, fall = edge_terms(pair, ui, times, history, future)
    pick = np.minimum if lowest else np.maximum
    barred = np.inf if lowest else -np.inf
    count = len(times)

    # partial sums ending in bit 0 and bit 1, oldest bit first
    best = [np.zeros(count), np.full(count, pair.swing)]
    for row in range(rise.shape[0] - 1, -1, -1):
        best = [pick(best[0], best[1] + fall[row]), pick(best[1], best[0] + rise[row])]
        if row == future and cursor is not None:
            best[1 - cursor] = np.full(count, barred)
    return pick(best[0], best[1])


def worst_eye(victim, neighbours, ui, times, history, neighbour_delays=None, future=3):
    """Peak-distortion eye at TIMES: the lowest one and the highest zero, with every neighbour at its worst.

    Each neighbour carries its own data, so its worst case is found on its own and added.
    NEIGHBOUR_DELAYS shifts each neighbour's bit grid against the victim's (seconds, later positive).
    """
    times = np.asarray(times, dtype=float)
    one = extreme(victim, ui, times, history, cursor=1, lowest=True, future=future)
    zero = extreme(victim, ui, times, history, cursor=0, lowest=False, future=future)
    delays = neighbour_delays if neighbour_delays is not None else [0.0] * len(neighbours)
    for pair, delay in zip(neighbours, delays):
        one = one + extreme(pair, ui, times - delay, history, lowest=True, future=future)
        zero = zero + extreme(pair, ui, times - delay, history, lowest=False, future=future)
    return one, zero


# Receiver front end

def holder(pair, coupling, tau, held_step, switch_delay):
    """Edge responses at BUF_IN from those at the RX pad.

    The node follows the pad through the coupling ratio k and relaxes with the holder time
    constant tau towards the level that the output state asks for (L while low, H while high):

        dv/dt = k dVpad/dt - (v - Vtarget)/tau,    Vtarget = L or H

    so an edge at BUF_IN is k HP[pad edge] + (H - L) LP[step after SWITCH_DELAY], with
    HP = s tau / (1 + s tau) and LP = 1 / (1 + s tau). The grid is extended to six time
    constants so that the responses settle and the bit history needs no tail.
    """
    if not 0 < coupling <= 1.2 or not tau > 0:
        raise ModelError(f"coupling ratio {coupling} or holder time constant {tau} out of range")
    dt = pair.dt
    length = max(pair.rise.size, int(np.ceil(6 * tau / dt)) + 1)
    grid = np.arange(length) * dt
    decay = np.exp(-dt / tau)

    def relax(drive, target):
        # level[n] = a level[n-1] + a k (drive[n] - drive[n-1]) + (1 - a) target[n]
        step = np.diff(drive, prepend=0.0)
        return lfilter([1.0], [1.0, -decay], decay * coupling * step + (1 - decay) * target)

    padded = [np.concatenate([edge, np.full(length - edge.size, edge[-1])]) for edge in (pair.rise, pair.fall)]
    switched = np.where(grid >= switch_delay, 1.0, 0.0)
    rise = relax(padded[0], held_step * switched)
    fall = relax(padded[1], -held_step * switched)
    return EdgePair(rise, fall, dt)


def coupled(pair, coupling, tau):
    """A neighbour's edges at BUF_IN: the same high-pass, with no change of the victim's own state."""
    return holder(pair, coupling, tau, 0.0, 0.0)
