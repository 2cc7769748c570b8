"""The brolane IBIS file: its columns, writer and reader, and the behavioural subcircuit of one column.

The behavioural buffer is the usual two-waveform form. The current out of the pin is

    i(V, t) = Ku(t) Iup(V) + Kd(t) Idown(V) + Igc(V) + Ipc(V) - C_comp dV/dt

and at each time of an edge the two waveforms, into 50 ohm to ground and to VDDQ, give two
equations for the two switching coefficients Ku and Kd. A bit stream then gets the sum of one
coefficient step per transition, so an edge that starts before the last one has settled is
still handled.
"""

import math
import re
from dataclasses import dataclass, fields

import numpy as np

CORNERS = ("tt", "ss", "ff")                     # typ, min, max
MODEL_NAME = "brolane_dq_tx"
FILE_NAME = "brolane.ibs"
FIXTURE_OHM = 50.0
SIGNIFICANT = 4
END_LIMIT = 0.05

# Table grids. I-V tables run from -VDDQ to 2 VDDQ of the highest corner, under IBIS's 100 rows.
IV_VOLTS = np.round(np.arange(-0.32, 0.6401, 0.01), 3)
WAVE_PS = 200
WAVE_STEP_PS = 0.5


def wave_times():
    """The V-t tables' time grid in seconds."""
    return np.arange(0, WAVE_PS + WAVE_STEP_PS / 2, WAVE_STEP_PS) * 1e-12


class IbisError(ValueError):
    pass


# Columns

IV_KEYS = ("pulldown", "pullup", "gnd_clamp", "power_clamp")
WAVE_KEYS = ("rise_gnd", "rise_vddq", "fall_gnd", "fall_vddq")


@dataclass
class Column:
    """One corner's data: currents into the pin in A on IV_VOLTS (pull-up and POWER clamp at
    VDDQ minus the table voltage), pad voltages in V on wave_times(), capacitances in F."""

    corner: str
    vdd: float
    vddq: float
    temp: float
    pu_code: int
    pd_code: int
    pulldown: np.ndarray
    pullup: np.ndarray
    gnd_clamp: np.ndarray
    power_clamp: np.ndarray
    c_comp: float
    rise_gnd: np.ndarray
    rise_vddq: np.ndarray
    fall_gnd: np.ndarray
    fall_vddq: np.ndarray
    c_driver: float = math.nan
    c_pad: float = math.nan

    @classmethod
    def from_dict(cls, values):
        try:
            kwargs = {}
            for field in fields(cls):
                if field.name not in values:
                    if field.name in ("c_driver", "c_pad"):
                        continue
                    raise IbisError(f"a column lacks {field.name}")
                value = values[field.name]
                if field.name in IV_KEYS + WAVE_KEYS:
                    value = np.asarray(value, dtype=float)
                elif field.name in ("pu_code", "pd_code"):
                    value = int(value)
                elif field.name != "corner":
                    value = float(value)
                kwargs[field.name] = value
        except (TypeError, ValueError) as error:
            raise IbisError(f"a column holds a garbled value: {error}") from None
        return cls(**kwargs)

    def to_dict(self):
        return {field.name: (getattr(self, field.name).tolist() if isinstance(getattr(self, field.name), np.ndarray)
                             else getattr(self, field.name)) for field in fields(self)}

    def check(self):
        if self.corner not in CORNERS:
            raise IbisError(f"corner {self.corner!r} is none of {', '.join(CORNERS)}")
        for key in IV_KEYS:
            if getattr(self, key).shape != IV_VOLTS.shape:
                raise IbisError(f"{key} holds {getattr(self, key).size} points, not {IV_VOLTS.size}")
        for key in WAVE_KEYS:
            if getattr(self, key).shape != wave_times().shape:
                raise IbisError(f"{key} holds {getattr(self, key).size} points, not {wave_times().size}")
        for key in IV_KEYS + WAVE_KEYS:
            if not np.all(np.isfinite(getattr(self, key))):
                raise IbisError(f"{key} holds a value that is not finite")
        if not (self.vddq > 0 and self.c_comp > 0):
            raise IbisError("VDDQ and C_comp must be positive")
        # The driver must pull each way at mid-swing, and each edge must go its own way
        middle = np.interp(self.vddq / 2, IV_VOLTS, self.pulldown)
        upper = np.interp(self.vddq / 2, IV_VOLTS, self.pullup)
        if not (middle > 0 and upper < 0):
            raise IbisError("the pull-down must sink and the pull-up source current at mid-swing")
        for key in ("rise_gnd", "rise_vddq"):
            if not getattr(self, key)[-1] > getattr(self, key)[0]:
                raise IbisError(f"{key} does not rise")
        for key in ("fall_gnd", "fall_vddq"):
            if not getattr(self, key)[-1] < getattr(self, key)[0]:
                raise IbisError(f"{key} does not fall")
        return self

    def ramp(self):
        """(dV, dt) of the 20 to 80 % part of the rise into 50 ohm to ground and the fall into 50 ohm to VDDQ."""
        return {"rise": transition(wave_times(), self.rise_gnd), "fall": transition(wave_times(), self.fall_vddq)}

    def resistance(self):
        """Pull-up and pull-down resistance at mid-swing, from the tables (ohm)."""
        half = self.vddq / 2
        up = -np.interp(half, IV_VOLTS, self.pullup)
        down = np.interp(half, IV_VOLTS, self.pulldown)
        return half / up, half / down


