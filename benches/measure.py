"""Waveform measurements for the lane bench: crossings, eyes, bit comparison, energy."""

import numpy as np


class MeasureError(ValueError):
    pass


def _waveform(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError("time and value must be one-dimensional arrays of the same length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards in the waveform")
    return time, value


def prbs7(count, state=0x7F):
    """PRBS7 (x^7 + x^6 + 1), the first COUNT bits from a non-zero 7-bit STATE."""
    if not 0 < state < 128:
        raise MeasureError("a PRBS7 state must be 1 to 127")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=int)


def prbs7_mirror(count, state=0x7F):
    """The reciprocal sequence, x^7 + x + 1, for a neighbour with a pattern of its own."""
    if not 0 < state < 128:
        raise MeasureError("a PRBS7 state must be 1 to 127")
    bits = []
    for _ in range(count):
        new = ((state >> 6) ^ state) & 1
        state = ((state << 1) | new) & 0x7F
        bits.append(new)
    return np.array(bits, dtype=int)


def crossings(time, value, level, direction=0):
    """Times where VALUE crosses LEVEL, by linear interpolation. DIRECTION +1 rising, -1 falling, 0 both."""
    time, value = _waveform(time, value)
    above = value > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    v0, v1 = value[index], value[index + 1]
    return time[index] + (level - v0) / (v1 - v0) * (time[index + 1] - time[index])


def sample(time, value, at):
    """VALUE at the times AT, linearly interpolated. Every time must lie inside the waveform."""
    time, value = _waveform(time, value)
    at = np.atleast_1d(np.asarray(at, dtype=float))
    if at.size and (at.min() < time[0] or at.max() > time[-1]):
        raise MeasureError("a sampling time lies outside the simulated run")
    return np.interp(at, time, value)


def count_edges(time, value, level, start, stop):
    """Crossings of LEVEL in either direction between START and STOP."""
    if stop <= start:
        raise MeasureError("the counting window is empty")
    edges = crossings(time, value, level)
    return int(np.count_nonzero((edges >= start) & (edges <= stop)))


def eye_width(edges, ui):
    """Horizontal eye opening from crossing times: the widest gap between their phases modulo one UI."""
    edges = np.asarray(edges, dtype=float)
    if ui <= 0:
        raise MeasureError("the unit interval must be positive")
    if edges.size < 2:
        raise MeasureError("an eye width needs at least two crossings")
    phase = np.sort(np.mod(edges, ui))
    gaps = np.diff(np.concatenate([phase, [phase[0] + ui]]))
    return float(gaps.max())


