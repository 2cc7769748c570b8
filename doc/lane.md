# Lane bench

The lane bench is the whole slice on transistors: one DQ bit with both neighbours switching and the complementary strobe, from the 8:4 stage to the 1:4 demux, at the codes that the logic found on the model of the same corner. It carries 127 bits of PRBS7 and compares them with what the logic's input flops read on rx_clk.

## What the deck contains

| Instance | Block | Notes |
|---|---|---|
| xtxd | tx_lane | PRBS7 data words |
| xtxt, xtxc | tx_lane | strobe_t carries 1010 words and strobe_c 0101 words, so strobe_c rises one UI after strobe_t |
| xnb0, xnb1 | tx_neighbour | serial PRBS7 (shifted by 40 bits) and its mirror sequence, fed through 100 ohm |
| xline | channel_coupled | victim between the two neighbours |
| xline_t, xline_c | channel_single | one line for each half of the strobe |
| xrxs | rx_strobe | two rx_strobe_frontend, rx_strobe_merge, rx_delay, rx_clkbuf, rx_div4 |
| xrxd | rx_lane | front end, the two samplers and the two demuxes |
| xnb0_fe, xnb1_fe | rx_frontend | the neighbours' receivers, as load |

The bench clocks, the words, the neighbours' serial data and reset are B sources of time with 15 ps edges, each through 100 ohm. The driver codes, the 79 delay-line enables and the six dtrim bits are static levels through 1 kohm. The supplies ramp up from zero with reset asserted, because the operating point of the whole lane does not converge. Each supply pair (TX data, TX strobe, RX data, RX strobe, neighbours) is its own source, so the energy can be split.

## Timeline

The run is 228 UI long at 16 Gb/s. The clocks start at an absolute 250 ps and everything after them is counted in UI, so at 20 Gb/s the same parts take 229 UI.

| Part | From (UI) | Length (UI) | Purpose |
|---|---|---|---|
| supply ramp | 0 | 4 | the supplies ramp in 200 ps with reset asserted, and the bench clocks start 50 ps later |
| flush | 4 | 12 | the clocks push zeros through the serializers, which power up in an arbitrary state, and reset is released at the end |
| quiet lines | 16 | 32 | the TX holds 0 for at least 32 UI after reset before the strobe starts (architecture, Slice) |
| preamble | 48 | 40 | the strobe runs for the receiver's preamble of 20 strobe periods before the data (datasheet) |
| compared bits | 88 | 127 | PRBS7 on the serial output |
| trail and tail | 215 | 13 | one more word of PRBS7, so the last compared bits have their neighbours in the sequence, then the time the last compared bit needs to reach the logic's flop on ph1 |

The lengths come from the deck's own waveforms, in the runs with fixed codes listed under Simulator settings and CPU below. In every one of them the serializers powered up high, which is the slow case, because the pads then fall after the clocks start and couple BUF_IN far below VDDQ (failure note "Lane: reset released before the TX pads settled"). Reset holds BUF_IN and brings it back.

| Event, counted from the clocks' start | tt | ss | ff | skew_vdd_high | skew_vdd_low |
|---|---|---|---|---|---|
| RX pads within 3 mV of 0 V (UI) | 6.2 | 7.7 | 4.9 | 5.4 | 7.1 |
| BUF_IN within 3 mV of VDDQ (UI) | 8.4 | 10.8 | 6.4 | 7.4 | 9.7 |
| reset released (UI) | 12 | 12 | 12 | 12 | 12 |

The flush is therefore set by ss, with about 1 UI to spare. In the unchanged 240 UI deck, where the clocks started at 500 ps, ss gave 7.9 and 10.9 UI. After the release BUF_IN is back within 1 mV of its idle level in 6 to 8 UI at ss, so the front end alone would need far less than the 32 quiet UI. The quiet time stays, because the architecture states it.