def transition(time, volts):
    """Swing between the first and last value taken 20 to 80 %, and the time it takes, as (dV, dt)."""
    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    start, end = volts[0], volts[-1]
    if time.shape != volts.shape or time.size < 3 or start == end:
        raise IbisError("a transition needs a waveform that moves")
    low, high = start + 0.2 * (end - start), start + 0.8 * (end - start)
    sign = 1 if end > start else -1
    moments = []
    for level in (low, high):
        beyond = np.nonzero(sign * (volts - level) >= 0)[0]
        index = beyond[0]
        if index == 0:
            raise IbisError("the waveform starts past its 20 % point")
        before = index - 1
        moments.append(time[before] + (level - volts[before]) / (volts[index] - volts[before]) * (time[index] - time[before]))
    return abs(high - low), moments[1] - moments[0]


# Rounding

def rounded(value):
    """VALUE to SIGNIFICANT figures, as the file writes it."""
    return float(f"{value:.{SIGNIFICANT - 1}e}")


def number(value):
    return f"{value:.{SIGNIFICANT - 1}e}"


def within_rounding(written, fresh):
    """True where a written value lies within one unit of its last figure of the fresh one."""
    written, fresh = np.asarray(written, dtype=float), np.asarray(fresh, dtype=float)
    if written.shape != fresh.shape:
        raise IbisError(f"{written.size} written values against {fresh.size} fresh ones")
    size = np.maximum(np.abs(written), np.abs(fresh))
    unit = np.where(size > 0, 10.0 ** (np.floor(np.log10(np.where(size > 0, size, 1.0))) - (SIGNIFICANT - 1)), 0.0)
    return np.abs(written - fresh) <= unit * (1 + 1e-9)


def differences(written, fresh):
    """Names of the tables and values of WRITTEN that differ from FRESH by more than the rounding."""
    found = []
    for key in IV_KEYS + WAVE_KEYS + ("c_comp",):
        a, b = getattr(written, key), getattr(fresh, key)
        if np.shape(a) != np.shape(b):
            found.append(f"{key} has {np.size(a)} points against {np.size(b)}")
            continue
        good = within_rounding(a, b)
        if not np.all(good):
            index = int(np.argmin(good)) if np.ndim(good) else 0
            found.append(f"{key}: {np.count_nonzero(~np.atleast_1d(good))} values off, first "
                         f"{np.atleast_1d(a)[index]:.4g} written against {np.atleast_1d(b)[index]:.4g}")
    for key in ("vddq", "temp"):
        if abs(getattr(written, key) - getattr(fresh, key)) > 1e-6:
            found.append(f"{key}: {getattr(written, key)} written against {getattr(fresh, key)}")
    return found


# Writer

def _table(header, rows):
    lines = [header]
    for row in rows:
        lines.append(" ".join(f"{cell:>10}" for cell in row))
    return lines


