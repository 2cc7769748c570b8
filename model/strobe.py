"""Strobe path to the samplers, the passing test of a sampler, and strobe-centring training."""

from dataclasses import dataclass, field

import numpy as np

from .pulse import ModelError

CODES = 80
TRIM_BITS = 6
TRIMS = 2 ** TRIM_BITS
MIDDLE_TRIM = TRIMS // 2
SAMPLERS = ("even", "odd")


def wrap(value, ui):
    """VALUE folded into [-UI/2, UI/2)."""
    return (np.asarray(value, dtype=float) + ui / 2) % ui - ui / 2


@dataclass
class StrobePath:
    """Where each sampler's clock edge falls, in seconds against the lane's bit boundary.

    SAMPLE holds the instants of the even (ck) and odd (ck_b) sampling edges at delay code 0
    and the middle trim code. DELAY is the delay added by each code against code 0, TRIM the shift
    of the trimmed sampler's edge by each trim code (0 at the middle code).
    """

    sample: dict
    delay: np.ndarray
    trim: np.ndarray = field(default_factory=lambda: np.zeros(TRIMS))
    trimmed: str = "odd"

    def __post_init__(self):
        self.delay = np.asarray(self.delay, dtype=float)
        self.trim = np.asarray(self.trim, dtype=float)
        if set(self.sample) != set(SAMPLERS):
            raise ModelError("the strobe path needs the sampling instants of the even and odd samplers")
        if self.delay.shape != (CODES,) or self.trim.shape != (TRIMS,):
            raise ModelError(f"the strobe path needs {CODES} delays and {TRIMS} trim shifts")
        if not (np.all(np.isfinite(self.delay)) and np.all(np.isfinite(self.trim))):
            raise ModelError("a strobe delay or trim shift is not finite")
        if self.trimmed not in SAMPLERS:
            raise ModelError("the trimmed sampler must be even or odd")

    def edge(self, sampler, code, trim=MIDDLE_TRIM):
        shift = self.trim[trim] if sampler == self.trimmed else 0.0
        return self.sample[sampler] + self.delay[code] + shift


def offset(path, sampler, code, trim, centre, ui, skew=0.0):
    """Signed distance of a sampling edge from the eye centre, folded into one UI."""
    return float(wrap(path.edge(sampler, code, trim) + skew - centre, ui))


def passes(path, sampler, code, trim, centre, width, ui, skew=0.0):
    """True when the sampling edge lies inside the eye: |wrap(edge + skew - centre)| <= width / 2."""
    return abs(offset(path, sampler, code, trim, centre, ui, skew)) <= width / 2


def windows(passing):
    """Runs of passing codes as (first, last) pairs."""
    passing = np.asarray(passing, dtype=bool)
    edges = np.diff(np.concatenate([[0], passing.astype(int), [0]]))
    return list(zip(np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0] - 1))


def train(path, centre, width, ui):
    """Delay code and trim that centre both samplers in the eye.

    For each trim the codes at which both samplers pass are collected, and the trim whose widest
    common window is widest wins (the nearer to the middle code on a tie). The delay code is the middle of
    that window, the lower one of two. Returns (code, trim, window), or None when no code passes.
    """
    best = None
    for trim in sorted(range(TRIMS), key=lambda value: abs(value - MIDDLE_TRIM)):
        common = [all(passes(path, sampler, code, trim, centre, width, ui) for sampler in SAMPLERS)
                  for code in range(CODES)]
        for first, last in windows(common):
            if best is None or last - first > best[2][1] - best[2][0]:
                best = (int(first + last) // 2, trim, (int(first), int(last)))
    return best


def trained_margins(path, code, trim, centre, width, ui):
    """Distance from each sampling edge to the near and far eye edges, in seconds, per sampler.

    left = width/2 + e and right = width/2 - e, with e the edge's offset from the centre.
    """
    result = {}
    for sampler in SAMPLERS:
        error = offset(path, sampler, code, trim, centre, ui)
        result[sampler] = (width / 2 + error, width / 2 - error)
    return result
