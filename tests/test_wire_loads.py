"""Every local net of our subcircuits carries its wire load."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import wire_loads  # noqa: E402

LOAD = "{0.15f*wire_scale*cap_scale}"

INVERTER = f"""
.subckt inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=1
Np y a vdd vdd pmos_rvt l=20n nfin=1
Cy y vss {LOAD}
.ends
"""


def missing(text):
    return wire_loads.unloaded(wire_loads.subcircuits([INVERTER, text]))


def test_every_circuit_of_the_lane_is_loaded():
    paths = sorted((ROOT / "circuits").glob("*.sp")) + sorted((ROOT / "circuits" / "top").glob("*.sp"))
    assert len(paths) > 10
    assert wire_loads.unloaded(wire_loads.subcircuits(p.read_text() for p in paths)) == []


def test_an_internal_net_without_a_load_is_found():
    text = f"""
.subckt pair a y vdd vss
Nn1 mid a vss vss nmos_rvt l=20n nfin=1
Np1 mid a vdd vdd pmos_rvt l=20n nfin=1
Nn2 y mid vss vss nmos_rvt l=20n nfin=1
Np2 y mid vdd vdd pmos_rvt l=20n nfin=1
Cy y vss {LOAD}
.ends
"""
    assert missing(text) == [("pair", "mid")]


def test_a_load_inside_a_child_counts_only_on_its_output():
    # mid is the child's output and loaded there; in2 reaches only the child's input
    text = """
.subckt chain a y vdd vss
X1 a mid vdd vss inv
X2 mid y vdd vss inv
Rin a in2 1k
X3 in2 out3 vdd vss inv
.ends
"""
    assert missing(text) == [("chain", "in2")]


def test_a_load_that_does_not_scale_with_the_wires_is_not_a_wire_load():
    text = """
.subckt fixed a y vdd vss
X1 a mid vdd vss inv
X2 mid y vdd vss inv
Cfixed inner vss {0.15f*cap_scale}
Rinner mid inner 1k
.ends
"""
    assert missing(text) == [("fixed", "inner")]


def test_an_unknown_subcircuit_fails():
    with pytest.raises(wire_loads.NetlistError):
        missing(".subckt top a vdd vss\nX1 a b vdd vss nothing\n.ends\n")


def test_an_unclosed_subcircuit_fails():
    with pytest.raises(wire_loads.NetlistError):
        wire_loads.subcircuits([".subckt open a vdd vss\nNn a a vss vss nmos_rvt l=20n nfin=1\n"])
