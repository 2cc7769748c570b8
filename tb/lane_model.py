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

    def __init__(self, params, dead_lanes=(), shift_ps=0.0):
        self.params = params
        self.timing = params["timing"]
        self.ui = float(params["ui_ps"])
        self.dead = set(dead_lanes)
        self.shift_ps = shift_ps

    def moved(self, shift_ps=0.0, dead_lanes=None):
        """The same lane with its eye SHIFT_PS later (negative: earlier) than this one's, and
        optionally other dead lanes; a drift of the strobe path looks the same to the samplers."""
        dead = self.dead if dead_lanes is None else dead_lanes
        return Lane(self.params, dead, self.shift_ps + shift_ps)

    @property
    def untrimmed(self):
        return "even" if self.timing["trimmed"] == "odd" else "odd"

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
        offset = wrap(self.instant(lane, sampler, code, dtrim) - self.centre_ps, self.ui)
        return abs(offset) <= width / 2

    @property
    def centre_ps(self):
        return self.timing["eye_centre_ps"] + self.shift_ps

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

    def window_centre_ps(self, sampler, dtrim, lanes, near):
        """Delay in ps at the centre of the span that every lane in LANES passes on SAMPLER at
        DTRIM, taken in the UI nearest NEAR."""
        t = self.timing
        skews = [t["lane_skew_ps"][l] for l in lanes]
        centre = self.centre_ps - t["sample_ps"][sampler] - (min(skews) + max(skews)) / 2
        if sampler == t["trimmed"]:
            centre -= t["dtrim_ps"][dtrim]
        return centre + round((near - centre) / self.ui) * self.ui

    def centre_gap_ps(self, dtrim, code):
        """Distance in ps between the trimmed and untrimmed sampling instants, each taken against
        its own eye centre, at CODE and DTRIM (lane 0)."""
        gaps = [wrap(self.instant(0, s, code, dtrim) - self.centre_ps, self.ui) for s in SAMPLERS]
        return abs(gaps[0] - gaps[1])


def run_at(bits, code):
    """Run of True in BITS that holds CODE, as (first, last), or None when CODE fails."""
    bits = list(bits)
    if not bits[code]:
        return None
    first, last = code, code
    while first > 0 and bits[first - 1]:
        first -= 1
    while last < len(bits) - 1 and bits[last + 1]:
        last += 1
    return first, last


def whole_runs(bits):
    """Every run of True in BITS that touches neither end, as (first, last), lowest first."""
    bits = list(bits)
    runs, start = [], None
    for index, bit in enumerate(bits + [False]):
        if bit and start is None:
            start = index
        elif not bit and start is not None:
            if start > 0 and index < len(bits):
                runs.append((start, index - 1))
            start = None
    return runs


def lowest_near_widest(bits):
    """Lowest whole run whose length is within one of the widest whole run's, or None."""
    runs = whole_runs(bits)
    if not runs:
        return None
    longest = max(last - first + 1 for first, last in runs)
    return next(run for run in runs if run[1] - run[0] + 1 >= longest - 1)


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


