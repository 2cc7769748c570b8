import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import simulate  # noqa: E402


def raw_header(variables, points=0):
    lines = ["Title: * progress", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {variables}",
             f"No. Points: {points}       ", "Variables:"]
    lines += [f"\t{index}\t{'time' if index == 0 else f'v(n{index})'}\tvoltage" for index in range(variables)]
    return ("\n".join(lines) + "\nBinary:\n").encode()


def points(times, variables):
    table = np.zeros((len(times), variables))
    table[:, 0] = times
    table[:, 1:] = 0.3
    return table.astype("<f8").tobytes()


# Raw file while ngspice writes it

def test_time_reached_is_that_of_the_last_complete_point(tmp_path):
    raw = tmp_path / "lane.raw"
    raw.write_bytes(raw_header(3) + points([0.0, 1e-12, 2.5e-12, 4e-12], 3) + b"\x00" * 12)
    assert simulate.raw_time_reached(raw) == pytest.approx(4e-12)


def test_time_reached_stops_at_the_declared_points(tmp_path):
    raw = tmp_path / "lane.raw"
    raw.write_bytes(raw_header(2, points=2) + points([0.0, 1e-12], 2) + raw_header(2) + points([5e-12], 2))
    assert simulate.raw_time_reached(raw) == pytest.approx(1e-12)


def test_time_reached_before_the_first_point(tmp_path):
    raw = tmp_path / "lane.raw"
    assert simulate.raw_time_reached(raw) is None
    raw.write_bytes(raw_header(3)[:40])
    assert simulate.raw_time_reached(raw) is None
    raw.write_bytes(raw_header(3) + b"\x00" * 20)
    assert simulate.raw_time_reached(raw) is None


# Progress and step lines

class Polls:
    """Stands in for the finished event: COUNT polls time out, then the run is over."""

    def __init__(self, count):
        self.count = count

    def wait(self, _):
        self.count -= 1
        return self.count < 0


def test_progress_prints_each_tenth_once(monkeypatch, capsys):
    reached = iter([None, 0.5e-9, 1.6e-9, 1.7e-9, 5.2e-9, 10e-9])
    monkeypatch.setattr(simulate, "raw_time_reached", lambda _: next(reached))
    simulate.report_progress(Path("lane.raw"), "lane deck", 10e-9, Polls(6))
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" after ")[0] for line in lines] == [
        "lane deck: 1.60 of 10.00 ns simulated (16 %)",
        "lane deck: 5.20 of 10.00 ns simulated (52 %)",
        "lane deck: 10.00 of 10.00 ns simulated (100 %)",
    ]
    assert simulate.measures("\n".join(lines)) == {}


def test_step_prints_no_finish_after_an_error(capsys):
    with simulate.step("model chain: training"):
        pass
    with pytest.raises(simulate.SimulationError):
        with simulate.step("model chain: strobe path"):
            raise simulate.SimulationError("stopped")
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "model chain: training started"
    assert lines[1].startswith("model chain: training finished, ") and lines[1].endswith(" CPU s")
    assert lines[2:] == ["model chain: strobe path started"]
    assert simulate.measures("\n".join(lines)) == {}