The preamble is needed. In the unchanged ss deck the ck edges at the samplers come within 2 ps of their phase in the data only from the 15th strobe period on, and the first compared bit is sampled near the 18th. At tt they are within 0.5 ps from the 11th period on.

The last compared bit leaves the TX at 215 UI and reaches the ph1 flop 9.05 UI later at tt, 10.72 UI at ss, 8.60 UI at ff, 8.87 UI at skew_vdd_high and 9.39 UI at skew_vdd_low, so the run ends 2.3 UI after the capture at ss. Before, the run went on for another word past that edge. At 20 Gb/s (tt, codes 32, 33, 22, 25) the clocks start at 5 UI and reset is released at 17 UI, the pads are within 3 mV of 0 V 7.5 UI and BUF_IN within 3 mV of VDDQ 9.9 UI after the clocks start, and the last compared bit reaches the flop 10.66 UI after it leaves the TX at 216 UI, 2.3 UI before the run ends at 229 UI. The point at ss with every wire load doubled was not run, because its model chain stops before the lane. Its latency will be longer, and a last compared bit that the run cuts off is counted as an error, not dropped.

## Order of the codes

At each corner the bench first calls the model chain, `run_chain()` in benches/linkmodel.py, and then runs the lane:

1. The replica and comparator are measured and the logic's calibration search runs on them in Icarus, which gives pu_code and pd_code.
2. The pulse responses are taken at those codes, the other blocks are measured and the model is built.
3. The logic trains on the model with the ZQ codes loaded through the override registers, which gives the delay code and dtrim.
4. The lane runs with all four codes.

The bench prints the driver codes at which the model's pulses were taken beside the codes the lane runs with, and it stops with an error before the lane deck when they differ. For design work the chain can be skipped with `--codes PU,PD,DELAY,DTRIM` or `BROLANE_LANE_CODES=PU,PD,DELAY,DTRIM`, and then the two model figures are missing and their rows fail.

## Figures

| Figure | Meaning |
|---|---|
| errors | wrong or late bits among the 127 compared; a sample whose data moves within 10 ps before or 5 ps after the rx_clk edge counts as wrong |
| bits_checked | 127, or 0 when rx_clk stopped |
| aggressor_edges | edges of both neighbours at their far-end pads during the compared bits |
| buf_in_high_margin_mv, buf_in_low_margin_mv | lowest one above and highest zero below the trip point, at the phase where the smaller of the two is largest |
| buf_in_height_mv, buf_in_width_ui | BUF_IN eye height at its best phase and width at the trip point, the transistor side of the model comparison |
| eye_width_ui | BUF_OUT eye width at VDD/2 |
| rx_pad_spread_pp_ps, rx_pad_rise_minus_fall_ps | spread of the RX pad crossings at VDDQ/2 against their mean phase, and the mean rise less the mean fall |
| even_early_ps, even_late_ps, odd_early_ps, odd_late_ps | worst distance of the ck (even) and ck_b (odd) rising edges from the early and the late edge of the BUF_OUT eye; negative outside the eye |
| even_early_codes and the like | the same distances in delay codes, over the model's delay step around the trained code |
| model_height_error_pct, model_width_error_pct | the model's eye of the same 127 bits, with the neighbours on the same bits, against buf_in_height_mv and buf_in_width_ui |
| energy_pj_per_bit | TX data and RX data supplies plus a ninth of both strobe paths (two TX paths, two front ends, merge, delay line, clock buffers, divider), over the compared bits |
| lane_cpu_s, cpu_s_per_ui, cpu_s_per_bit | CPU time of the lane deck alone, the same for each UI simulated and for each of the 127 compared bits |
| model_cpu_s | CPU time of the model chain |

The model comparison takes both eyes at BUF_IN, where the model maps the RX pad. The BUF_OUT width is still printed on its own, because the buffer's rise and fall delays narrow the eye after the point the model describes.

## Running it

