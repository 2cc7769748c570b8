"""The lane and the ZQ comparator as the logic bench sees them, from one corner's parameter file."""

import json
import math
from pathlib import Path

LANES = 9
CODES = 80
DTRIMS = 64
DTRIM_MID = 32
OS_CODES = 256
SAMPLERS = ("even", "odd")


class ParameterError(ValueError):
    pass


def load(path):
    """Read a corner parameter file and check the fields the bench uses."""
    try:
        params = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ParameterError(f"{path}: {error}") from None
    try:
        zq, timing = params["zq"], params["timing"]
        lengths = {
            "pullup_ohm": (zq["pullup_ohm"], 64),
            "pulldown_ohm": (zq["pulldown_ohm"], 64),
            "trim_mv": (zq["trim_mv"], OS_CODES),
            "delay_ps": (timing["delay_ps"], CODES),
            "dtrim_ps": (timing["dtrim_ps"], DTRIMS),
            "lane_skew_ps": (timing["lane_skew_ps"], LANES),
        }
        for name, (values, count) in lengths.items():
            if len(values) != count or not all(isinstance(v, (int, float)) for v in values):
                raise ParameterError(f"{path}: {name} must hold {count} numbers")
        for key in ("vddq", "rzq_ohm", "comparator_offset_mv"):
            float(zq[key])
        for key in ("ui_ps",):
            float(params[key])
        for key in ("eye_centre_ps", "eye_width_ps"):
            float(timing[key])
        float(timing["sample_ps"]["even"])
        float(timing["sample_ps"]["odd"])
        if timing["trimmed"] not in SAMPLERS:
            raise ParameterError(f"{path}: trimmed must be 'even' or 'odd'")
    except (KeyError, TypeError) as error:
        raise ParameterError(f"{path}: missing or malformed field {error}") from None
    return params


def wrap(value, ui):
    return (value + ui / 2) % ui - ui / 2


class Lane:
    """Pass rule of every sampler: the sampling instant must sit within half the eye width of the
    eye centre, folded into one UI. dead_lanes have an eye width of 0."""

    def __init__(self, params, dead_lanes=()):
        self.params = params
        self.timing = params["timing"]
        self.ui = float(params["ui_ps"])
        self.dead = set(dead_lanes)

    def instant(self, lane, sampler, code, dtrim):
        t = self.timing
        time = t["sample_ps"][sampler] + t["delay_ps"][code] + t["lane_skew_ps"][lane]
        if sampler == t["trimmed"]:
            time += t["dtrim_ps"][dtrim]
        return time

    def passes(self, lane, sampler, code, dtrim):
        width = 0.0 if lane in self.dead else self.timing["eye_width_ps"]
        if width <= 0:
            return False
        offset = wrap(self.instant(lane, sampler, code, dtrim) - self.timing["eye_centre_ps"], self.ui)
        return abs(offset) <= width / 2

    def table(self):
        """Entries of the bench's pass table, index code * DTRIMS + dtrim: bit l the even sampler of
        lane l, bit 9 + l the odd one."""
        entries = []
        for code in range(CODES):
            for dtrim in range(DTRIMS):
                word = 0
                for lane in range(LANES):
                    word |= self.passes(lane, "even", code, dtrim) << lane
                    word |= self.passes(lane, "odd", code, dtrim) << (LANES + lane)
                entries.append(word)
        return entries

    def windows(self, dtrim):
        """Widest run of passing codes of every lane and sampler, as (start, end) or None."""
        result = {}
        for lane in range(LANES):
            for sampler in SAMPLERS:
                result[lane, sampler] = widest([self.passes(lane, sampler, c, dtrim) for c in range(CODES)])
        return result

    def common(self, dtrim, lanes):
        """Widest run of codes that every lane in LANES passes on both samplers."""
        return widest([all(self.passes(l, s, c, dtrim) for l in lanes for s in SAMPLERS) for c in range(CODES)])

    def centre_gap_ps(self, dtrim, code):
        """Distance in ps between the trimmed and untrimmed sampling instants, each taken against
        its own eye centre, at CODE and DTRIM (lane 0)."""
        gaps = [wrap(self.instant(0, s, code, dtrim) - self.timing["eye_centre_ps"], self.ui) for s in SAMPLERS]
        return abs(gaps[0] - gaps[1])


def widest(bits):
    """Widest run of True in BITS as (start, end); a run that reaches either end of the range
    does not count, because its centre is unknown. The first of equal runs wins."""
    bits = list(bits)
    best, start = None, None
    for index, bit in enumerate(bits + [False]):
        if bit and start is None:
            start = index
        elif not bit and start is not None:
            whole = start > 0 and index < len(bits)
            if whole and (best is None or index - start > best[1] - best[0] + 1):
                best = (start, index - 1)
            start = None
    return best


class Comparator:
    """The ZQ comparator on the replica tables. A larger os_code raises the output; RZQ may be
    open (infinite) or shorted (zero)."""

    def __init__(self, params, offset_mv=None, rzq_ohm=None):
        zq = params["zq"]
        self.vddq = float(zq["vddq"])
        self.rzq = float(zq["rzq_ohm"]) if rzq_ohm is None else rzq_ohm
        self.pullup = zq["pullup_ohm"]
        self.pulldown = zq["pulldown_ohm"]
        self.trim = zq["trim_mv"]
        self.offset = float(zq["comparator_offset_mv"]) if offset_mv is None else offset_mv

    def inputs_mv(self, short, select, pu_code, pd_code):
        half = self.vddq / 2 * 1e3
        if short:
            return half, half
        if select == 0:
            if math.isinf(self.rzq):
                node = self.vddq
            else:
                node = self.vddq * self.rzq / (self.rzq + self.pullup[pu_code])
        else:
            node = self.vddq * self.pulldown[pd_code] / (self.pullup[pu_code] + self.pulldown[pd_code])
        return node * 1e3, half

    def decide(self, short, select, os_code, pu_code, pd_code):
        inp, inn = self.inputs_mv(short, select, pu_code, pd_code)
        return int(inp - inn + self.offset + self.trim[os_code] > 0)

    def search(self):
        """What a correct calibration returns: (os_code, pu_code, pd_code, error bits), each code
        the first that turns the comparator, an end of the range being an error."""

        def first(turns, count):
            for code in range(count):
                if turns(code):
                    return code
            return count

        os_code = first(lambda c: self.decide(1, 0, c, 0, 0), OS_CODES)
        if os_code in (0, OS_CODES - 1, OS_CODES):
            return os_code, None, None, 0b001
        pu_code = first(lambda c: self.decide(0, 0, os_code, c, 0), 64)
        if pu_code in (0, 63, 64):
            return os_code, pu_code, None, 0b010
        pd_code = first(lambda c: not self.decide(0, 1, os_code, pu_code, c), 64)
        if pd_code in (0, 63, 64):
            return os_code, pu_code, pd_code, 0b100
        return os_code, pu_code, pd_code, 0
