"""IBIS bench: the corner's column built afresh against the committed file, the parser check, and
the eye of the behavioural IBIS buffer against the transistors on the same line and receiver."""

import importlib.util
import json
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "ibis"))

import ibis_model  # noqa: E402
import lane  # noqa: E402
import linkmodel  # noqa: E402
import measure  # noqa: E402
import simulate  # noqa: E402
from trip import TripError, trip_point  # noqa: E402

_SPEC = importlib.util.spec_from_file_location("ibis_gen", ROOT / "ibis" / "gen.py")
gen = importlib.util.module_from_spec(_SPEC)
_SPEC.loader.exec_module(gen)

IBIS_FILE = ROOT / "ibis" / ibis_model.FILE_NAME

# Eye decks: idle low through reset, then 127 bits of PRBS7
BITS = 127
FIRST_BIT_PS = 750.0
TAIL_UI = 3
STEP_PS = linkmodel.STEP_PS
COEFFICIENT_STEP_PS = 1.0
LATENCY_SLOTS = 8            # the eye's first bit is looked for this many UI after its launch
NEIGHBOUR_HOLD_OHM = 50      # a quiet neighbour's driver holding its line low


class IbisBenchError(RuntimeError):
    pass


# Eye measurement

def stream_eye(time, value, bits, launch, ui, level, slots=LATENCY_SLOTS):
    """Height and width of the eye of BITS in a waveform, with the latency found from the data.

    Bit k is taken to occupy [first + k ui, first + (k+1) ui), and first is tried at LAUNCH and
    at each of the next SLOTS - 1 UI. The placement with the largest height (lowest one less
    highest zero at the best phase, the first bit not judged) is kept. The width is the widest
    gap between the phases of the crossings of LEVEL over those bits. Returns (height, width,
    first); a closed eye gives a negative height and the width of whatever gap is left.
    """
    bits = np.asarray(bits, dtype=int)
    if bits.size < 3 or ui <= 0 or slots < 1:
        raise measure.MeasureError("the eye needs three bits or more, a positive UI and a slot")
    best = None
    for slot in range(slots):
        first = launch + slot * ui
        if first + bits.size * ui > time[-1]:
            break
        height = lane.eye_height(time, value, bits, first, ui)
        if best is None or height > best[0]:
            best = (height, first)
    if best is None:
        raise measure.MeasureError("the bits do not fit inside the run")
    height, first = best
    edges = measure.crossings(time, value, level)
    edges = edges[(edges > first + ui) & (edges < first + bits.size * ui)]
    width = measure.eye_width(edges, ui) if edges.size >= 2 else 0.0
    return float(height), float(width), float(first)


# Decks

def bit_edges(bits, ui_ps):
    """Start times (ps) of the serial source's edges for BITS, the line idle low before them."""
    levels = np.concatenate([[0], np.asarray(bits, dtype=int)])
    return [FIRST_BIT_PS + index * ui_ps for index in range(len(bits)) if levels[index + 1] != levels[index]]


