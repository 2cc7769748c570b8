#!/usr/bin/env python3
"""IBIS file of the TX from the ibis bench's columns: python3 ibis/gen.py TT.json SS.json FF.json"""

import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(Path(__file__).parent))

import driver  # noqa: E402
import ibis_model  # noqa: E402
import linkmodel  # noqa: E402
import simulate  # noqa: E402

# I-V sweep of the pin, a 5 mV grid that holds every table point at every corner's VDDQ
SWEEP_START_V = -0.36
SWEEP_STOP_V = 0.70
SWEEP_STEP_V = 0.005

# V-t decks: the edge leaves the serial source at EDGE_START_PS and the table starts there
EDGE_START_PS = 50.0
SIMULATION_STEP_PS = 0.5

# Small-signal pad admittance
AC_POINTS = "dec 20 0.1g 8g"


class GenerationError(RuntimeError):
    pass


def _deck(title, body, control):
    lines = [f"* {title}", simulate.header_and_netlist(), *body, ".control", "set num_threads=1", *control,
             ".endc", ".end", ""]
    return "\n".join(lines)


# I-V tables

def iv_deck(corner, pu_code, pd_code, raw_name):
    """Driver high and low without pad_esd, and pad_esd alone, each pin on one swept source.

    The pad_esd copy takes its vddq through a sense source, so the POWER clamp (the device from
    the pad to vddq) and the GND clamp (the rest) are read apart.
    """
    body = ["Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}", "Vss vss 0 0", "Vsweep sweep 0 0"]
    body += driver.dut("hi", corner.vdd, pu_code, pd_code, corner.vdd, esd=False)
    body += driver.dut("lo", 0.0, pu_code, pd_code, corner.vdd, esd=False)
    body += ["Vsense_hi sweep pad_hi 0", "Vsense_lo sweep pad_lo 0",
             "Vsense_esd sweep pad_esd 0", "Vsense_rail vddq vddq_esd 0", "Xesd pad_esd vddq_esd vss pad_esd"]
    control = [f"dc vsweep {SWEEP_START_V} {SWEEP_STOP_V} {SWEEP_STEP_V}",
               f"write {raw_name} v(sweep) i(vsense_hi) i(vsense_lo) i(vsense_esd) i(vsense_rail)"]
    return _deck("ibis I-V tables", body, control)


def iv_tables(corner, pu_code, pd_code):
    """Currents into the pin on the table grid: pull-up, pull-down, GND clamp and POWER clamp.

    Pull-up and POWER clamp are read at the pin voltage VDDQ minus the table voltage.
    """
    folder = simulate.run_folder()
    raw = folder / "ibis_iv_sweep.raw"
    raw.unlink(missing_ok=True)
    simulate.run(iv_deck(corner, pu_code, pd_code, raw.name), "ibis_iv")
    plots = [plot for plot in simulate.read_raw(raw) if "i(vsense_hi)" in plot]
    if len(plots) != 1:
        raise GenerationError(f"the I-V run wrote {len(plots)} sweeps, not 1")
    plot = plots[0]
    pin = np.real(plot["v(sweep)"])
    into = {key: np.real(plot[f"i(vsense_{key})"]) for key in ("hi", "lo", "esd", "rail")}
    # The sense source in the rail carries what the POWER clamp takes from vddq, which leaves at the pin
    power = -into["rail"]
    ground = into["esd"] - power
    grid = ibis_model.IV_VOLTS
    vddq = corner.vddq
    for at in (grid, vddq - grid):
        if at.min() < pin.min() - 1e-9 or at.max() > pin.max() + 1e-9:
            raise GenerationError("the I-V sweep does not cover the table grid")
    return {"pullup": np.interp(vddq - grid, pin, into["hi"]),
            "pulldown": np.interp(grid, pin, into["lo"]),
            "gnd_clamp": np.interp(grid, pin, ground),
            "power_clamp": np.interp(vddq - grid, pin, power)}


# C_comp

def pad_capacitance(corner, pu_code, pd_code):
    """C_comp and its parts: the mean of Im(Y)/omega over 0.1 to 8 GHz at the pad biased at
    VDDQ/2, averaged over driving high and low, and pad_esd alone."""
    body = ["Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}", "Vss vss 0 0"]
    cases = {"hi": corner.vdd, "lo": 0.0}
    for tag, data in cases.items():
        body += driver.dut(tag, data, pu_code, pd_code, corner.vdd, esd=False)
        body += [f"Vport_{tag} port_{tag} 0 dc {corner.vddq / 2} ac 1", f"Vsense_{tag} port_{tag} pad_{tag} 0"]
    body += [f"Vport_esd port_esd 0 dc {corner.vddq / 2} ac 1", "Vsense_esd port_esd pad_esd 0",
             "Xesd pad_esd vddq vss pad_esd"]
    _, raw = simulate.run(_deck("ibis pad capacitance", [*body, f".ac {AC_POINTS}"], []), "ibis_ac")
    plot = simulate.read_raw(raw)[-1]
    frequency = np.real(plot["frequency"])
    values = {}
    for tag in (*cases, "esd"):
        current, volts = plot[f"i(vsense_{tag})"], plot[f"v(pad_{tag})"]
        values[tag] = float(np.mean((current / volts).imag / (2 * np.pi * frequency)))
    driver_part = (values["hi"] + values["lo"]) / 2
    if not (driver_part > 0 and values["esd"] > 0):
        raise GenerationError("the pad admittance is not capacitive")
    return {"c_comp": driver_part + values["esd"], "c_driver": driver_part, "c_pad": values["esd"]}


