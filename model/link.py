"""The link model of one corner: its parameters, the trained margins and the eye of a bit pattern."""

import json
from dataclasses import dataclass, field

import numpy as np

from . import margin, pulse, strobe
from .pulse import ModelError

STROBE_JITTER = 0.5e-12
BUF_IN_NOISE = 1.5e-3
TARGET_ERROR_RATE = 1e-15
TRIP_OFFSET_SIGMAS = 3.0
PHASE_STEP = 0.25e-12
FUTURE_BITS = 3


@dataclass
class FrontEnd:
    """What maps the RX pad to BUF_IN and BUF_IN to BUF_OUT (volts and seconds)."""

    coupling: float            # k = Ctran / (Ctran + Cpar)
    tau: float                 # holder time constant at BUF_IN
    level_low: float           # L, held by the PMOS holder
    level_high: float          # H, held by the NMOS holder
    trip: float                # trip point of the first stage
    trip_sigma: float          # trip-point sigma from the mismatch loop
    delay_rise: float          # BUF_IN crossing the trip to BUF_OUT crossing VDD/2
    delay_fall: float
    baseline: float = 0.0      # shift of the PRBS7 middle at BUF_IN that the holder model leaves out

    def check(self):
        values = np.array([self.coupling, self.tau, self.level_low, self.level_high, self.trip,
                           self.trip_sigma, self.delay_rise, self.delay_fall, self.baseline], dtype=float)
        if not np.all(np.isfinite(values)):
            raise ModelError("a front-end parameter is not finite")
        if not self.level_low < self.trip < self.level_high:
            raise ModelError(f"the trip point {self.trip:.4f} V lies outside the levels "
                             f"{self.level_low:.4f} to {self.level_high:.4f} V")
        if self.tau <= 0 or self.trip_sigma < 0 or self.delay_rise <= 0 or self.delay_fall <= 0:
            raise ModelError("the holder time constant and buffer delays must be positive")


@dataclass
class LinkParameters:
    ui: float
    victim: pulse.EdgePair             # at the RX pad
    neighbours: list                   # EdgePair of each neighbour at the victim's RX pad
    frontend: FrontEnd
    setup: float                       # sampler setup and hold, so the aperture is their sum
    hold: float
    path: strobe.StrobePath
    codes: dict = field(default_factory=dict)
    sources: dict = field(default_factory=dict)
    jitter: float = STROBE_JITTER
    noise: float = BUF_IN_NOISE
    error_rate: float = TARGET_ERROR_RATE


@dataclass
class Result:
    q: float
    times: np.ndarray                  # against the start of the cursor bit at the data source
    one: np.ndarray                    # worst one and zero at BUF_IN, absolute volts
    zero: np.ndarray
    bufin_eye: margin.Opening          # at BUF_IN, at the trip point with the 3-sigma offset either way
    raw_eye: margin.Opening            # the same referred to the sampler clock
    eye: margin.Opening                # the same at the target error rate
    centre: float                      # eye centre folded into one UI
    trained: tuple                     # (code, trim, window) or None
    codes: tuple                       # (code, trim) at which the margins were taken
    margins: dict                      # per sampler: (left, right) in seconds
    margin_ui: float
    margin_high: float
    margin_low: float


def buf_in_edges(params, victim=None):
    """Victim and neighbour edge responses at BUF_IN, offsets from L."""
    frontend = params.frontend
    victim = victim or params.victim
    held = frontend.level_high - frontend.level_low
    # The output state flips when the coupled edge crosses the trip point, one buffer delay later
    coupled = frontend.coupling * victim.rise
    above = np.nonzero(coupled > frontend.trip - frontend.level_low)[0]
    if above.size == 0:
        raise ModelError("a rising edge at the pad never lifts BUF_IN past the trip point")
    switch = above[0] * victim.dt + (frontend.delay_rise + frontend.delay_fall) / 2
    victim_in = pulse.holder(victim, frontend.coupling, frontend.tau, held, switch)
    neighbours_in = [pulse.coupled(pair, frontend.coupling, frontend.tau) for pair in params.neighbours]
    return victim_in, neighbours_in


def history_bits(params, pair):
    return int(np.ceil(pair.rise.size * pair.dt / params.ui)) + 1


