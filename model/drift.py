"""Supply and temperature steps that trained codes take, and the retrain interval that covers a drift rate."""

from dataclasses import dataclass

import numpy as np

from .pulse import ModelError
from .strobe import SAMPLERS

# Drift rates of the example for the ZQ calibration interval in the DDR3 SDRAM Standard (JESD79-3),
# notes to the timing parameters by speed bin, on the interval between ZQCS commands
VDD_RATE_MV_PER_S = 15.0
TEMP_RATE_C_PER_S = 1.0

# A step that shrinks no margin has no limit in a linear model, so it is printed as this
CEILING = 1000.0


@dataclass
class Moves:
    """How far each sampling edge and each end of the data eye moved after one step, in seconds (later is positive)."""

    even: float
    odd: float
    start: float
    stop: float

    def check(self):
        values = np.array([self.even, self.odd, self.start, self.stop], dtype=float)
        if not np.all(np.isfinite(values)):
            raise ModelError("a drift move is not finite")


def margins_after(margins, moves):
    """Left and right margins of each sampler after MOVES.

    left' = left + edge - start,   right' = right - edge + stop
    """
    moves.check()
    result = {}
    for sampler in SAMPLERS:
        left, right = margins[sampler]
        edge = getattr(moves, sampler)
        result[sampler] = (left + edge - moves.start, right - edge + moves.stop)
    return result


def tolerated_step(margins, moves, step, ceiling=CEILING):
    """The step, in the units and sign of STEP, that brings the first margin to zero.

    Each margin m changes by c over the measured STEP and is taken as linear in the step, so it
    reaches zero at m |STEP| / -c when c < 0. A margin that is already zero or less gives 0, and
    no shrinking margin gives CEILING.
    """
    if step == 0:
        raise ModelError("a drift step must not be zero")
    after = margins_after(margins, moves)
    limit = ceiling
    for sampler in SAMPLERS:
        for before, moved in zip(margins[sampler], after[sampler]):
            if before <= 0:
                return 0.0
            change = moved - before
            if change < 0:
                limit = min(limit, before * abs(step) / -change)
    return float(limit)


def retrain_interval(vdd_steps_mv, temp_steps_c, vdd_rate=VDD_RATE_MV_PER_S, temp_rate=TEMP_RATE_C_PER_S):
    """Longest time between retrains before drift at the given rates uses up a margin, in seconds.

    t = 1 / (rate_V / step_V + rate_T / step_T), with each step the smaller of up and down. Both
    drifts are added in their worse directions, as the standard adds the voltage and temperature
    terms, and a pair of steps that bind on different margins only makes this shorter than needed.
    """
    vdd_step, temp_step = min(vdd_steps_mv), min(temp_steps_c)
    if vdd_rate < 0 or temp_rate < 0:
        raise ModelError("drift rates must not be negative")
    if vdd_step <= 0 or temp_step <= 0:
        return 0.0
    return float(1.0 / (vdd_rate / vdd_step + temp_rate / temp_step))


def sensitivity(up, down, step):
    """Slope of a measured quantity through its values at +STEP and -STEP."""
    if step <= 0:
        raise ModelError("a drift step must be positive")
    return (up - down) / (2 * step)
