import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "docgen"))
import lane as lanebench  # noqa: E402
import measure  # noqa: E402

VDD, VDDQ, TRIP = 0.7, 0.3, 0.45
RAMP = 10e-12
SLOT = 3                   # the compared bits start this many UI after their nominal launch
STEP = 0.5e-12


def ramps(time, first_level, changes, ramp=RAMP):
    """A waveform that starts at FIRST_LEVEL and moves to each (centre, level) along a linear ramp."""
    points_t, points_v, level = [time[0]], [first_level], first_level
    for centre, new in changes:
        if new == level:
            continue
        points_t += [centre - ramp / 2, centre + ramp / 2]
        points_v += [level, new]
        level = new
    points_t.append(time[-1])
    points_v.append(level)
    return np.interp(time, points_t, points_v)


def stream_changes(bits, first, ui, shift_rise, shift_fall, high, low):
    changes, previous = [], 0
    for index, bit in enumerate(bits):
        if bit != previous:
            changes.append((first + index * ui + (shift_rise if bit else shift_fall), high if bit else low))
        previous = bit
    return changes


def synthetic(swap=False, flips=(), drop=None):
    """A lane run with a known answer.

    BUF_IN sits 80 mV above and 90 mV below the trip, BUF_OUT rises 3 ps late and falls 2 ps
    early, ck samples 4 ps late of the BUF_OUT eye centre and ck_b 6 ps early, the RX pad rises
    4 ps late and falls 2 ps early, one neighbour toggles every UI, and TX data and the strobe
    draw 1 mA and 9 mA from VDD. FLIPS are indices into the received stream whose bit is wrong.
    """
    lane = lanebench.Lane(16)
    ui = lane.ui
    time = np.arange(0, lane.stop, STEP)
    first = lane.data_start() + SLOT * ui
    sent = np.concatenate([lane.prbs, np.zeros(8, int)])
    plot = {"time": time}

    plot["v(xrxd.xfe.buf_in)"] = ramps(time, TRIP - 0.09, stream_changes(sent, first, ui, 0, 0, TRIP + 0.08, TRIP - 0.09))
    plot["v(xrxd.buf_out)"] = ramps(time, 0.0, stream_changes(sent, first + 20e-12, ui, 3e-12, -2e-12, VDD, 0.0))
    plot["v(rxd_pad)"] = ramps(time, 0.0, stream_changes(sent, first - 30e-12, ui, 4e-12, -2e-12, VDDQ, 0.0))
    for node in ("txd_pad", "rxt_pad", "rxc_pad"):
        plot[f"v({node})"] = np.zeros_like(time)

    # BUF_OUT eye from 23 ps to 80.5 ps after each boundary, centre 51.75 ps
    centre = first + 51.75e-12
    count = int((lane.stop - first) / ui) - 2
    ck = [(centre + 2 * k * ui + 4e-12 - RAMP / 2, VDD) for k in range(count // 2)]
    ck_b = [(centre + (2 * k + 1) * ui - 6e-12 - RAMP / 2, VDD) for k in range(count // 2)]
    plot["v(ck)"] = clock(time, ck, ui)
    plot["v(ck_b)"] = clock(time, ck_b, ui)

    toggling = [(first + k * ui + 30e-12, VDDQ if k % 2 == 0 else 0.0) for k in range(count)]
    plot["v(nb0_far)"] = ramps(time, 0.0, toggling)
    plot["v(nb1_far)"] = np.zeros_like(time)

    # Words at the logic's flop: the idle bits less 32 of latency, then the PRBS, qe carrying the
    # even stream bits
    word = lane.word
    idle = (lanebench.IDLE_WORDS + lanebench.STROBE_LEAD_WORDS) * 8 - 32
    received = np.concatenate([np.zeros(idle, int), lane.prbs, np.zeros(64, int)])
    for index in flips:
        received[index] ^= 1
    edges = [word * (1 + j) for j in range(int(lane.stop / word) - 1)]
    plot["v(ph1)"] = clock(time, [(edge - RAMP / 2, VDD) for edge in edges], word)
    for k in range(4):
        for half, offset in (("qe", 0), ("qo", 1)):
            if swap:
                offset = 1 - offset
            changes = [(edges[j - 1] + 30e-12 if j else 0.0, VDD * received[8 * j + 2 * k + offset]) for j in range(len(edges))]
            plot[f"v({half}{k})"] = ramps(time, 0.0, changes)

    for domain in ("txd", "txs", "rxd", "rxs"):
        for rail in ("vdd", "vddq"):
            plot[f"i(v{domain}_{rail})"] = np.zeros_like(time)
    plot["i(vtxd_vdd)"] = np.full_like(time, -1e-3)
    plot["i(vtxs_vdd)"] = np.full_like(time, -9e-3)

    if drop:
        del plot[drop]
    return lane, plot


def clock(time, rises, period):
    changes = []
    for moment, level in rises:
        changes += [(moment + RAMP / 2, level), (moment + RAMP / 2 + period / 2, 0.0)]
    return ramps(time, 0.0, changes)


@pytest.fixture(scope="module")
def clean():
    lane, plot = synthetic()
    return lanebench.analyse(lane, plot, TRIP, VDD, VDDQ)


def test_analyse_eye_and_placement(clean):
    figures, extra = clean
    lane = lanebench.Lane(16)
    assert figures["buf_in_high_margin_mv"] == pytest.approx(80, abs=0.5)
    assert figures["buf_in_low_margin_mv"] == pytest.approx(90, abs=0.5)
    assert figures["buf_in_height_mv"] == pytest.approx(170, abs=1)
    assert extra["bit_start"] == pytest.approx(lane.data_start() + SLOT * lane.ui, abs=1e-15)
    assert figures["eye_width_ui"] == pytest.approx(57.5 / 62.5, abs=0.005)
    skew = 2 * (RAMP * 0.09 / 0.17 - RAMP / 2)
    assert figures["buf_in_width_ui"] == pytest.approx(1 - skew / lane.ui, abs=0.005)


def test_analyse_sampling_edges(clean):
    figures, _ = clean
    assert figures["even_early_ps"] == pytest.approx(28.75 + 4, abs=0.2)
    assert figures["even_late_ps"] == pytest.approx(28.75 - 4, abs=0.2)
    assert figures["odd_early_ps"] == pytest.approx(28.75 - 6, abs=0.2)
    assert figures["odd_late_ps"] == pytest.approx(28.75 + 6, abs=0.2)
    assert figures["sample_offset_ps"] == pytest.approx(-1, abs=0.2)


def test_analyse_pad_spread_neighbours_energy(clean):
    figures, _ = clean
    assert figures["rx_pad_spread_pp_ps"] == pytest.approx(6, abs=0.2)
    assert figures["rx_pad_rise_minus_fall_ps"] == pytest.approx(6, abs=0.2)
    assert figures["aggressor_edges"] == 127
    assert figures["energy_tx_fj_per_bit"] == pytest.approx(0.7e-3 * 62.5e-12 * 1e15, rel=1e-3)
    assert figures["energy_strobe_fj_per_bit"] == pytest.approx(0.7e-3 * 62.5e-12 * 1e15, rel=1e-3)
    assert figures["energy_pj_per_bit"] == pytest.approx(2 * 0.7e-3 * 62.5e-12 * 1e12, rel=1e-3)


def test_analyse_clean_stream(clean):
    figures, _ = clean
    assert (figures["errors"], figures["bits_checked"], figures["late_samples"]) == (0, 127, 0)


@pytest.mark.parametrize("swap", [False, True])
def test_analyse_counts_planted_errors_in_both_halves(swap):
    # the 11th PRBS bit is an even one (qe1 unswapped) and the 52nd an odd one (qo1)
    idle = (lanebench.IDLE_WORDS + lanebench.STROBE_LEAD_WORDS) * 8 - 32
    lane, plot = synthetic(swap=swap, flips=(idle + 10, idle + 51))
    figures, _ = lanebench.analyse(lane, plot, TRIP, VDD, VDDQ)
    assert figures["errors"] == 2
    assert figures["bits_checked"] == 127


@pytest.mark.parametrize("node", ["v(qo2)", "v(ck_b)", "v(xrxd.xfe.buf_in)", "i(vrxs_vddq)"])
def test_analyse_missing_node_fails(node):
    lane, plot = synthetic(drop=node)
    with pytest.raises(measure.MeasureError):
        lanebench.analyse(lane, plot, TRIP, VDD, VDDQ)


def test_crossing_spread_both_orders():
    ui = 62.5e-12
    rises = np.arange(10) * ui + 5e-12
    falls = np.arange(10) * ui + 1e-12
    assert lanebench.crossing_spread(rises, falls, ui) == pytest.approx((4e-12, 4e-12))
    assert lanebench.crossing_spread(falls, rises, ui) == pytest.approx((4e-12, -4e-12))
    with pytest.raises(measure.MeasureError):
        lanebench.crossing_spread(rises, [], ui)


def test_edge_distances_picks_the_worst_sample():
    ui = 62.5e-12
    early, late = 10e-12, 50e-12
    assert lanebench.edge_distances([30e-12, 35e-12], early, late, ui) == pytest.approx((20e-12, 15e-12))
    assert lanebench.edge_distances([35e-12, 30e-12], early, late, ui) == pytest.approx((20e-12, 15e-12))
    # a sample past the late edge reads negative on that side
    assert lanebench.edge_distances([55e-12], early, late, ui)[1] == pytest.approx(-5e-12)


def test_codes_out_of_range_fail():
    with pytest.raises(lanebench.LaneError):
        lanebench.Codes(64, 32, 34, 16).check()
    with pytest.raises(lanebench.LaneError):
        lanebench.parse_codes("32,32,80,16")
    with pytest.raises(lanebench.LaneError):
        lanebench.parse_codes("32,32,34")
    assert lanebench.parse_codes("57,53,40,16") == lanebench.Codes(57, 53, 40, 16)


def test_model_error_is_a_size_and_needs_an_open_eye():
    assert lanebench.percent_error(90.0, 100.0) == pytest.approx(10.0)
    assert lanebench.percent_error(110.0, 100.0) == pytest.approx(10.0)
    with pytest.raises(lanebench.LaneError):
        lanebench.percent_error(50.0, 0.0)


# make lane: plotting and exit handling on a synthetic run

def write_raw(path, plot):
    names = list(plot)
    header = ["Title: synthetic lane", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {plot['time'].size}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.column_stack([plot[name] for name in names]).astype("<f8")
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.tobytes())


@pytest.fixture
def run_folder(tmp_path, clean):
    import json

    figures, extra = clean
    lane, plot = synthetic()
    figures = dict(figures, model_height_error_pct=4.0, model_width_error_pct=6.0)
    summary = {"figures": figures, **extra, "ui": lane.ui, "trip": TRIP, "corner": "tt", "fixed_codes": False}
    (tmp_path / "lane.json").write_text(json.dumps(summary))
    write_raw(tmp_path / "lane.raw", {key: plot[key] for key in ("time", "v(xrxd.xfe.buf_in)", "v(xrxd.buf_out)")})
    return tmp_path


def test_plot_writes_the_eye(run_folder, tmp_path):
    import plot_eye

    output = tmp_path / "eye.png"
    assert plot_eye.main([str(run_folder), str(output)]) == 0
    assert output.stat().st_size > 10_000


def test_plot_fails_without_a_run(tmp_path):
    import plot_eye

    assert plot_eye.main([str(tmp_path), str(tmp_path / "eye.png")]) == 1
    assert not (tmp_path / "eye.png").exists()


@pytest.mark.parametrize("name", ["errors", "model_width_error_pct", "rx_pad_spread_pp_ps"])
def test_plot_fails_on_a_missing_figure(run_folder, name):
    import json

    import plot_eye

    summary = json.loads((run_folder / "lane.json").read_text())
    del summary["figures"][name]
    (run_folder / "lane.json").write_text(json.dumps(summary))
    assert plot_eye.main([str(run_folder), str(run_folder / "eye.png")]) == 1


def test_plot_fails_on_a_truncated_raw(run_folder):
    import plot_eye

    raw = run_folder / "lane.raw"
    raw.write_bytes(raw.read_bytes()[:-4000])
    assert plot_eye.main([str(run_folder), str(run_folder / "eye.png")]) == 1


def test_eye_height_reads_the_best_phase():
    ui = 62.5e-12
    bits = [0, 1, 0, 1, 1, 0, 0, 1]
    time = np.arange(0, len(bits) * ui, 0.25e-12)
    value = ramps(time, 0.0, [(k * ui, 0.2 * bit) for k, bit in enumerate(bits)], ramp=20e-12)
    assert lanebench.eye_height(time, value, bits, 0.0, ui) == pytest.approx(0.2, abs=1e-3)
    # a one dragged down to 0.15 V in mid-bit closes the eye there
    value[(time > 3.2 * ui) & (time < 3.8 * ui)] = 0.15
    assert lanebench.eye_height(time, value, bits, 0.0, ui) == pytest.approx(0.2, abs=1e-3)
    value[(time > 3 * ui) & (time < 4 * ui)] = 0.15
    assert lanebench.eye_height(time, value, bits, 0.0, ui) == pytest.approx(0.15, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        lanebench.eye_height(time, value, [1] * 8, 0.0, ui)


def test_local_step_of_the_delay_table():
    table = 10.0 + 1.5 * np.arange(80)
    assert lanebench.local_step(table, 40) == pytest.approx(1.5)
    assert lanebench.local_step(table, 0) == pytest.approx(1.5)
    assert lanebench.local_step(table, 79) == pytest.approx(1.5)
    with pytest.raises(lanebench.LaneError):
        lanebench.local_step(table[::-1], 40)
    with pytest.raises(lanebench.LaneError):
        lanebench.local_step(table[:64], 40)


def test_analyse_reports_a_dead_lane_without_stopping():
    lane, plot = synthetic()
    for node in ("v(xrxd.buf_out)", "v(ck)", "v(ck_b)", "v(ph1)"):
        plot[node] = np.zeros_like(plot["time"])
    figures, _ = lanebench.analyse(lane, plot, TRIP, VDD, VDDQ)
    assert (figures["errors"], figures["bits_checked"], figures["eye_width_ui"]) == (127, 0, 0.0)
    assert "even_early_ps" not in figures and "sample_offset_ps" not in figures
    assert figures["buf_in_high_margin_mv"] == pytest.approx(80, abs=0.5)


def test_timeline_keeps_the_quiet_lines_and_the_preamble():
    for rate in (16, 20):
        lane = lanebench.Lane(rate)
        strobe = lane.strobe_start()
        assert strobe == pytest.approx(lane.ck2g_edge(lanebench.IDLE_WORDS) + lanebench.TX_LATENCY_UI * lane.ui)
        assert strobe - lane.release >= (32 - 1e-9) * lane.ui
        assert lane.data_start() - strobe == pytest.approx(20 * 2 * lane.ui)
        assert lane.start > lanebench.RAMP_PS * 1e-12
        assert lane.release - lane.start == pytest.approx(12 * lane.ui)
    assert lanebench.Lane(16).simulated_ui == pytest.approx(228)
    assert lanebench.Lane(20).simulated_ui == pytest.approx(229)


def source_level(text, time, vdd=VDD):
    """Level of a behavioural pwl() source text at TIME, extended flat as the text must ask for."""
    head, _, body = text.partition("pwl(time,")
    assert head.strip() == "V =" and body.endswith(")")
    words = [word.strip() for word in body[:-1].split(",")]
    times = np.array([float(word.rstrip("p")) * 1e-12 for word in words[0::2]])
    levels = np.array([eval(word.strip("{}"), {"vdd": vdd}) for word in words[1::2]], dtype=float)
    assert np.all(np.diff(times) >= 0)
    return np.interp(time, times, levels)


def test_bench_clocks_follow_their_pulse():
    lane = lanebench.Lane(16)
    lines = {line.split()[0].lower(): line for line in lane.clocks()}
    assert sorted(lines) == ["bck2g", "bck4g0", "bck4g1", "bck4g2", "bck4g3"]
    ck4g1 = lines["bck4g1"].split(None, 3)
    assert ck4g1[1:3] == ["ck4g_src1", "0"]
    rise = lane.start + lane.ui
    edge, period = lanebench.EDGE_PS * 1e-12, lane.quarter
    moments = rise + np.array([-1e-12, edge / 2, edge, period / 2 - 1e-12, period / 2 + edge / 2, period - 1e-12, period + edge])
    expected = VDD * np.array([0, 0.5, 1, 1, 0.5, 0, 1])
    assert source_level(ck4g1[3], moments) == pytest.approx(expected, abs=1e-9)
    ck2g = lines["bck2g"].split(None, 3)[3]
    assert source_level(ck2g, lane.ck2g_edge(0) + np.array([-1e-12, edge, lane.word / 2 + edge])) == pytest.approx([0, VDD, 0], abs=1e-9)
    # past the last point the level must stay where it is, not follow the last edge
    assert source_level(ck2g, lane.stop) == source_level(ck2g, lane.stop + 1e-9)


def test_steps_hold_each_level_past_the_last_point():
    line = lanebench.steps("rst", "rst_src", [0.0, 100e-12, 300e-12], ["{vdd*0}", "{vdd*1}", "{vdd*1}"], 10e-12)
    name, node, ground, text = line.split(None, 3)
    assert (name, node, ground) == ("Brst", "rst_src", "0")
    assert source_level(text, np.array([99e-12, 105e-12, 110e-12, 300e-12, 1e-9, 1e-6])) == pytest.approx([0, VDD / 2, VDD, VDD, VDD, VDD])
    with pytest.raises(AssertionError):
        source_level(text.replace("pwl(time,", "pwl("), 0.0)
    # two changes closer than an edge would fold the wave back in time
    with pytest.raises(ValueError):
        lanebench.steps("rst", "rst_src", [0.0, 100e-12, 105e-12], ["{vdd*0}", "{vdd*1}", "{vdd*0}"], 10e-12)


def test_deck_cpu_per_ui_and_per_bit():
    figures = lanebench.deck_cpu(1658.0, 240, 127)
    assert figures == pytest.approx({"lane_cpu_s": 1658.0, "cpu_s_per_ui": 6.908, "cpu_s_per_bit": 13.055}, abs=1e-3)
    for cpu, ui, bits in ((0.0, 240, 127), (float("nan"), 240, 127), (-5.0, 240, 127), (100.0, 0, 127), (100.0, 240, 0)):
        with pytest.raises(lanebench.LaneError):
            lanebench.deck_cpu(cpu, ui, bits)