`make lane` runs the lane once at tt. It pins `rate_gbps=16` and `wire_scale=1.0`, because `signoff sim signoff/brolane.toml lane --corner tt` alone also runs the 20 Gb/s point and the doubled wire loads at tt, three lane runs in all. While signoff runs, the target follows the bench's command.log and shows the model chain's steps with their CPU seconds and the lane deck's simulated time at every tenth of the run, which the bench reads from the raw file as ngspice writes it. Figure lines are left out there, because signoff prints them when the run ends. Rows that the run misses are printed as missed and the eye plot is still written. If the run crashed or a figure is missing, docgen/plot_eye.py exits with an error and no plot is written. Use `make lane CORNER=ss` for another corner.

## Results

From the lane bench of the clean CI run of 9ef57e1 (2026-12-21, `signoff run signoff/brolane.toml` called by `bash .ci/run`), beside every other bench on 8 cores. Every point used the model chain's codes of the same point and compared 127 bits with both neighbours switching, on schematics.

| Figure | tt | ss | ff | skew_vdd_high | skew_vdd_low |
|---|---|---|---|---|---|
| pu_code, pd_code (pulses and lane) | 32, 33 | 55, 53 | 16, 18 | 34, 36 | 34, 33 |
| delay_code, dtrim_code (trained on the model) | 15, 24 | 26, 26 | 35, 25 | 21, 27 | 30, 17 |
| errors of 127 | 0 | 0 | 0 | 0 | 0 |
| aggressor_edges | 128 | 127 | 128 | 128 | 128 |
| BUF_IN above and below the trip point (mV) | 81.9, 112.7 | 75.6, 87.3 | 94.4, 130.8 | 92.8, 111.3 | 101.7, 85.0 |
| BUF_OUT eye width (UI) | 0.814 | 0.810 | 0.849 | 0.894 | 0.808 |
| RX pad crossings, peak to peak (ps) | 7.26 | 10.50 | 5.92 | 5.37 | 9.28 |
| RX pad crossings, rise minus fall (ps) | +1.28 | +1.80 | +0.84 | +0.75 | +1.77 |
| ck from the early and late BUF_OUT eye edges (ps) | 24.5, 22.5 | 18.6, 19.4 | 26.1, 25.3 | 24.0, 26.6 | 26.5, 21.1 |
| ck_b from the early and late BUF_OUT eye edges (ps) | 21.0, 27.7 | 18.9, 21.2 | 22.8, 29.5 | 24.4, 29.4 | 18.2, 30.9 |
| model eye height against the transistors (mV) | 195.8 against 194.6, 0.6 % | 163.1 against 163.1, 0.0 % | 228.7 against 225.2, 1.5 % | 207.4 against 204.1, 1.6 % | 186.0 against 186.7, 0.4 % |
| model eye width against the transistors (UI) | 0.875 against 0.837, 4.5 % | 0.891 against 0.819, 8.8 % | 0.906 against 0.845, 7.3 % | 0.953 against 0.880, 8.4 % | 0.859 against 0.853, 0.8 % |
| energy (pJ/bit) | 0.0415 | 0.0385 | 0.0471 | 0.0435 | 0.0416 |
| strobe share of the energy (fJ/bit) | 12.2 | 10.9 | 14.4 | 13.2 | 11.8 |
| lane deck CPU (s) | 868 | 793 | 904 | 861 | 877 |
| model chain CPU (s) | 241 | 242 | 267 | 241 | 239 |
| whole bench CPU (s) | 1110 | 1036 | 1172 | 1102 | 1117 |

The RX pad spread is 10.5 ps at ss against 36.2 ps in the first lane, and the rise minus fall offset +1.8 ps against -9.8 ps, with the repaired serializer and the calibrated driver. Both samplers sit at least 18.2 ps inside the BUF_OUT eye at every corner. The odd sampler (ck_b) sits nearer the early edge than the late one by 2 to 13 ps, most at skew_vdd_low. The model trains the trim with the two strobe front ends at opposite 3-sigma trip offsets, while the lane's strobe front ends have none, so the trim that centres the model's worst case leaves the offset-free lane's odd sampler a little early.

