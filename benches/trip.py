"""Trip point of the front end's first buffer stage, from a DC sweep of rx_frontend_buffer."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).parent))
import simulate  # noqa: E402

STEP_V = 0.5e-3
RAIL_MARGIN_V = 0.01


class TripError(ValueError):
    pass


def corner_volts():
    """VDD and VDDQ of the corner that signoff set in the environment."""
    try:
        return float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VDDQ"])
    except KeyError as missing:
        raise TripError(f"{missing.args[0]} is not set; run the bench through signoff") from None
    except ValueError as error:
        raise TripError(f"a corner supply is not a number: {error}") from None


def trip_from_sweep(inp, out, supply=None):
    """Input voltage where OUT falls through its own mid-level, (max(OUT) + min(OUT)) / 2.

    The transfer curve must be falling and cross the mid-level exactly once, and the swing
    must be at least 100 mV, or the sweep did not reach both ends of the stage. Given SUPPLY,
    an output more than 10 mV outside 0 to SUPPLY is refused as a false operating point.
    """
    inp = np.asarray(inp, dtype=float)
    out = np.asarray(out, dtype=float)
    if inp.ndim != 1 or inp.shape != out.shape or inp.size < 3:
        raise TripError("a transfer curve needs matching input and output arrays of three points or more")
    if not (np.all(np.isfinite(inp)) and np.all(np.isfinite(out))):
        raise TripError("the transfer curve holds a value that is not finite")
    if np.any(np.diff(inp) <= 0):
        raise TripError("the sweep input must rise monotonically")
    if out.max() - out.min() < 0.1:
        raise TripError(f"the output swings only {1e3 * (out.max() - out.min()):.1f} mV over the sweep")
    if supply is not None and (out.max() > supply + RAIL_MARGIN_V or out.min() < -RAIL_MARGIN_V):
        raise TripError(f"the output reaches {1e3 * out.min():.1f} to {1e3 * out.max():.1f} mV, outside the "
                        f"0 to {1e3 * supply:.0f} mV supplies, so the sweep followed a false operating point")
    if out[0] < out[-1]:
        raise TripError("the transfer curve rises; the first stage must invert")
    mid = (out.max() + out.min()) / 2
    above = out > mid
    index = np.nonzero(above[:-1] != above[1:])[0]
    if index.size != 1:
        raise TripError(f"the output crosses its mid-level {index.size} times")
    i = index[0]
    return float(inp[i] + (mid - out[i]) / (out[i + 1] - out[i]) * (inp[i + 1] - inp[i]))


def sweep_deck(offsets, vdd, vddq):
    """One DC sweep with a copy of the stage for each (dvtn, dvtp) pair, all on one input."""
    lines = ["* rx_frontend_buffer transfer curves", simulate.header_and_netlist(),
             f"vsupply vdd 0 {vdd}", f"vsupplyq vddq 0 {vddq}", "vinput in 0 0"]
    for index, (dvtn, dvtp) in enumerate(offsets):
        lines.append(f"xstage{index} in out{index} vdd vddq 0 rx_frontend_buffer dvtn={dvtn:.6g} dvtp={dvtp:.6g}")
    # Sweep downwards: started at 0 V, the operating point of a large deck sometimes lands on a
    # false solution, which then follows the input for part of the sweep. Every output is set
    # low for the first point, because at ff, 105 C and VDD 0.665 V the plain inverter's first
    # point still landed on one (out0 50 mV above the input, a drain node at -16 kV).
    lines.append(".nodeset " + " ".join(f"v(out{index})=0" for index in range(len(offsets))))
    lines += [".options savecurrents=0", f".dc vinput {vdd} 0 {-STEP_V}",
              ".control", "set num_threads=1", ".endc", ".end", ""]
    return "\n".join(lines)


def trip_points(offsets, name="trip"):
    """Trip points in volts of copies of the first stage with the given (dvtn, dvtp) offsets."""
    offsets = list(offsets)
    if not offsets:
        raise TripError("no stage to sweep")
    vdd, vddq = corner_volts()
    _, raw = simulate.run(sweep_deck(offsets, vdd, vddq), name)
    plot = simulate.read_raw(raw)[0]
    sweep = plot.get("v(in)", plot.get("v-sweep"))
    if sweep is None:
        raise TripError(f"{name}: the raw file holds no sweep vector")
    order = np.argsort(np.real(sweep))
    trips = []
    for index in range(len(offsets)):
        key = f"v(out{index})"
        if key not in plot:
            raise TripError(f"{name}: the raw file holds no {key}")
        trips.append(trip_from_sweep(np.real(sweep)[order], np.real(plot[key])[order], vdd))
    return np.array(trips)


# Ordinary inverter with the same trip point as the first stage at tt, to show how a VDD-referred stage moves
PLAIN_INVERTER = """.subckt trip_plain_inverter in out vdd vddq vss
Nup out in vdd vdd pmos_lvt l=20n nfin=12
Ndn out in vss vss nmos_sram l=20n nfin=4
.ends"""


def plain_inverter_trip(name="trip_plain"):
    """Trip point in volts of an ordinary VDD-to-VSS inverter that trips 145 mV above VDDQ at tt."""
    vdd, vddq = corner_volts()
    deck = sweep_deck([(0.0, 0.0)], vdd, vddq).replace(
        "rx_frontend_buffer dvtn=0 dvtp=0", "trip_plain_inverter").replace(".options", PLAIN_INVERTER + "\n.options")
    _, raw = simulate.run(deck, name)
    plot = simulate.read_raw(raw)[0]
    if "v(out0)" not in plot or "v(in)" not in plot:
        raise TripError(f"{name}: the raw file lacks the sweep or its output")
    order = np.argsort(np.real(plot["v(in)"]))
    return trip_from_sweep(np.real(plot["v(in)"])[order], np.real(plot["v(out0)"])[order], vdd)


def trip_point(name="trip", dvtn=0.0, dvtp=0.0):
    """Trip point in volts of the first buffer stage at the corner in the environment.

    It is the buf_in voltage at which the output of rx_frontend_buffer, swept at DC between 0
    and VDD in 0.5 mV steps with VDDQ applied, falls through its own mid-level (the average of
    its highest and lowest values over the sweep). The output is unloaded, since a DC sweep sees
    no gate. DVTN and DVTP are threshold offsets in volts on the stage's NMOS and PMOS.
    """
    return float(trip_points([(dvtn, dvtp)], name)[0])