def evaluate(params, codes=None):
    """Worst-case eye, the eye at the target error rate, and the margins at the trained codes.

    CODES is the (delay code, trim) pair that training chose; None lets the model centre the
    strobe by its own rule (strobe.train).
    """
    frontend = params.frontend
    frontend.check()
    ui = params.ui
    q = margin.q_factor(params.error_rate)
    victim_in, neighbours_in = buf_in_edges(params)

    # phases over the cursor bit, starting where the pad's rising edge is half way
    half = np.nonzero(params.victim.rise > params.victim.swing / 2)[0]
    if half.size == 0:
        raise ModelError("the victim's rising edge never reaches half its swing")
    start = half[0] * params.victim.dt - ui / 4
    times = start + np.arange(0.0, 1.5 * ui, PHASE_STEP)
    history = history_bits(params, victim_in)
    one, zero = pulse.worst_eye(victim_in, neighbours_in, ui, times, history, future=FUTURE_BITS)
    one, zero = one + frontend.level_low + frontend.baseline, zero + frontend.level_low + frontend.baseline

    # eye at the trip point moved by the offset either way, then referred to the sampler clock
    offset = TRIP_OFFSET_SIGMAS * frontend.trip_sigma
    found = margin.opening(times, one, zero, frontend.trip + offset, frontend.trip - offset)
    if found is None:
        best = times[int(np.argmax(np.minimum(one - frontend.trip - offset, frontend.trip - offset - zero)))]
        found = margin.Opening(best, best, 0.0, 0.0)
    early = max(frontend.delay_rise, frontend.delay_fall)
    late = min(frontend.delay_rise, frontend.delay_fall)
    raw = margin.Opening(found.start + early + params.setup, found.stop + late - params.hold,
                         found.slope_start, found.slope_stop)
    eye = margin.shrink(raw, q, params.jitter, params.noise)
    centre = float(strobe.wrap(eye.centre, ui))
    width = eye.stop - eye.start

    trained = strobe.train(params.path, centre, max(width, 0.0), ui)
    if codes is not None:
        trained_codes = tuple(codes)
    elif trained is None:
        # no code passes, so the margins are taken at the code nearest the centre
        code = int(np.argmin([abs(strobe.offset(params.path, "even", value, strobe.MIDDLE_TRIM, centre, ui))
                              for value in range(strobe.CODES)]))
        trained_codes = (code, strobe.MIDDLE_TRIM)
    else:
        trained_codes = trained[:2]
    margins = strobe.trained_margins(params.path, *trained_codes, centre, width, ui)
    margin_ui = 2 * min(min(sides) for sides in margins.values()) / ui

    # voltage margins at each sampler's instant at BUF_IN: the clock edge, less the buffer delay,
    # moved to the middle of the sampler's aperture
    highs, lows = [], []
    for sampler in strobe.SAMPLERS:
        edge = params.path.edge(sampler, *trained_codes)
        instant = edge + (params.hold - params.setup) / 2 - (frontend.delay_rise + frontend.delay_fall) / 2
        phase = found.centre + strobe.wrap(instant - found.centre, ui)
        high, low = margin.voltage_margins(np.interp(phase, times, one), np.interp(phase, times, zero),
                                           frontend.trip, offset, q, params.noise)
        highs.append(high)
        lows.append(low)

    return Result(q, times, one, zero, found, raw, eye, centre, trained, trained_codes, margins, margin_ui, min(highs), min(lows))


def pattern_levels(params, bits, neighbour_bits=(), phases=64):
    """BUF_IN at PHASES phases of every bit of BITS after the first, as a (bits - 1, phases) array.

    Each row starts where the victim's pad edge is half way, one row a bit; each neighbour
    runs on its own pattern.
    """
    bits = np.asarray(bits)
    ui = params.ui
    victim_in, neighbours_in = buf_in_edges(params)
    half = np.nonzero(params.victim.rise > params.victim.swing / 2)[0][0] * params.victim.dt
    grid = np.arange(phases) / phases * ui
    moments = (np.arange(1, bits.size)[:, None] * ui + half + grid[None, :]).ravel()
    wave = params.frontend.level_low + params.frontend.baseline + pulse.superpose(victim_in, bits, ui, moments)
    for pair, pattern in zip(neighbours_in, neighbour_bits):
        wave = wave + pulse.superpose(pair, pattern, ui, moments)
    return wave.reshape(bits.size - 1, phases)