Earlier runs, on 2026-12-20 on 8 cores shared with other work (load 8 to 9), before training took the lowest window within one code of the widest and found the trim at the window's edges. The tt runs are `make lane` on clean clones of commits 6f18483 and ed26084, the ss runs `signoff sim signoff/brolane.toml lane --corner ss --at rate_gbps=16 --at wire_scale=1.0` on commits 41607a2 and cd40173. Training then ran the trim to 0, the end of its range.

| Figure | tt, 6f18483 | tt, ed26084 | ss, 41607a2 | ss, cd40173 |
|---|---|---|---|---|
| pu_code, pd_code (pulses and lane) | 32, 33 | 32, 33 | 55, 53 | 55, 53 |
| delay_code, dtrim_code (trained on the model) | 27, 0 | 25, 0 | 15, 0 | 13, 0 |
| errors of 127 | 0 | 0 | 0 | 0 |
| aggressor_edges | 128 | 128 | 127 | 127 |
| BUF_IN above and below the trip point (mV) | 82.1, 106.7 | 81.9, 112.7 | 81.9, 80.3 | 75.6, 87.3 |
| BUF_OUT eye width (UI) | 0.830 | 0.814 | 0.735 | 0.809 |
| RX pad crossings, peak to peak (ps) | 7.27 | 7.26 | 10.52 | 10.50 |
| RX pad crossings, rise minus fall (ps) | +1.28 | +1.28 | +1.81 | +1.80 |
| ck from the early and late BUF_OUT eye edges (ps) | 25.5, 14.3 | 23.5, 24.0 | 22.9, 17.1 | 25.9, 23.3 |
| ck_b from the early and late BUF_OUT eye edges (ps) | 12.0, 29.1 | 9.8, 38.3 | 6.8, 35.2 | 8.7, 41.1 |
| the same in delay codes, ck and ck_b | 14.3, 8.0 and 6.8, 16.3 | 13.2, 13.5 and 5.5, 21.5 | 10.3, 7.7 and 3.0, 15.8 | 11.6, 10.4 and 3.9, 18.4 |
| model eye height against the transistors (mV) | 194.1 against 188.9, 2.8 % | 195.8 against 194.6, 0.6 % | 0.5 % | 163.1 against 163.1, 0.004 % |
| model eye width against the transistors (UI) | 0.875 against 0.822, 6.4 % | 0.875 against 0.837, 4.5 % | 8.4 % | 0.891 against 0.819, 8.8 % |
| energy (pJ/bit) | 0.0408 | 0.0408 | 0.0378 | 0.0378 |
| strobe share of the energy (fJ/bit) | 11.4 | 11.4 | 10.2 | 10.2 |
| lane deck CPU (s) | 1349 | 1374 | 1295 | 1220 |
| model chain CPU (s) | 162 | 123 | 174 | 157 |
| whole bench, CPU and wall (s) | 1512, 1581 | 1499, 1499 | 1470, 1516 | 1378, 1398 |

The lane deck simulates 216 UI and cost 5.6 to 6.4 CPU seconds a UI on this loaded machine. We first scaled that by the factor of 3.3 between a loaded and a quiet machine that the first lane showed, but reruns on a nearly quiet machine (below) saved only 15 to 21 %, so the deck costs about 17.5 CPU minutes a point against its budget of 5. In the clean run of 092e800 the five decks took 1178 to 1328 CPU s, and the tt deck rerun alone at a load of 3 to 5 took 1059 CPU s (17.7 minutes). In the clean CI run of 9ef57e1, with the KLU solver, they took 793 to 904 CPU s (3.7 to 4.2 CPU s a UI).