def eye_deck(kind, bits, ui_ps, codes=None, column=None):
    """The victim driven by the transistors ('transistor', at CODES) or by the IBIS buffer of
    COLUMN ('ibis'), through channel_coupled into pad_esd and rx_frontend. Both neighbours are
    quiet, held low through 50 ohm at the near end, with pad_esd at both ends."""
    edges = bit_edges(bits, ui_ps)
    stop = FIRST_BIT_PS + (len(bits) + TAIL_UI) * ui_ps
    lines = [f"* eye of 127 bits of PRBS7, {kind} driver", simulate.header_and_netlist(),
             f'.include "{ROOT}/channel/channel.sp"', *linkmodel.supplies()]
    if kind == "transistor":
        pu_code, pd_code = codes
        lines += [f'.include "{ROOT}/circuits/top/tx_lane.sp"', *linkmodel.code_sources(pu_code, pd_code),
                  *linkmodel.source("vic", edges),
                  f"xvic vic_ser {linkmodel.CODE_PORTS} vic_pad vdd vddq 0 tx_neighbour"]
    elif kind == "ibis":
        steps, _ = ibis_model.edge_steps(column)
        grid = np.arange(0, stop + COEFFICIENT_STEP_PS / 2, COEFFICIENT_STEP_PS) * 1e-12
        up, down = ibis_model.stream_coefficients(steps, np.array(edges) * 1e-12, 0, grid)
        lines += ibis_model.subcircuit(column)
        for node, values in (("ku", up), ("kd", down)):
            points = " ".join(f"{moment * 1e12:.3f}p {value:.6f}" for moment, value in ibis_model.pwl_points(grid, values))
            lines.append(f"v{node} {node} 0 pwl({points})")
        lines.append("xvic vic_pad ku kd ibis_buffer")
    else:
        raise IbisBenchError(f"no eye deck of kind {kind!r}")
    for index in range(2):
        lines += [f"rnb{index}_hold nb{index}_pad 0 {NEIGHBOUR_HOLD_OHM}", f"xnb{index}_near nb{index}_pad vddq 0 pad_esd",
                  f"xnb{index}_far nb{index}_far vddq 0 pad_esd"]
    lines += ["xline nb0_pad vic_pad nb1_pad nb0_far vic_far nb1_far channel_coupled",
              "xvic_esd vic_far vddq 0 pad_esd", "xvic_fe vic_far rst vic_out vdd vddq 0 rx_frontend",
              ".options method=gear maxord=2 reltol=1e-3 rshunt=1e10",
              f".tran 1p {stop:.0f}p 0 {STEP_PS}p uic",
              ".save v(vic_pad) v(vic_far) v(xvic_fe.buf_in) v(vic_out)",
              ".control", "set num_threads=1", ".endc", ".end", ""]
    return "\n".join(lines)


def run_eye(kind, bits, ui_ps, trip, vddq, **deck_arguments):
    _, raw = linkmodel.run_transient(eye_deck(kind, bits, ui_ps, **deck_arguments), f"eye_{kind}")
    plot = simulate.read_raw(raw)[-1]
    for key in ("v(vic_far)", "v(xvic_fe.buf_in)"):
        if key not in plot:
            raise IbisBenchError(f"the {kind} eye run saved no {key}")
    time, ui = plot["time"], ui_ps * 1e-12
    launch = FIRST_BIT_PS * 1e-12
    buf_in = stream_eye(time, plot["v(xvic_fe.buf_in)"], bits, launch, ui, trip)
    pad = stream_eye(time, plot["v(vic_far)"], bits, launch, ui, vddq / 2)
    return {"buf_in": buf_in, "pad": pad}


# Parser

def parser_loaded(text):
    """1 when pyibis-ami's parser loads TEXT and its model holds typ, min and max; else 0, with the reason printed."""
    try:
        from pyibisami.ibis.parser import parse_ibis_file
    except ImportError as error:
        print(f"ibis: pyibis-ami is not installed ({error})")
        return 0
    message, found = parse_ibis_file(text)
    if message != "Success!":
        print(f"ibis: the parser refused the file: {message}")
        return 0
    model = found.get("models", {}).get(ibis_model.MODEL_NAME)
    if model is None:
        print(f"ibis: the parser found no model {ibis_model.MODEL_NAME}")
        return 0
    missing = []
    for name in ("c_comp", "vrange", "trange"):
        values = getattr(model, name, None)
        if not isinstance(values, list) or len(values) != 3 or len(set(values)) != 3:
            missing.append(name)
    curves = getattr(getattr(model, "_iv_data", None), "curves", {})
    for key in ibis_model.IV_KEYS:
        curve = curves.get(key)
        if curve is None or not all(np.all(np.isfinite(getattr(curve, f"i_{corner}"))) for corner in ("typ", "min", "max")) \
                or np.array_equal(curve.i_min, curve.i_typ) or np.array_equal(curve.i_max, curve.i_typ):
            missing.append(key)
    if getattr(model, "zout", None) is None or getattr(model, "slew", None) is None:
        missing.append("output impedance or slew")
    for warning in found.get("warnings", []):
        print(f"ibis: parser warning: {warning}")
    if missing:
        print(f"ibis: the parsed model lacks distinct typ, min and max values of {', '.join(missing)}")
        return 0
    return 1