class Training:
    """The steps of brolane_strobe_train, replayed on a Lane, so that the bench knows the codes,
    trims and windows the logic must reach.

    The full training sweeps the delay code down from the last code at the middle trim, flags
    lanes without a whole run on either sampler, and keeps the lowest common run of the
    untrimmed sampler that is within one code of the widest. At that run's first code the
    trim walks to the trimmed sampler's lower edge, and at its last code to the upper edge; the
    trim between the two is kept. The window around the run's centre is then found by walking
    out one code at a time, and the code goes to its centre. A retrain is that last walk alone,
    from the present code."""

    def __init__(self, lane):
        self.lane = lane
        self.trimmed = lane.timing["trimmed"]
        self.untrimmed = lane.untrimmed
        self.measures = 0

    def bits(self, code, dtrim, sampler, lanes):
        self.measures += 1
        return all(self.lane.passes(l, sampler, code, dtrim) for l in lanes)

    def lane_passes(self, code, dtrim):
        self.measures += 1
        return {(l, s): self.lane.passes(l, s, code, dtrim) for l in range(LANES) for s in SAMPLERS}

    def sweep(self, live):
        """One sweep down at the middle trim: the lanes that lack a whole run on a sampler, and
        the kept common run of the untrimmed sampler with what the trimmed one did near it."""
        lane, middle = self.lane, DTRIM_MID
        flags = {l for l in range(LANES)
                 if any(not whole_runs([lane.passes(l, s, c, middle) for c in range(CODES)]) for s in SAMPLERS)}
        self.measures += CODES
        untrim = [all(lane.passes(l, self.untrimmed, c, middle) for l in live) for c in range(CODES)]
        trim = [all(lane.passes(l, self.trimmed, c, middle) for l in live) for c in range(CODES)]
        kept = lowest_near_widest(untrim)
        if kept is None:
            return flags, None
        first, last = kept
        above = [c for c in range(last + 1, CODES) if trim[c]]
        below = [c for c in range(first) if trim[c]]
        return flags, {
            "first": first, "last": last, "trim_first": trim[first], "trim_last": trim[last],
            "above": above[0] - last if above else None, "below": first - below[-1] if below else None,
        }

    def lower_edge(self, kept, live):
        """Trim at which the trimmed sampler starts to pass at the run's first code."""
        code = kept["first"]
        down = kept["trim_first"] or (not kept["trim_last"] and kept["below"] is not None and
                                      (kept["above"] is None or kept["below"] < kept["above"]))
        dtrim, seen = DTRIM_MID, False
        while True:
            passes = self.bits(code, dtrim, self.trimmed, live)
            if down:
                if passes:
                    seen = True
                elif seen:
                    return dtrim + 1
                if dtrim == 0:
                    return 0
                dtrim -= 1
            else:
                if passes or dtrim == DTRIMS - 1:
                    return dtrim
                dtrim += 1

    def upper_edge(self, kept, live, lower):
        """Trim at which the trimmed sampler stops passing at the run's last code."""
        code, dtrim = kept["last"], lower
        up = self.bits(code, dtrim, self.trimmed, live)
        while True:
            if up:
                if dtrim == DTRIMS - 1:
                    return dtrim
                dtrim += 1
                if not self.bits(code, dtrim, self.trimmed, live):
                    return dtrim - 1
            else:
                if dtrim == 0:
                    return lower
                dtrim -= 1
                if self.bits(code, dtrim, self.trimmed, live):
                    return dtrim

    def walk_out(self, code, dtrim, live):
        """Windows around CODE at DTRIM: the common run of both samplers and every live lane's
        own runs, or an error ("none" when CODE fails, "line_end" when the common run reaches
        code 0 or the last code)."""
        passes = self.lane_passes(code, dtrim)
        windows = {(l, s): (code, code) if passes[l, s] else None for l in live for s in SAMPLERS}
        if not all(passes[l, s] for l in live for s in SAMPLERS):
            return None, windows, "none"
        common = [code, code]
        for step, index, end in ((1, 1, CODES - 1), (-1, 0, 0)):
            open_lanes = {key for key in windows if windows[key] is not None}
            common_open = True
            at = code
            while common_open or open_lanes:
                if at == end:
                    if common_open:
                        return None, windows, "line_end"
                    break
                at += step
                passes = self.lane_passes(at, dtrim)
                for key in list(open_lanes):
                    if passes[key]:
                        first, last = windows[key]
                        windows[key] = (first, at) if index else (at, last)
                    else:
                        open_lanes.discard(key)
                if common_open:
                    if all(passes[l, s] for l in live for s in SAMPLERS):
                        common[index] = at
                    else:
                        common_open = False
        return tuple(common), windows, None

    def train(self):
        """Full training: returns a dict of flags, error, dtrim, code, the trim edges, the
        common window and every lane's windows."""
        live = list(range(LANES))
        flags, kept = self.sweep(live)
        if flags and len(flags) < LANES:
            live = [l for l in range(LANES) if l not in flags]
            flags, kept = self.sweep(live)
        result = {"flags": flags, "error": None, "dtrim": DTRIM_MID, "code": None, "edges": None,
                  "kept": kept, "common": None, "windows": {}}
        if len(flags) == LANES or kept is None:
            result["error"] = "no_window"
            return result
        lower = self.lower_edge(kept, live)
        upper = self.upper_edge(kept, live, lower)
        dtrim = (lower + upper) // 2
        start = kept["first"] + (kept["last"] - kept["first"]) // 2
        common, windows, error = self.walk_out(start, dtrim, live)
        result.update(dtrim=dtrim, edges=(lower, upper), windows=windows)
        if error:
            result["error"] = "no_window"
            return result
        result.update(common=common, code=common[0] + (common[1] - common[0]) // 2)
        return result

    def retrain(self, code, dtrim, flags=()):
        """Retrain from CODE at DTRIM: the new code, or the old one and the error."""
        live = [l for l in range(LANES) if l not in flags]
        common, windows, error = self.walk_out(code, dtrim, live)
        if error:
            return {"code": code, "error": error, "common": None, "windows": windows}
        return {"code": common[0] + (common[1] - common[0]) // 2, "error": None, "common": common,
                "windows": windows}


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