## Simulator settings and CPU

The deck runs ngspice's Gear method of order 2 with reltol 1e-3, a 1e10 ohm shunt on every node and the KLU solver, from the `uic` state with the supplies ramping up, and the time step is capped at 1 ps. It saves 19 node voltages and the eight supply currents that the energy needs, about 3.2 MB of raw file at tt, so writing the results costs nothing worth counting. At tt the run holds 14,264 time points for its 14,250 ps, so nearly every step is the 1 ps cap, and each point costs about 40 CPU ms on the shared machine, nearly all of it in the evaluation of the lane's devices. The rest of this section is the history of the deck's settings, oldest first.

| Run (2026-12-20, commit e27423b unless named) | Load | Lane deck CPU (s) | Model chain CPU (s) |
|---|---|---|---|
| `signoff sim signoff/brolane.toml lane --corner tt --at rate_gbps=16 --at wire_scale=1.0`, default solver | 5 to 10 | 1482 | 169 |
| the same tt deck with KLU, run directly in ngspice | 4 to 7 | 1244 | |
| the bench's ss deck at pu 55, pd 53, delay 41, dtrim 0, default solver, run directly | 5 to 9 | 1307 | |
| the same ss deck with KLU | 4 to 6 | 1180 | |
| the tt command above on commit 2a9dbf9, which adds KLU | 4 to 6 | 1073 | 181 |
| the clean CI run on commit 092e800, ff, skew_vdd_high and skew_vdd_low | about 6 cores busy | 1328, 1241, 1294 | 360, 260, 263 |
| that run's ff and skew_vdd_high decks, unchanged, run directly | 1 to 3.5 | 1050, 1051 | |
| that run's ff, skew_vdd_high and skew_vdd_low decks, trapezoidal at 1.5 ps | 2 to 5 | 687 (stopped at 11.72 ns), 760, 761 | |

Because the machine's load moved during these runs, the solver was also timed on the first 1.5 ns of the tt deck, with one run on each solver started together, three times over: the default solver took 152.7, 143.3 and 145.3 CPU s, KLU 132.6, 117.5 and 133.3 s, or 13 % less in total. KLU changes nothing that the bench measures, and the bench on commit 2a9dbf9 printed the same figures and codes as before. At tt and at ss every figure agrees with the default solver's to better than 0.001 mV and 0.001 ps, the crossings of BUF_OUT, ck and ck_b in the compared bits moved by less than 0.001 ps, and the largest difference on BUF_IN and the RX pad over the compared bits was below 0.001 mV (0.017 mV on ck_b).

The 1 ps cap must stay. With a 2 or 3 ps cap (Gear or trapezoidal) the tt deck stopped near 5 ns with the time step collapsed. With 1.5 ps it ran in 899 CPU s and the BUF_IN edges moved by 0.16 mV at most, but ck and ck_b moved by 1.0 to 1.1 ps in the BUF_OUT eye, twice what the bench may move (failure note "Lane: a larger time step stops the deck or moves the strobe"). The trapezoidal method at 1.5 ps kept every figure within the bench's tolerances at tt and ss for about 30 % less CPU, with the placements moved by up to 0.50 ps at tt. It fails at the other three corners of the clean CI run on commit 092e800. The ff deck stopped at 11.72 ns with the time step collapsed at node pu0, and at skew_vdd_high and skew_vdd_low ck and ck_b moved by up to 0.57 and 0.54 ps in the BUF_OUT eye, against the 0.5 ps the bench may move. The other figures stayed close at both skew corners (BUF_IN edges 0.27 mV at most, BUF_OUT width 0.05 ps, energy 0.06 %, 0 errors). The deck therefore keeps Gear at 1 ps.