def eye_centre(edges, ui):
    """Phase modulo one UI in the middle of the widest gap between crossings."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise MeasureError("an eye centre needs at least two crossings")
    phase = np.sort(np.mod(edges, ui))
    ends = np.concatenate([phase, [phase[0] + ui]])
    widest = int(np.argmax(np.diff(ends)))
    return float(np.mod((ends[widest] + ends[widest + 1]) / 2, ui))


def vertical_margins(time, value, bits, first_bit_start, ui, trip, phases=64):
    """Upper and lower eye edges against TRIP at the best phase of the UI.

    Bit k of BITS occupies [first_bit_start + k*ui, first_bit_start + (k+1)*ui). At each trial
    phase the upper edge is the lowest level of a one and the lower edge the highest level of a
    zero. The phase with the largest smaller margin is taken. Returns (high, low, phase), with
    high = lowest one - trip and low = trip - highest zero.
    """
    bits = np.asarray(bits, dtype=int)
    if bits.size == 0 or not np.any(bits == 1) or not np.any(bits == 0):
        raise MeasureError("the eye needs both ones and zeros")
    if ui <= 0 or phases < 1:
        raise MeasureError("the unit interval and phase count must be positive")
    trials = []
    for phase in (np.arange(phases) + 0.5) / phases * ui:
        levels = sample(time, value, first_bit_start + np.arange(bits.size) * ui + phase)
        trials.append((levels[bits == 1].min() - trip, trip - levels[bits == 0].max(), phase))
    smaller = np.array([min(high, low) for high, low, _ in trials])

    # Middle of the flat top where several phases tie
    tied = np.nonzero(smaller >= smaller.max() - 1e-6)[0]
    high, low, phase = trials[tied[len(tied) // 2]]
    return float(high), float(low), float(phase)


def align(received, sent, count):
    """Best alignment of COUNT received bits against the sent stream.

    The first COUNT received bits after each trial start are compared with the sent stream at
    each trial shift. Returns (errors, received_start, sent_start) of the alignment with the
    fewest errors, the earliest one on a tie.
    """
    received = np.asarray(received, dtype=int)
    sent = np.asarray(sent, dtype=int)
    if count < 1:
        raise MeasureError("nothing to compare")
    if received.size < count or sent.size < count:
        raise MeasureError(f"only {received.size} bits received and {sent.size} sent, {count} to compare")
    best = None
    for start in range(received.size - count + 1):
        window = received[start:start + count]
        for shift in range(sent.size - count + 1):
            errors = int(np.count_nonzero(window != sent[shift:shift + count]))
            if best is None or errors < best[0]:
                best = (errors, start, shift)
        if best[0] == 0:
            break
    return best


def align_halves(halves, sent, count, max_lag=4):
    """Best alignment of two half-rate streams against the sent stream.

    HALVES maps a name to (bits, late flags) of one sampler's stream, in capture order. Either
    stream may lead, and the two may be up to MAX_LAG of their own bits apart, as the logic's
    bit slip allows. Returns (errors, start, shift, late, begin): the errors of the best
    interleaving, where it starts in the interleaved stream and in the sent one, the late flags
    among the compared bits, and the first index used of the leading stream.
    """
    if len(halves) != 2:
        raise MeasureError("two half-rate streams are needed")
    best = None
    names = list(halves)
    for lead, follow in ((names[0], names[1]), (names[1], names[0])):
        leading, trailing = halves[lead], halves[follow]
        for lag in range(-max_lag, max_lag + 1):
            begin, end = max(0, -lag), min(leading[0].size, trailing[0].size - lag)
            if 2 * (end - begin) < count:
                continue
            stream = np.empty(2 * (end - begin), int)
            stream[0::2], stream[1::2] = leading[0][begin:end], trailing[0][begin + lag:end + lag]
            late = np.empty(stream.size, bool)
            late[0::2], late[1::2] = leading[1][begin:end], trailing[1][begin + lag:end + lag]
            errors, start, shift = align(stream, sent, count)
            if best is None or errors < best[0]:
                best = (errors, start, shift, int(np.count_nonzero(late[start:start + count])), begin)
    if best is None:
        raise MeasureError(f"the half-rate streams hold fewer than {count} bits together")
    return best


def energy(time, current, volts, start, stop):
    """Energy drawn from a supply of VOLTS between START and STOP, from its source current.

    ngspice gives a source's current flowing into its positive node, so a supply that delivers
    power shows a negative current; the energy delivered is returned as a positive number.
    """
    time, current = _waveform(time, current)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError("the energy window lies outside the simulated run")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    return float(-volts * np.trapezoid(np.interp(grid, time, current), grid))


def stable_samples(time, value, level, edges, setup, hold):
    """Logic values of VALUE at each clock edge, and which edges saw VALUE cross LEVEL within the window.

    Returns (bits, violations): bits[i] is 1 where VALUE > LEVEL at edges[i]; violations[i] is
    True where VALUE crosses LEVEL between edges[i] - setup and edges[i] + hold.
    """
    edges = np.asarray(edges, dtype=float)
    levels = sample(time, value, edges)
    moves = crossings(time, value, level)
    violations = np.array([bool(np.any((moves > edge - setup) & (moves < edge + hold))) for edge in edges], dtype=bool)
    return (levels > level).astype(int), violations
