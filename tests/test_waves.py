import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import simulate  # noqa: E402
import waves  # noqa: E402
from measure import crossings  # noqa: E402


def run(tmp_path, lines, stop_ps=400.0):
    deck = "\n".join(["* waves test", ".param vdd=0.7"] + lines +
                     ["Rp p 0 1k", "Rb b 0 1k", f".tran 0.1p {stop_ps}p 0 0.5p", ".end", ""])
    _, raw = simulate.run(deck, "waves", folder=tmp_path)
    plot = simulate.read_raw(raw)[-1]
    return plot["time"] * 1e12, np.real(plot["v(p)"]), np.real(plot["v(b)"])


# clock

def test_clock_matches_pulse_at_every_time_point(tmp_path):
    time, pulse, clock = run(tmp_path, ["Vp p 0 pulse({vdd} 0 5p 12p 12p 50.5p 125p)",
                                        waves.clock("b", "b", "{vdd}", 5.0, 12.0, 50.5, 125.0)])
    assert np.max(np.abs(pulse - clock)) < 1e-6


def test_clock_edges_fall_first_and_land_where_asked(tmp_path):
    time, _, clock = run(tmp_path, ["Vp p 0 0", waves.clock("b", "b", "{vdd}", 50.0, 10.0, 40.0, 125.0)])
    falls = crossings(time, clock, 0.35, -1)
    rises = crossings(time, clock, 0.35, +1)
    assert falls[:3] == pytest.approx([55.0, 180.0, 305.0], abs=0.01)
    assert rises[:3] == pytest.approx([105.0, 230.0, 355.0], abs=0.01)
    assert clock[time < 50.0] == pytest.approx(0.7)


def test_clock_refuses_edges_that_do_not_fit():
    with pytest.raises(ValueError):
        waves.clock("b", "b", "{vdd}", 5.0, 40.0, 50.0, 125.0)
    with pytest.raises(ValueError):
        waves.clock("b", "b", "{vdd}", 5.0, 0.0, 50.0, 125.0)


# ramps

def test_ramps_match_pwl_and_hold_the_last_level(tmp_path):
    points = [(0.0, "0"), (100.0, "0"), (115.0, "{vdd}"), (250.0, "{vdd}"), (260.0, "0.2")]
    time, pulse, ramp = run(tmp_path, ["Vp p 0 pwl(0 0 100p 0 115p {vdd} 250p {vdd} 260p 0.2)",
                                       waves.ramps("b", "b", points)])
    assert np.max(np.abs(pulse - ramp)) < 1e-6
    assert ramp[time > 300.0] == pytest.approx(0.2)
    assert crossings(time, ramp, 0.35, +1) == pytest.approx([107.5], abs=0.01)


def test_ramps_refuse_points_out_of_order():
    with pytest.raises(ValueError):
        waves.ramps("b", "b", [])
    with pytest.raises(ValueError):
        waves.ramps("b", "b", [(0.0, "0"), (20.0, "1"), (20.0, "0")])
    with pytest.raises(ValueError):
        waves.ramps("b", "b", [(-1.0, "0"), (20.0, "1")])
    assert waves.ramps("b", "b", [(0.0, "{vdd}")]) == "Bb b 0 V = {vdd}"