def _split(bits):
    bits = np.asarray(bits)
    ones, zeros = bits[1:] == 1, bits[1:] == 0
    if not ones.any() or not zeros.any():
        raise ModelError("an eye needs both ones and zeros in the pattern")
    return ones, zeros


def pattern_middle(params, bits):
    """Middle of the mean one and the mean zero of BITS at BUF_IN, at the phase of the widest eye."""
    ones, zeros = _split(bits)
    wave = pattern_levels(params, bits)
    best = int(np.argmax(wave[ones].min(axis=0) - wave[zeros].max(axis=0)))
    return float((wave[ones, best].mean() + wave[zeros, best].mean()) / 2)


@dataclass
class PatternEye:
    height: float          # smallest one minus largest zero at BUF_IN, at the best phase
    width: float           # time the BUF_IN eye stays open at the trip point
    high: float            # lowest one above the trip point at that phase
    low: float             # highest zero below the trip point at that phase


def pattern_eye(params, bits, neighbour_bits=(), phases=64):
    """Eye at BUF_IN of BITS by the same superposition, with each neighbour on its own pattern.

    Every bit from the second on is judged (the first sets the line's starting level). The eye
    is read at PHASES phases of the UI, as the lane bench reads the transistors' BUF_IN.
    """
    trip = params.frontend.trip
    ones, zeros = _split(bits)
    wave = pattern_levels(params, bits, neighbour_bits, phases)
    lowest_one = wave[ones].min(axis=0)
    highest_zero = wave[zeros].max(axis=0)
    height = lowest_one - highest_zero
    best = int(np.argmax(height))
    open_phases = np.count_nonzero((lowest_one > trip) & (highest_zero < trip))
    return PatternEye(float(height[best]), open_phases * params.ui / phases,
                      float(lowest_one[best] - trip), float(trip - highest_zero[best]))


def corner_parameters(params, result, corner, source, zq=None, lanes=9):
    """The corner-parameter record that the logic's bench trains on (times in ps)."""
    ps = 1e12
    record = {
        "corner": corner,
        "source": source,
        "ui_ps": params.ui * ps,
        "timing": {
            "delay_ps": [float(value * ps) for value in params.path.delay],
            "dtrim_ps": [float(value * ps) for value in params.path.trim],
            "trimmed": params.path.trimmed,
            "sample_ps": {name: float(strobe.wrap(value, params.ui) * ps) for name, value in params.path.sample.items()},
            "eye_centre_ps": result.centre * ps,
            "eye_width_ps": max(0.0, result.eye.stop - result.eye.start) * ps,
            "lane_skew_ps": [0.0] * lanes,
        },
    }
    if zq is not None:
        record["zq"] = zq
    return record


def save(params, path):
    """Write PARAMS as JSON (seconds and volts), so a run's model can be rebuilt without simulating."""
    pairs = [params.victim, *params.neighbours]
    record = {
        "ui": params.ui, "dt": params.victim.dt,
        "edges": [{"rise": pair.rise.tolist(), "fall": pair.fall.tolist()} for pair in pairs],
        "frontend": vars(params.frontend), "setup": params.setup, "hold": params.hold,
        "path": {"sample": params.path.sample, "delay": params.path.delay.tolist(),
                 "trim": params.path.trim.tolist(), "trimmed": params.path.trimmed},
        "codes": params.codes, "sources": params.sources,
        "jitter": params.jitter, "noise": params.noise, "error_rate": params.error_rate,
    }
    with open(path, "w") as handle:
        json.dump(record, handle)


def load(path):
    """The parameters written by save(); a missing or garbled field raises ModelError."""
    try:
        with open(path) as handle:
            record = json.load(handle)
        pairs = [pulse.EdgePair(edge["rise"], edge["fall"], record["dt"]) for edge in record["edges"]]
        path_record = record["path"]
        return LinkParameters(
            record["ui"], pairs[0], pairs[1:], FrontEnd(**record["frontend"]), record["setup"], record["hold"],
            strobe.StrobePath(path_record["sample"], path_record["delay"], path_record["trim"], path_record["trimmed"]),
            record.get("codes", {}), record.get("sources", {}), record["jitter"], record["noise"], record["error_rate"])
    except (OSError, KeyError, TypeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path}: not a link-model parameter file ({error})") from None