The load of the machine costs less than we assumed. The CI run's ff and skew_vdd_high decks, rerun unchanged while the machine carried little besides them (load 1 to 3.5 on 8 cores), took 1050 and 1051 CPU s against 1328 and 1241 s in the CI run, which kept about six of the eight cores busy on average (276 CPU minutes in 44 minutes). Their waveforms matched the CI run's to better than 0.001 mV. A quiet machine thus saves 15 to 21 % of the deck's CPU, not the factor of 3.3 used in the results above, and a lane deck still needs about 17.5 CPU minutes on its own, three and a half times the planned 5. The trapezoidal runs above had a similar load, so of the 481 s that the skew_vdd_high deck saved against the CI run, 190 s came from the quieter machine and 291 s (28 % of the quiet Gear run) from the method.

The model chain took 169 CPU s at tt, about 150 s of it in ngspice decks. Its own decks (strobe path 30 s, delay table 15 s, edge responses 15 s, trim table 5 s) already run at a 3 ps cap with a 2 ps retry, except the trim table, and the strobe deck's 13 periods are what the doubled-wire point needs. The sampler sweeps (36 s) and the front-end and ZQ measurements (49 s) come from their own benches. The chain was therefore not changed. Since then the strobe deck has grown to 48 periods for the duty loops and runs at the lane's 1 ps step (failure note "Model chain: the strobe deck's time step moved the clocks by 7 ps"), and the chain took 330 to 387 CPU s a point in the clean run on 998e38b.

Later rounds (the same failure note) ran the tt deck at a 4 ps cap with stiffer code sources, a larger gmin, more Newton iterations or looser tolerances, and every variant stopped once the strobe ran, with singular-matrix warnings at internal nodes of devices that are off. Device evaluation is 87 % of the deck's time. At the 1 ps cap, vntol = 1e-5 and abstol = 1e-10 save about 8 % of the Newton iterations and move no figure by more than 0.03 ps, and the deck now uses them. In the clean run on 998e38b the six lane decks (five corners and 20 Gb/s) took 988 to 1098 CPU s each.

For the whole CI check, the five lane points spent 20 to 22 CPU minutes each in their decks, about 105 of the 193 CPU minutes. A 13 % saving there is about 14 CPU minutes, which brings the check to about 180 CPU minutes. That was estimated from the runs above, not measured by a whole CI run, and it remains well above the planned 110. The two stretch points stop in their model chains and gain nothing. The plan's 5 CPU minutes a point assumed a quiet machine, which this session never had (load 4 to 10 on 8 cores).

### Shorter run and sources without breakpoints

The run was 240 UI until the clean CI run of 0c11d0b (2026-12-21), in which the tt deck took 1,658 CPU s on a loaded machine, 6.9 s a simulated UI and 13.1 s a compared bit. Two changes took it to 228 UI and about 13 % less CPU, with the circuits, the 1 ps cap and every option unchanged.

The bench clocks, words, the neighbours' serial data and reset were V sources with PULSE and PWL waveforms, and ngspice sets a breakpoint at every corner of those. After each breakpoint it takes the next step at a tenth of the last one and at first order, and needs three or four steps to regain 1 ps. The 4 GHz clocks alone have 16 distinct corners a word and the neighbours two an edge, so the unchanged tt deck held 17,374 time points for its 15,000 ps. As B sources of time (`pwl(time, ...)`) the same waveforms set no breakpoints, and the same 240 UI took 15,014 points. Their corners fall on the 1 ps grid instead of on breakpoints, which moved the ck and ck_b edges by 0.16 ps on average and the sampler distances from the BUF_OUT eye edges by at most 0.34 ps (failure note "Lane: the first B-source deck left the TX clocks floating"). The timeline above then took the other 12 UI off, 4 UI at the start and 8 UI at the end.

Runs with fixed codes, `BROLANE_LANE_CODES=PU,PD,DELAY,DTRIM signoff sim signoff/brolane.toml lane --corner CORNER --at rate_gbps=16 --at wire_scale=1.0` on 2026-12-21, at most three of these beside three or four simulations of other benches on the 8 cores. The unchanged deck is that of 0c11d0b, the new one that of 2ec46dc. CPU is the bench's lane_cpu_s.