def write_file(columns, generator="ibis/gen.py", command="make ibis"):
    """The IBIS file text from the tt, ss and ff columns, in that order."""
    columns = [column.check() for column in columns]
    if [column.corner for column in columns] != list(CORNERS):
        raise IbisError(f"the columns must be {', '.join(CORNERS)} in that order")
    typ, low, high = columns
    ramps = [column.ramp() for column in columns]

    lines = ["[IBIS Ver]      5.0", f"[File Name]     {FILE_NAME}", "[File Rev]      1.0",
             f"[Source]        Generated by {generator} ({command}) from ngspice runs of",
             "                tx_predriver, tx_driver and pad_esd on the ASAP7 predictive",
             "                FinFET models, one corner a column.",
             "[Notes]         Columns: typ is the tt corner, min ss, max ff, each at its own",
             "                VDD, VDDQ and temperature and at the driver codes that the",
             "                calibration found there:"]
    for label, column in zip(("typ", "min", "max"), columns):
        lines.append(f"                {label} {column.corner}: VDD {column.vdd:.3f} V, VDDQ {column.vddq:.3f} V, "
                     f"{column.temp:g} C, pu {column.pu_code}, pd {column.pd_code}.")
    lines += ["                Every current, voltage, capacitance and ramp figure is",
              f"                rounded to {SIGNIFICANT} significant figures. Table voltages",
              "                and times lie exactly on their grids.",
              "                The pin is the die pad: no package or bump is included, so",
              "                R_pkg, L_pkg and C_pkg are zero.",
              "                Pullup and Pulldown hold the driver alone. The clamps are the",
              "                pad's ESD devices: POWER Clamp is the device from the pad to",
              "                VDDQ and GND Clamp the rest, both over the whole range.",
              "                Time zero of every waveform is the start of a 15 ps edge",
              "                at the predriver input through 100 ohm, so the predriver",
              "                delay is included. The predriver runs from VDD, which the",
              "                model does not carry.",
              "[Disclaimer]    A pre-layout model of a predictive kit. It is not silicon.",
              "[Component]     brolane_tx",
              "[Manufacturer]  brolane",
              "[Package]",
              "| variable       typ        min        max",
              "R_pkg            0.0        0.0        0.0",
              "L_pkg            0.0        0.0        0.0",
              "C_pkg            0.0        0.0        0.0",
              "[Pin]   signal_name   model_name",
              f"1       dq            {MODEL_NAME}",
              "",
              f"[Model]         {MODEL_NAME}",
              "Model_type      Output",
              "Polarity        Non-Inverting",
              "C_comp          " + "  ".join(number(column.c_comp) for column in columns),
              "",
              "| variable       typ        min        max",
              "[Temperature Range]  " + "  ".join(f"{column.temp:.1f}" for column in columns),
              "[Voltage Range]      " + "  ".join(f"{column.vddq:.3f}" for column in columns),
              ""]
    header = "|  voltage     I(typ)     I(min)     I(max)"
    for keyword, key in (("[Pulldown]", "pulldown"), ("[Pullup]", "pullup"),
                         ("[GND Clamp]", "gnd_clamp"), ("[POWER Clamp]", "power_clamp")):
        lines.append(keyword)
        rows = [[f"{volts:.3f}", *(number(getattr(column, key)[index]) for column in columns)]
                for index, volts in enumerate(IV_VOLTS)]
        lines += _table(header, rows) + [""]
    lines += ["[Ramp]", "| variable       typ                  min                  max", f"R_load = {FIXTURE_OHM:g}"]
    for edge, label in (("rise", "dV/dt_r"), ("fall", "dV/dt_f")):
        lines.append(f"{label:<9}" + "  ".join(f"{number(ramp[edge][0])}/{number(ramp[edge][1])}" for ramp in ramps))
    lines.append("")
    for keyword, edge in (("[Rising Waveform]", "rise"), ("[Falling Waveform]", "fall")):
        for fixture in ("gnd", "vddq"):
            lines += [keyword, f"R_fixture = {FIXTURE_OHM:g}"]
            for suffix, column in (("", typ), ("_min", low), ("_max", high)):
                lines.append(f"V_fixture{suffix} = {column.vddq if fixture == 'vddq' else 0.0:.3f}")
            rows = [[number(moment), *(number(getattr(column, f"{edge}_{fixture}")[index]) for column in columns)]
                    for index, moment in enumerate(wave_times())]
            lines += _table("|    time     V(typ)     V(min)     V(max)", rows) + [""]
    lines += ["[End]", ""]
    return "\n".join(lines)


# Reader

KEYWORD = re.compile(r"^\[([^\]]+)\]\s*(.*)$")


def _blocks(text):
    """(keyword, argument, body lines) of every keyword, comments and blank lines removed."""
    blocks = []
    for line in text.splitlines():
        line = line.split("|", 1)[0].rstrip()
        if not line.strip():
            continue
        found = KEYWORD.match(line)
        if found:
            blocks.append((found.group(1).strip().lower().replace("_", " "), found.group(2).strip(), []))
        elif blocks:
            blocks[-1][2].append(line.strip())
        else:
            raise IbisError(f"text before the first keyword: {line.strip()!r}")
    return blocks


def _numbers(words, count, where):
    if len(words) != count:
        raise IbisError(f"{where}: {len(words)} values where {count} belong")
    try:
        return [float(word) for word in words]
    except ValueError:
        raise IbisError(f"{where}: a value is not a number: {' '.join(words)}") from None