# Bench

def body():
    corner = simulate.corner()
    if corner.name not in ibis_model.CORNERS:
        raise IbisBenchError(f"the IBIS file has columns for {', '.join(ibis_model.CORNERS)} only, not {corner.name}")
    folder = simulate.run_folder()
    figures = {}

    started = simulate.cpu_seconds()
    fresh, calibration_cpu = gen.measure_column(corner)
    (folder / "column.json").write_text(json.dumps(fresh.to_dict(), indent=1))
    figures["column_cpu_s"] = simulate.cpu_seconds() - started
    figures["calibration_cpu_s"] = calibration_cpu

    # The committed file against the fresh column
    if not IBIS_FILE.is_file():
        raise IbisBenchError(f"{IBIS_FILE.relative_to(ROOT)} is missing; make ibis writes it")
    text = IBIS_FILE.read_text()
    written = ibis_model.read_column(text, corner.name)
    found = ibis_model.differences(written, fresh)
    if (written.pu_code, written.pd_code) != (fresh.pu_code, fresh.pd_code):
        found.append(f"codes pu {written.pu_code}, pd {written.pd_code} written against {fresh.pu_code}, {fresh.pd_code}")
    if found:
        for line in found:
            print(f"ibis: {line}")
        raise IbisBenchError(f"the {corner.name} column of {IBIS_FILE.relative_to(ROOT)} differs from the transistors "
                             f"by more than its rounding in {len(found)} places; run make ibis")
    figures["parser_loaded"] = parser_loaded(text)

    up, down = written.resistance()
    ramp = written.ramp()
    steps, end_error = ibis_model.edge_steps(written)
    figures.update({"pu_code": written.pu_code, "pd_code": written.pd_code, "pullup_ohm": up, "pulldown_ohm": down,
                    "c_comp_ff": written.c_comp * 1e15, "c_driver_ff": fresh.c_driver * 1e15, "c_pad_ff": fresh.c_pad * 1e15,
                    "ramp_rise_v_per_ns": ramp["rise"][0] / ramp["rise"][1] * 1e-9,
                    "ramp_fall_v_per_ns": ramp["fall"][0] / ramp["fall"][1] * 1e-9,
                    "coefficient_end_error": end_error})

    # Both eye decks, one after the other so the bench holds one ngspice run at a time
    bits = measure.prbs7(BITS)
    ui_ps = corner.ui * 1e12
    trip = trip_point()
    before = simulate.cpu_seconds()
    eyes = {"transistor": run_eye("transistor", bits, ui_ps, trip, corner.vddq, codes=(written.pu_code, written.pd_code)),
            "ibis": run_eye("ibis", bits, ui_ps, trip, corner.vddq, column=written)}
    figures["eye_cpu_s"] = simulate.cpu_seconds() - before
    figures["trip_mv"] = trip * 1e3

    for kind, eye in eyes.items():
        for place, (height, width, first) in eye.items():
            figures[f"{kind}_{place}_height_mv"] = height * 1e3
            figures[f"{kind}_{place}_width_ui"] = width / corner.ui
        figures[f"{kind}_latency_ps"] = (eye["buf_in"][2] - FIRST_BIT_PS * 1e-12) * 1e12
    for place in ("buf_in", "pad"):
        for index, name in ((0, "height"), (1, "width")):
            reference, model = eyes["transistor"][place][index], eyes["ibis"][place][index]
            key = f"{name}_error_pct" if place == "buf_in" else f"pad_{name}_error_pct"
            if reference > 0:
                figures[key] = lane.percent_error(model, reference)
            else:
                print(f"ibis: the transistor eye at {place} has no {name}, so the IBIS eye cannot be compared there")
    print("ibis: the error rows compare the eyes at BUF_IN; the pad_ figures are the same comparison at the RX pad")
    return figures


def main():
    simulate.bench_main("ibis", body, errors=(RuntimeError, ibis_model.IbisError, TripError, measure.MeasureError,
                                              ImportError, OSError))


if __name__ == "__main__":
    main()