# V-t waveforms

def waveform_deck(pu_code, pd_code):
    """Four copies of predriver, driver and pad_esd, each switched once into its own fixture."""
    lines = ["Vdd vdd 0 {vdd}", "Vddq vddq 0 {vddq}", *linkmodel.code_sources(pu_code, pd_code)]
    for edge, first_level in (("rise", 0), ("fall", 1)):
        for fixture, rail in (("gnd", "0"), ("vddq", "vddq")):
            name = f"{edge}_{fixture}"
            lines += linkmodel.source(name, [EDGE_START_PS], first_level)
            lines.append(f"x{name} {name}_ser {linkmodel.CODE_PORTS} pad_{name} vdd vddq 0 tx_neighbour")
            lines.append(f"rfix_{name} pad_{name} {rail} {ibis_model.FIXTURE_OHM}")
    stop = EDGE_START_PS + ibis_model.WAVE_PS
    lines += [".options method=gear maxord=2 reltol=1e-3",
              f".tran {SIMULATION_STEP_PS}p {stop:.0f}p 0 {SIMULATION_STEP_PS}p",
              ".save " + " ".join(f"v(pad_{edge}_{fixture})" for edge in ("rise", "fall") for fixture in ("gnd", "vddq"))]
    return lines


def waveforms(pu_code, pd_code):
    """Pad voltage into 50 ohm to ground and to VDDQ after each edge, on the table's time grid."""
    lines = ["* ibis V-t waveforms", simulate.header_and_netlist(), f'.include "{ROOT}/circuits/top/tx_lane.sp"',
             *waveform_deck(pu_code, pd_code), ".control", "set num_threads=1", ".endc", ".end", ""]
    _, raw = simulate.run("\n".join(lines), "ibis_vt")
    plot = simulate.read_raw(raw)[-1]
    time = np.real(plot["time"]) * 1e12 - EDGE_START_PS
    grid = ibis_model.wave_times() * 1e12
    result = {}
    for edge in ("rise", "fall"):
        for fixture in ("gnd", "vddq"):
            key = f"v(pad_{edge}_{fixture})"
            if key not in plot:
                raise GenerationError(f"the V-t run saved no {key}")
            result[f"{edge}_{fixture}"] = np.interp(grid, time, np.real(plot[key]))
    return result


# One column

def measure_column(corner):
    """Every table of one corner's column, from transistors, at the driver codes calibration finds."""
    started = simulate.cpu_seconds()
    pu_code, pd_code, _, how = linkmodel.calibrate(corner)
    calibration_cpu = simulate.cpu_seconds() - started
    print(f"ibis: calibration ({how}) gave pu {pu_code}, pd {pd_code} in {calibration_cpu:.1f} CPU s")
    column = {"corner": corner.name, "vdd": corner.vdd, "vddq": corner.vddq, "temp": corner.temp,
              "pu_code": pu_code, "pd_code": pd_code}
    column.update(iv_tables(corner, pu_code, pd_code))
    column.update(pad_capacitance(corner, pu_code, pd_code))
    column.update(waveforms(pu_code, pd_code))
    column = ibis_model.Column.from_dict(column)
    column.check()
    return column, calibration_cpu


# The file

def main(argv=None):
    parser = argparse.ArgumentParser(description="write the brolane IBIS file from the tt, ss and ff columns")
    parser.add_argument("columns", nargs=3, metavar="COLUMN", help="column.json of the ibis bench at tt, ss and ff")
    parser.add_argument("-o", "--output", default=str(ROOT / "ibis" / "brolane.ibs"))
    args = parser.parse_args(argv)
    columns = []
    for path, expected in zip(args.columns, ibis_model.CORNERS):
        column = ibis_model.Column.from_dict(json.loads(Path(path).read_text()))
        if column.corner != expected:
            sys.exit(f"{path} holds the {column.corner} column, but the {expected} column goes there")
        column.check()
        columns.append(column)
    Path(args.output).write_text(ibis_model.write_file(columns))
    print(f"wrote {args.output}")


if __name__ == "__main__":
    main()