def _rows(body, where):
    table = np.array([_numbers(line.split(), 4, where) for line in body if "=" not in line])
    if table.size == 0:
        raise IbisError(f"{where} holds no rows")
    return table


def read_column(text, corner):
    """The column of CORNER (tt, ss or ff) of an IBIS file written by write_file()."""
    if corner not in CORNERS:
        raise IbisError(f"corner {corner!r} is none of {', '.join(CORNERS)}")
    index = CORNERS.index(corner)
    blocks = _blocks(text)
    names = [name for name, _, _ in blocks]
    if "end" not in names:
        raise IbisError("the file has no [End]")
    if names.count("model") != 1:
        raise IbisError(f"the file holds {names.count('model')} [Model] sections, not 1")
    values = {"corner": corner, "pu_code": -1, "pd_code": -1}
    waves = {}
    in_model = False
    for name, argument, body in blocks:
        if name == "model":
            in_model = argument == MODEL_NAME
            if not in_model:
                raise IbisError(f"the model is {argument!r}, not {MODEL_NAME}")
            for line in body:
                words = line.split()
                if words and words[0].lower() == "c_comp":
                    values["c_comp"] = _numbers(words[1:], 3, "C_comp")[index]
            continue
        if not in_model:
            continue
        where = f"[{name}]"
        if name == "temperature range":
            values["temp"] = _numbers(argument.split(), 3, where)[index]
        elif name == "voltage range":
            values["vddq"] = _numbers(argument.split(), 3, where)[index]
        elif name in ("pulldown", "pullup", "gnd clamp", "power clamp"):
            table = _rows(body, where)
            if table.shape[0] != IV_VOLTS.size or not np.allclose(table[:, 0], IV_VOLTS, atol=1e-9):
                raise IbisError(f"{where} is not on the table grid")
            values[name.replace(" ", "_")] = table[:, 1 + index]
        elif name in ("rising waveform", "falling waveform"):
            settings = {}
            for line in body:
                if "=" in line:
                    key, _, value = line.partition("=")
                    settings[key.strip().lower()] = _numbers(value.split(), 1, where)[0]
            suffix = ("", "_min", "_max")[index]
            if settings.get("r_fixture") != FIXTURE_OHM or f"v_fixture{suffix}" not in settings:
                raise IbisError(f"{where} lacks a 50 ohm fixture and its voltage")
            table = _rows(body, where)
            if table.shape[0] != wave_times().size or not np.allclose(table[:, 0], wave_times(), rtol=0, atol=1e-16):
                raise IbisError(f"{where} is not on the time grid")
            fixture = "gnd" if settings[f"v_fixture{suffix}"] == 0 else "vddq"
            key = f"{'rise' if name.startswith('rising') else 'fall'}_{fixture}"
            if key in waves:
                raise IbisError(f"{where} into the {fixture} fixture appears twice")
            waves[key] = (settings[f"v_fixture{suffix}"], table[:, 1 + index])
    for key, (fixture_volts, wave) in waves.items():
        values[key] = wave
        if key.endswith("vddq") and abs(fixture_volts - values.get("vddq", math.nan)) > 1e-6:
            raise IbisError(f"the VDDQ fixture of {key} is not at the voltage range")
    for notes_name, argument, body in blocks:
        if notes_name == "notes":
            for line in [argument, *body]:
                found = re.search(rf"\b{corner}: VDD ([0-9.]+) V, VDDQ [0-9.]+ V, \S+ C, pu (\d+), pd (\d+)\.", line)
                if found:
                    values["vdd"] = float(found.group(1))
                    values["pu_code"], values["pd_code"] = int(found.group(2)), int(found.group(3))
    if "vdd" not in values:
        values["vdd"] = math.nan
    column = Column.from_dict(values)
    return column.check()


# Switching coefficients

def out_current(column, key, pin):
    """Current out of the pin of one table at pin voltages PIN."""
    volts = column.vddq - np.asarray(pin) if key in ("pullup", "power_clamp") else np.asarray(pin)
    return -np.interp(volts, IV_VOLTS, getattr(column, key))


def static_current(column, pin):
    return out_current(column, "gnd_clamp", pin) + out_current(column, "power_clamp", pin)