| Corner, deck | Codes | Simulated UI | Time points | Lane deck CPU (s) | CPU s a UI | CPU s a compared bit |
|---|---|---|---|---|---|---|
| tt, unchanged | 32, 33, 11, 24 | 240 | 17,374 | 697.8 | 2.91 | 5.49 |
| tt, B sources only (24f1b2d) | 32, 33, 11, 24 | 240 | 15,014 | 637.3 | 2.66 | 5.02 |
| tt, new | 32, 33, 11, 24 | 228 | 14,264 | 606.3 | 2.66 | 4.77 |
| ss, unchanged | 55, 53, 17, 22 | 240 | 17,360 | 660.3 | 2.75 | 5.20 |
| ss, new | 55, 53, 17, 22 | 228 | 14,264 | 575.5 | 2.52 | 4.53 |
| ff, new | 16, 18, 31, 25 | 228 | 14,272 | 633.1 | 2.78 | 4.98 |
| skew_vdd_high, new | 34, 36, 10, 27 | 228 | 14,264 | 594.0 | 2.61 | 4.68 |
| skew_vdd_low, new | 34, 33, 8, 17 | 228 | 14,264 | 611.9 | 2.68 | 4.82 |
| tt at 20 Gb/s (`--at rate_gbps=20`), new | 32, 33, 22, 25 | 229 | 11,464 | 507.3 | 2.22 | 3.99 |

The unchanged and the new tt deck were also run directly in ngspice side by side, started together (2026-12-21, in build folders of their own). They took 731.0 and 630.1 CPU s (ngspice's user and system time, which is what lane_cpu_s counts), 13.8 % less, and their waveforms were identical to those of the bench runs above. The deck thus costs 4.5 to 5.0 CPU s a compared bit on this machine, against 5.2 and 5.5 s for the unchanged deck in the same conditions and 13.1 s in the loaded CI run. The saving at tt and ss is 13.1 % and 12.8 %, and applied to the CI run's six lane decks of 1,650 to 1,900 CPU s it is about 220 to 250 s a deck.

Every figure of the new deck stays within 1 mV, 0.01 UI, 1 ps and 2 % of the unchanged deck's, with 0 errors and at least 127 neighbour edges at each corner:

| Figure, new deck less unchanged | tt | ss | ff | skew_vdd_high | skew_vdd_low |
|---|---|---|---|---|---|
| BUF_IN above, below the trip point (mV) | +0.00, -0.02 | +0.07, -0.29 | -0.06, -0.03 | -0.03, -0.13 | -0.01, -0.15 |
| BUF_OUT eye width (UI) | +0.0013 | -0.0011 | -0.0004 | -0.0052 | -0.0055 |
| ck from the early, late eye edge (ps) | +0.21, -0.05 | +0.13, -0.12 | +0.14, -0.05 | +0.19, -0.07 | +0.09, -0.12 |
| ck_b from the early, late eye edge (ps) | +0.34, -0.07 | +0.13, -0.12 | +0.14, -0.04 | +0.27, -0.24 | +0.30, -0.26 |
| energy | +0.02 % | +0.01 % | +0.3 % | +0.9 % | +0.2 % |

At 20 Gb/s the new deck gave 0 errors of 127 with 127 neighbour edges, BUF_IN 68.9 mV above and 100.1 mV below the trip point and a BUF_OUT eye of 0.731 UI, against 69.0, 100.1 mV and 0.73 UI in the README's stretch row. At ff and the two skew corners the comparison is with the rounded values of the clean run of 15f09f0 in the project's README (its lane table), since the unchanged deck was rerun only at tt and ss, so those differences hold the rounding of up to 0.05 mV, 0.005 UI, 0.05 ps and 0.0005 pJ/bit.
