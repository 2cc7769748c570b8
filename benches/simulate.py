"""Run ngspice decks for the benches and read what they write."""

import contextlib
import os
import re
import subprocess
import sys
import threading
import time
from pathlib import Path

import numpy as np


class SimulationError(RuntimeError):
    pass


# Lines of an ngspice log that void the run. ASAP7 runs can abort with exit code 0.
FATAL = re.compile(
    r"^\s*(error\b(?!\s*=)|fatal\b)|simulation\(s\) aborted|timestep too small|"
    r"interrupted due to error|no such command|unable to open input file|"
    r"^\s*too (few|many) parameters for subcircuit|undefined parameter|"
    r"could not find a valid modelname|unknown subckt",
    re.IGNORECASE | re.MULTILINE,
)
FAILED_MEASURE = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas\w*\s+\w+\s+(\S+).*failed!)", re.IGNORECASE | re.MULTILINE)
MEASURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", re.MULTILINE)


class Corner(dict):
    """The corner that signoff set in the environment: vdd, temp and every corner parameter, as floats."""

    def __getattr__(self, name):
        try:
            return self[name]
        except KeyError:
            raise AttributeError(name) from None


# Progress of a long transient, read from its raw file while ngspice writes it
PROGRESS_POLL_S = 10
PROGRESS_STEPS = 10

CORNER_KEYS = ("vdd", "temp", "vddq", "res_scale", "cap_scale", "rzq", "wire_scale", "rate_gbps")


def corner(keys=CORNER_KEYS):
    """Read KEYS from SIGNOFF_<KEY>; a missing or garbled value is a SimulationError."""
    values = Corner(name=os.environ.get("SIGNOFF_CORNER", ""))
    for key in keys:
        text = os.environ.get(f"SIGNOFF_{key.upper()}")
        if text is None:
            raise SimulationError(f"SIGNOFF_{key.upper()} is not set; run the bench through signoff")
        try:
            values[key] = float(text)
        except ValueError:
            raise SimulationError(f"SIGNOFF_{key.upper()} is not a number: {text!r}") from None
    if "rate_gbps" in values:
        values["ui"] = 1e-9 / values["rate_gbps"]
    return values


def cpu_seconds():
    """CPU time of this process and of every simulator it has waited for."""
    used = os.times()
    return used.user + used.system + used.children_user + used.children_system


def bench_main(name, body, errors=()):
    """Run BODY as bench NAME: print its CPU time, and exit 1 with one line on any known error.

    BODY returns a dict of figures, printed as 'name = value' for signoff, or None when it
    printed its own.
    """
    wall = time.time()
    try:
        figures = body()
    except (SimulationError, KeyError, ValueError, *errors) as error:
        # The cause goes last, since signoff's summary quotes the last line
        print(f"{name}: {cpu_seconds():.1f} CPU s, {time.time() - wall:.0f} s wall", flush=True)
        print(f"{name} bench failed: {error}", file=sys.stderr, flush=True)
        sys.exit(1)
    for key, value in (figures or {}).items():
        print(f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}")
    print(f"cpu_s = {cpu_seconds():.1f}")
    print(f"{name}: {time.time() - wall:.0f} s wall")


@contextlib.contextmanager
def step(label):
    """Print LABEL as started and, if it ends without an error, as finished with its CPU seconds.

    The lines are flushed at once, so that a reader following command.log sees them as they come.
    """
    start = cpu_seconds()
    print(f"{label} started", flush=True)
    yield
    print(f"{label} finished, {cpu_seconds() - start:.1f} CPU s", flush=True)


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulationError("SIGNOFF_DIR is not set; run the bench through signoff")
    return Path(folder)


def header_and_netlist():
    """The corner's model header and the cells' netlist, as .include lines."""
    lines = []
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        path = os.environ.get(key)
        if not path or not Path(path).is_file():
            raise SimulationError(f"{key} is not set or names no file")
        lines.append(f'.include "{path}"')
    return "\n".join(lines)


def check_log(text, name="ngspice"):
    """Raise on any line that voids the run, and on a failed measure."""
    if not text.strip():
        raise SimulationError(f"{name}: the log is empty")
    fatal = FATAL.search(text)
    if fatal:
        line = text[text.rfind("\n", 0, fatal.start()) + 1:text.find("\n", fatal.end())]
        raise SimulationError(f"{name}: {line.strip()}")
    failed = [a or b for a, b in FAILED_MEASURE.findall(text)]
    if failed:
        raise SimulationError(f"{name}: measure {', '.join(failed)} failed")