def coefficients(column, edge):
    """Ku and Kd of an edge ('rise' or 'fall') on wave_times(), from the two fixtures' waveforms.

    At each time the driver's current into fixture f is (V - Vf)/R + C_comp dV/dt, and it is
    Ku Iup(V) + Kd Idown(V) + clamps(V), so the two fixtures give two linear equations.
    """
    time = wave_times()
    rows, right = [], []
    for fixture, fixture_volts in (("gnd", 0.0), ("vddq", column.vddq)):
        volts = getattr(column, f"{edge}_{fixture}")
        load = (volts - fixture_volts) / FIXTURE_OHM + column.c_comp * np.gradient(volts, time)
        rows.append((out_current(column, "pullup", volts), out_current(column, "pulldown", volts)))
        right.append(load - static_current(column, volts))
    (a, b), (c, d) = rows
    determinant = a * d - b * c
    if np.any(np.abs(determinant) <= 1e-12 * np.max(np.abs(determinant))):
        raise IbisError(f"the {edge} waveforms leave the coefficients undetermined at some time")
    up = (right[0] * d - b * right[1]) / determinant
    down = (a * right[1] - c * right[0]) / determinant
    return up, down


def normalised(up, down, edge):
    """Coefficient steps of an edge that end exactly at +1 or -1 (rise: Ku 0 to 1, Kd 1 to 0).

    Returns the steps and how far the raw coefficients' ends lay from 0 and 1."""
    sign = 1.0 if edge == "rise" else -1.0
    steps, worst = [], 0.0
    for values, direction, start in ((up, sign, 0.5 - sign / 2), (down, -sign, 0.5 + sign / 2)):
        values = np.asarray(values, dtype=float)
        span = values[-1] - values[0]
        if not direction * span > 0:
            raise IbisError(f"a {edge} coefficient moves the wrong way")
        worst = max(worst, abs(values[0] - start), abs(values[-1] - (start + direction)))
        steps.append((values - values[0]) / abs(span))
    return steps[0], steps[1], worst


def edge_steps(column):
    """{'rise': (dKu, dKd), 'fall': (dKu, dKd)} on wave_times(), and the worst raw end error.

    A raw coefficient that settles more than END_LIMIT from 0 or 1 means that the waveforms'
    settled levels do not sit on the I-V tables, and the column is refused."""
    steps, worst = {}, 0.0
    for edge in ("rise", "fall"):
        up, down, error = normalised(*coefficients(column, edge), edge)
        steps[edge] = (up, down)
        worst = max(worst, error)
    if worst > END_LIMIT:
        raise IbisError(f"a switching coefficient settles {worst:.3f} away from 0 or 1")
    return steps, worst


def stream_coefficients(steps, edges, first_level, grid):
    """Ku and Kd on GRID (s) for transitions starting at EDGES (s), alternating from FIRST_LEVEL."""
    grid = np.asarray(grid, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size and np.any(np.diff(edges) <= 0):
        raise IbisError("the edges must come in order")
    up = np.full(grid.shape, float(first_level))
    down = np.full(grid.shape, 1.0 - first_level)
    time = wave_times()
    level = first_level
    for moment in edges:
        edge = "rise" if level == 0 else "fall"
        shifted = grid - moment
        inside = shifted >= 0
        for values, step in zip((up, down), steps[edge]):
            values[inside] += np.interp(shifted[inside], time, step)
        level = 1 - level
    return up, down


def pwl_points(grid, values, tolerance=2e-3):
    """(time, value) pairs of a waveform with the points dropped that a straight line restores."""
    grid, values = np.asarray(grid, dtype=float), np.asarray(values, dtype=float)
    keep = [0]
    for index in range(1, grid.size - 1):
        start = keep[-1]
        span = grid[index + 1] - grid[start]
        line = values[start] + (values[index + 1] - values[start]) * (grid[start + 1:index + 1] - grid[start]) / span
        if np.max(np.abs(line - values[start + 1:index + 1])) > tolerance:
            keep.append(index)
    keep.append(grid.size - 1)
    return [(grid[index], values[index]) for index in keep]


def _function(key, column):
    """The table as an ngspice pwl() of v(pad), current out of the pin, pin voltage rising."""
    volts = column.vddq - IV_VOLTS if key in ("pullup", "power_clamp") else IV_VOLTS
    current = -getattr(column, key)
    order = np.argsort(volts)
    pairs = ", ".join(f"{volts[index]:.4f},{current[index]:.6e}" for index in order)
    return f"pwl(v(pad), {pairs})"


def subcircuit(column, name="ibis_buffer"):
    """The behavioural buffer: pad, and the coefficient nodes ku and kd as ports."""
    lines = [f".subckt {name} pad ku kd",
             f"Bup 0 pad I = v(ku) * {_function('pullup', column)}",
             f"Bdown 0 pad I = v(kd) * {_function('pulldown', column)}",
             f"Bclamp 0 pad I = {_function('gnd_clamp', column)} + {_function('power_clamp', column)}",
             f"Ccomp pad 0 {column.c_comp:.6e}",
             f".ends {name}"]
    return lines
