"""Measurement code of the model chain, on waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import linkmodel  # noqa: E402

UI = 62.5e-12


def ramp(time, start, width, low, high):
    return low + (high - low) * np.clip((time - start) / width, 0, 1)


def test_buffer_delay_of_known_edges():
    time = np.linspace(0, 500e-12, 5001)
    buf_in = ramp(time, 100e-12, 40e-12, 0.30, 0.58)          # crosses 0.44 at 120 ps
    out = ramp(time, 140e-12, 10e-12, 0.0, 0.7)               # crosses 0.35 at 145 ps
    delay = linkmodel.buffer_delay(time, buf_in, out, 0.44, 0.35, +1, 50e-12, 400e-12)
    assert delay == pytest.approx(25e-12, abs=0.1e-12)


def test_buffer_delay_needs_the_edge_in_its_direction():
    time = np.linspace(0, 500e-12, 5001)
    buf_in = ramp(time, 100e-12, 40e-12, 0.30, 0.58)
    out = ramp(time, 140e-12, 10e-12, 0.0, 0.7)
    with pytest.raises(linkmodel.ChainError):
        linkmodel.buffer_delay(time, buf_in, out, 0.44, 0.35, -1, 50e-12, 400e-12)


def test_buffer_delay_refuses_an_output_before_its_input():
    time = np.linspace(0, 500e-12, 5001)
    buf_in = ramp(time, 200e-12, 40e-12, 0.30, 0.58)
    out = ramp(time, 140e-12, 10e-12, 0.0, 0.7)
    with pytest.raises(linkmodel.ChainError):
        linkmodel.buffer_delay(time, buf_in, out, 0.44, 0.35, +1, 50e-12, 400e-12)


def test_settled_phase_folds_into_one_ui():
    first = 1e-9
    rises = first + 10e-12 + 2 * UI * np.arange(8)
    phase, spread = linkmodel.settled_phase(rises, first, UI, "ck")
    assert phase == pytest.approx(10e-12)
    assert spread == pytest.approx(0.0, abs=1e-18)
    late = first + 40e-12 + 2 * UI * np.arange(8)
    assert linkmodel.settled_phase(late, first, UI, "ck")[0] == pytest.approx(40e-12 - UI)


def test_unsettled_or_missing_clock_fails():
    first = 1e-9
    wandering = first + 2 * UI * np.arange(8) + np.linspace(0, 16e-12, 8)
    with pytest.raises(linkmodel.ChainError):
        linkmodel.settled_phase(wandering, first, UI, "ck")
    with pytest.raises(linkmodel.ChainError):
        linkmodel.settled_phase(first + 2 * UI * np.arange(3), first, UI, "ck")


def test_trim_table_from_the_falling_edge():
    rises = [100e-12] * len(linkmodel.TRIM_CODES)
    falls = [150e-12 + 0.9e-12 * code for code in linkmodel.TRIM_CODES]
    table = linkmodel.trim_shifts(rises, falls)
    assert table.shape == (64,)
    assert table[32] == pytest.approx(0.0)
    assert table[0] == pytest.approx(-28.8e-12)
    assert table[63] == pytest.approx(27.9e-12)


def test_trim_table_allows_a_small_move_of_the_other_edge():
    rises = [100.6e-12] + [100e-12] * (len(linkmodel.TRIM_CODES) - 1)
    falls = [150e-12 + 0.9e-12 * code for code in linkmodel.TRIM_CODES]
    assert linkmodel.trim_shifts(rises, falls)[0] == pytest.approx(-28.8e-12)


def test_trim_moving_the_wrong_edge_or_backwards_fails():
    falls = [150e-12 + 0.9e-12 * code for code in linkmodel.TRIM_CODES]
    with pytest.raises(linkmodel.ChainError):
        linkmodel.trim_shifts(falls, falls)
    with pytest.raises(linkmodel.ChainError):
        linkmodel.trim_shifts([100e-12] * len(linkmodel.TRIM_CODES), falls[::-1])


# Strobe decks: the parts of rx_strobe, the duty loops' drift and the merge output's replay

def test_front_part_keeps_the_front_ends_and_merge_only():
    ports, lines = linkmodel.strobe_front()
    assert ports[:3] == ["pad_t", "pad_c", "rst"]
    assert not any(port.startswith(("en", "ck", "ph")) for port in ports)
    names = [line.split()[0].lower() for line in lines[1:-1]]
    assert {"xfe_t", "xfe_c", "xmerge"} <= set(names)
    assert not {"xdelay", "xclk", "xdiv"} & set(names)
    assert lines[0].endswith("dvtn_t=0 dvtp_t=0 dvtn_c=0 dvtp_c=0")


def test_merge_load_is_the_input_of_rx_delay():
    lines = linkmodel.delay_input_stages()
    assert len(lines) == 2 * linkmodel.STROBE_LOAD_STAGES
    assert lines[0].split()[1:5] == ["load_n0", "strobe", "vss", "vss"]
    assert lines[0].endswith("nmos_rvt l=20n nfin=6")
    assert lines[2].split()[1:3] == ["load_n1", "load_n0"]


def test_back_part_takes_the_merge_output_as_its_last_port():
    ports, lines = linkmodel.strobe_part("back", linkmodel.STROBE_BACK, extra_ports=("strobe",))
    assert ports[-1] == "strobe" and "en78" in ports and "ck_b" in ports
    assert "pad_t" not in ports and "dtrim0" not in ports


def test_missing_instance_of_rx_strobe_fails():
    with pytest.raises(linkmodel.ChainError, match="xnothing"):
        linkmodel.strobe_part("broken", ("xfe_t", "xnothing"))


def test_duty_drift_of_a_known_ramp_under_ripple():
    period = 2 * UI
    time = np.linspace(0, 12 * period, 12 * 400 + 1)
    ripple = 0.02 * np.sin(2 * np.pi * time / period)
    duty = 0.3 - 1e-3 * time / period + ripple
    drift = linkmodel.duty_drift(time, duty, 0.0, period, 3, "duty")
    assert drift == pytest.approx(-2e-3, abs=1e-5)
    settled = linkmodel.duty_drift(time, 0.3 + ripple, 0.0, period, 3, "duty")
    assert settled == pytest.approx(0.0, abs=1e-5)


def test_duty_drift_needs_whole_periods():
    period = 2 * UI
    time = np.linspace(0, 2.5 * period, 1001)
    with pytest.raises(linkmodel.ChainError, match="whole periods"):
        linkmodel.duty_drift(time, np.full(time.size, 0.3), 0.0, period, 3, "duty")


def test_line_nodes_between_inductors_carry_no_charge():
    lines, inductors, uncharged = linkmodel.single_line()
    assert lines[0].startswith(".subckt channel_single")
    assert len(inductors) == 180
    assert {"s_1_r", "s_1_l", "s_1_s4", "s_30_s4"} <= uncharged
    assert not {"near", "far", "s_1", "s_1_d1"} & uncharged


def test_started_line_adds_what_the_held_current_lacks():
    _, inductors, _ = linkmodel.single_line()
    targets = {words[0].lower(): 2e-3 for words in inductors}
    held = {words[0].lower(): 0.5e-3 for words in inductors}
    held["ls_1"] = 3e-3
    lines = linkmodel.started_line("channel_started_t", targets, held)
    assert lines[0].startswith(".subckt channel_started_t near far")
    assert lines[-1] == ".ends channel_started_t"
    sources = {line.split()[0]: line.split() for line in lines if line.startswith("Istart_")}
    assert len(sources) == 180
    # Ls_1 runs from s_1_r to s_1_l, so its source drives s_1_l to s_1_r outside it
    assert sources["Istart_Ls_1"][1:3] == ["s_1_l", "s_1_r"]
    assert sources["Istart_Ls_1"][3:] == ["pwl(0", "-0.001", "0.01p", "0)"]
    assert sources["Istart_Ls_2"][4] == "0.0015"


def test_started_line_needs_every_current():
    _, inductors, _ = linkmodel.single_line()
    targets = {words[0].lower(): 1e-3 for words in inductors}
    held = dict.fromkeys(targets, 0.0)
    del targets["ls_7_s3"]
    with pytest.raises(linkmodel.ChainError, match="Ls_7_s3"):
        linkmodel.started_line("channel_started_c", targets, held)


def test_line_currents_at_a_moment():
    plot = {"time": np.array([0.0, 1e-12, 2e-12]), "i(l.xline_t.ls_1)": np.array([0.0, 2e-3, 4e-3]),
            "i(l.xline_c.ls_1)": np.array([1.0, 1.0, 1.0]), "v(stt_pad)": np.zeros(3)}
    assert linkmodel.line_currents(plot, 1.5e-12, "t") == {"ls_1": pytest.approx(3e-3)}


def settle_plot():
    nodes = ["xrx.xfe_t.duty", "xrx.xfe_c.duty", "xrx.xmerge.trim", "xrx.strobe", *linkmodel.LINE_ENDS,
             "xline_t.s_1", "xline_t.s_1_r", "xline_t.s_1_d1", "xrx.load_n0", "n.xrx.xfe_t.npass#di", "stt_src", "en3", "vdd"]
    plot = {"time": np.array([0.0, 2e-12])}
    plot.update({f"v({node})": np.array([0.1, 0.3]) for node in nodes})
    return plot


def test_settled_state_holds_charged_nodes_only():
    state = linkmodel.settled_state(settle_plot(), 1e-12)
    assert state["xrx.xfe_t.duty"] == pytest.approx(0.2)
    assert {"xline_t.s_1", "xline_t.s_1_d1", "stt_far"} <= set(state)
    assert not {"xline_t.s_1_r", "xrx.load_n0", "n.xrx.xfe_t.npass#di", "stt_src", "en3", "vdd"} & set(state)


def test_settled_state_needs_the_duty_nodes():
    plot = settle_plot()
    del plot["v(xrx.xfe_c.duty)"]
    with pytest.raises(linkmodel.ChainError, match="xfe_c.duty"):
        linkmodel.settled_state(plot, 1e-12)


def test_retry_changes_only_the_time_step_of_the_tran_line(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    decks = []

    def run(deck, name):
        decks.append(deck)
        if len(decks) == 1:
            (tmp_path / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small\n")
            raise linkmodel.simulate.SimulationError("timestep too small")
        return "", tmp_path / f"{name}.raw"

    monkeypatch.setattr(linkmodel.simulate, "run", run)
    deck = "* deck\nr1 a 0 1p\n.tran 1p 6600p 5475p 1p uic\n.end\n"
    linkmodel.run_transient(deck, "front", 1, 0.5)
    assert decks[1] == deck.replace("5475p 1p uic", "5475p 0.5p uic")


def test_retry_without_a_tran_step_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))

    def run(deck, name):
        (tmp_path / f"{name}.log").write_text("timestep too small\n")
        raise linkmodel.simulate.SimulationError("timestep too small")

    monkeypatch.setattr(linkmodel.simulate, "run", run)
    with pytest.raises(linkmodel.ChainError, match="no .tran line"):
        linkmodel.run_transient("* deck\n.op\n.end\n", "front", 1, 0.5)


# The logic's training as the chain reads it

def fake_training(monkeypatch, **found):
    sys.path.insert(0, str(ROOT / "tb"))
    import train
    result = {"status": "done", "step": "check", "cause": "none", "delay_code": 21, "dtrim": 30, "step_errors": [],
              "check_problems": []}
    result.update(found)
    monkeypatch.setattr(train, "train", lambda *args, **kwargs: result)


def test_training_gives_the_codes_it_ended_on(monkeypatch, tmp_path):
    fake_training(monkeypatch)
    assert linkmodel.training(tmp_path / "p.json", 32, 33, tmp_path) == (21, 30)


def test_failed_training_stops_the_chain(monkeypatch, tmp_path):
    fake_training(monkeypatch, status="error", step="train", cause="lane_flagged")
    with pytest.raises(linkmodel.ChainError, match="lane_flagged"):
        linkmodel.training(tmp_path / "p.json", 32, 33, tmp_path)


def test_training_with_step_errors_stops_the_chain(monkeypatch, tmp_path):
    fake_training(monkeypatch, step_errors=["code 20 -> 22 at 5000 ps"])
    with pytest.raises(linkmodel.ChainError, match="out of turn"):
        linkmodel.training(tmp_path / "p.json", 32, 33, tmp_path)


def test_calibration_needs_the_replica(monkeypatch, tmp_path):
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(".subckt tx_driver a b\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(linkmodel.ChainError, match="zq_replica"):
        linkmodel.calibrate(None)


def test_training_that_fails_the_corner_checks_stops_the_chain(monkeypatch, tmp_path):
    fake_training(monkeypatch, check_problems=["code 21, centre of (18, 26) expected"])
    with pytest.raises(linkmodel.ChainError, match="corner case"):
        linkmodel.training(tmp_path / "p.json", 32, 33, tmp_path)


def test_table_options_join_the_options_line():
    deck = "* table\n.options method=trap\n.tran 1p 880p 0 3p\n.end\n"
    assert linkmodel.table_options(deck, "delay table").splitlines()[1] == ".options method=trap vntol=1e-5 abstol=1e-10 klu"


def test_table_options_need_an_options_line():
    with pytest.raises(linkmodel.ChainError, match="no .options"):
        linkmodel.table_options("* table\n.tran 1p 880p 0 3p\n.end\n", "delay table")


def test_source_from_a_moment_goes_on_where_it_was():
    assert linkmodel.source("a", [100, 200])[0] == "va a_src 0 pwl(0 {vdd*0} 100.000p {vdd*0} 115.000p {vdd*1} 200.000p {vdd*1} 215.000p {vdd*0})"
    line = linkmodel.source("a", [100, 200, 300], moment=105)[0]
    assert line == ("va a_src 0 pwl(0 {vdd*0.333333} 10.000p {vdd*1} 95.000p {vdd*1} 110.000p {vdd*0} "
                    "195.000p {vdd*0} 210.000p {vdd*1})")
    assert linkmodel.source("a", [100, 200], moment=150)[0].startswith("va a_src 0 pwl(0 {vdd*1.0} 50.000p {vdd*1}")