def run(deck, name, folder=None, timeout_s=3600, progress=None):
    """Write DECK as NAME.sp, run it in batch mode with a raw file, and return (log text, raw path).

    PROGRESS, a label and the transient's stop time in s, prints the simulated time at every tenth
    of the run while ngspice runs.
    """
    folder = Path(folder) if folder else run_folder()
    folder.mkdir(parents=True, exist_ok=True)
    deck_path, raw_path, log_path = (folder / f"{name}{end}" for end in (".sp", ".raw", ".log"))
    deck_path.write_text(deck)
    raw_path.unlink(missing_ok=True)
    finished = threading.Event()
    watcher = threading.Thread(target=report_progress, args=(raw_path, *progress, finished), daemon=True) if progress else None
    if watcher:
        watcher.start()
    try:
        done = subprocess.run(["ngspice", "-b", "-r", raw_path.name, deck_path.name], cwd=folder,
                              capture_output=True, text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice ran past {timeout_s} s") from error
    finally:
        finished.set()
        if watcher:
            watcher.join()
    text = done.stdout + done.stderr
    log_path.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {done.returncode}; see {log_path}")
    check_log(text, name)
    if ".tran" in deck.lower() or ".dc" in deck.lower() or ".ac" in deck.lower():
        if not raw_path.is_file():
            raise SimulationError(f"{name}: ngspice wrote no raw file")
    return text, raw_path


def raw_time_reached(path):
    """Time in s of the last complete point of a binary raw file that ngspice may still be writing.

    None while the file or its first point is missing, and for an ASCII raw file. ngspice writes
    0 as the point count until the run ends, so the count comes from the file's size.
    """
    try:
        with open(path, "rb") as stream:
            head = stream.read(65536)
            start = head.find(b"\nBinary:\n")
            if start < 0:
                return None
            header = head[:start].decode("latin-1")
            count = re.search(r"^No\. Variables:\s*(\d+)", header, re.MULTILINE)
            declared = re.search(r"^No\. Points:\s*(\d+)", header, re.MULTILINE)
            if not count or int(count.group(1)) == 0:
                return None
            width = int(count.group(1)) * (2 if re.search(r"^Flags:.*complex", header, re.MULTILINE | re.IGNORECASE) else 1)
            start += len(b"\nBinary:\n")
            points = (os.fstat(stream.fileno()).st_size - start) // (8 * width)
            if declared and int(declared.group(1)) > 0:
                points = min(points, int(declared.group(1)))
            if points < 1:
                return None
            stream.seek(start + (points - 1) * 8 * width)
            last = stream.read(8)
    except OSError:
        return None
    if len(last) < 8:
        return None
    return abs(float(np.frombuffer(last, dtype="<f8")[0]))


def report_progress(raw_path, label, stop_s, finished):
    """Print LABEL's simulated time each time the raw file passes another tenth of STOP_S, until FINISHED is set."""
    started, reported = time.time(), 0
    while not finished.wait(PROGRESS_POLL_S):
        reached = raw_time_reached(raw_path)
        if reached is None:
            continue
        tenth = min(int(reached / stop_s * PROGRESS_STEPS), PROGRESS_STEPS)
        if tenth > reported:
            reported = tenth
            print(f"{label}: {reached * 1e9:.2f} of {stop_s * 1e9:.2f} ns simulated ({100 * reached / stop_s:.0f} %) "
                  f"after {(time.time() - started) / 60:.1f} min", flush=True)


def transient_ps(deck, name):
    """Run a transient DECK as NAME and return its last plot with time in ps."""
    _, raw = run(deck, name)
    plot = read_raw(raw)[-1]
    if "time" not in plot:
        raise SimulationError(f"{name}: the raw file holds no time vector")
    plot["time"] = plot["time"] * 1e12
    return plot


def measures(text):
    """Values printed as NAME = NUMBER in an ngspice log."""
    return {name.lower(): float(value) for name, value in MEASURE.findall(text)}


def read_raw(path):
    """Every plot of an ngspice raw file (binary or ASCII) as a list of {vector: array}."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path}: no raw file")
    data = path.read_bytes()
    plots, position = [], 0
    while position < len(data):
        plot, position = _read_plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise SimulationError(f"{path}: the raw file holds no plot")
    return plots


def _read_plot(data, position, path):
    names, complex_values, points, count = [], False, None, None
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise SimulationError(f"{path}: the raw file ends inside a header")
        line = data[position:end].decode("latin-1")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "flags":
            complex_values = "complex" in value.lower()
        elif key == "no. variables":
            count = int(value)
        elif key == "no. points":
            points = int(value)
        elif key == "variables":
            if count is None:
                raise SimulationError(f"{path}: the raw file names no variable count")
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise SimulationError(f"{path}: a garbled variable line in the raw file")
                names.append(fields[1].lower())
        elif key in ("binary", "values"):
            break
    if points is None or not names:
        raise SimulationError(f"{path}: the raw file header is incomplete")
    width = len(names) * (2 if complex_values else 1)
    if key == "binary":
        size = points * width * 8
        if position + size > len(data):
            raise SimulationError(f"{path}: the raw file is truncated ({len(data) - position} of {size} bytes)")
        table = np.frombuffer(data[position:position + size], dtype="<f8").reshape(points, width)
        position += size
    else:
        numbers = []
        text_end = data.find(b"Title:", position)
        body = data[position:text_end if text_end >= 0 else len(data)].decode("latin-1")
        for token in body.replace(",", " ").split():
            if "." in token or "e" in token.lower() or token.lstrip("-").isdigit():
                numbers.append(token)
        try:
            values = [float(token) for index, token in enumerate(numbers) if index % (width + 1) != 0]
        except ValueError as error:
            raise SimulationError(f"{path}: a garbled value in the raw file") from error
        if len(values) < points * width:
            raise SimulationError(f"{path}: the raw file is truncated")
        table = np.array(values[:points * width]).reshape(points, width)
        position = text_end if text_end >= 0 else len(data)
    if complex_values:
        table = table[:, 0::2] + 1j * table[:, 1::2]
    plot = {name: table[:, index] for index, name in enumerate(names)}
    if "time" in plot:
        time = np.real(plot["time"])
        if np.any(np.diff(time) < 0):
            raise SimulationError(f"{path}: time runs backwards in the raw file")
        plot["time"] = np.abs(time)
    return plot, position
