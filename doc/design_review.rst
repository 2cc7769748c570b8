Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and worked from the
requirements and the plan alone. Each finding below came with a failing case. The plan was fixed
for each, and no requirement was eased. A second reading of the plan raised four more cases
(R1 to R4), which were checked with the shortest simulation that could show them. After the
first transistor lane, its netlists and waveforms and a review of the revised plan gave L1 to L13.
A reading of the lane at every corner, of the logic and its flow gave V1 to V17. Those built are
below (V1, V2 and V5 to V17); the receiver's findings (V3, V4) are not built yet and stand on the
pending list.

The "covered by" column names the bench or test that exercises the fix. Where it says "not built
yet", the part is on the pending list and the rule is carried in its description.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The four 8:4 outputs change together, so the 4:1 stage always reads one of them while it
       moves, and a notch or early edge appears about every fourth UI at ss.
     - high
     - Each q[k] is retimed by a flop on ck4g[(k+2) mod 4], after a common capture on ck4g1 (see R4).
     - txmux bench at ss and ff (notches, per-input skew, bit order); lane bench
   * - F2
     - A coupling ratio of 0.7 and crosstalk at 2 um pitch leave the BUF_IN eye near 45 to 58 mV a side.
     - high
     - Lines at 6 um pitch (Lm 0.04 nH/mm, Cm 10 fF/mm), Ctran of 120 fF gives k of 0.95 to 0.97.
     - tests/test_channel.py prints the far-end step for quiet, alike and opposite neighbours;
       frontend bench prints k; lane bench BUF_IN rows with both neighbours on PRBS
   * - F3
     - The even 1:4 demux races the divider, because the Johnson counter and the rising-edge
       sampler switch on the same strobe edge.
     - high
     - Demux flops, and the even copy runs on a second pair of divider flops clocked by ck_b,
       half a strobe period later.
     - demux bench at ss and ff (smallest distance from a data edge to a capturing edge); lane bench
   * - F4
     - Averaging straight and swapped ZQ codes does not cancel comparator offset, and a saturated
       search ends without an error.
     - high
     - Auto-zero with the inputs shorted at VDDQ/2, then one search. An end-of-range result is an error.
     - driver bench at every corner: the logic's search on transistor measurements of zq_replica
       and zq_comparator, rows zq_rzq_faults_flagged (RZQ open and shorted) and
       zq_unflagged_end_codes; tests/test_zq.py replays the search on known tables
   * - F5
     - The timing budget had no slack and left out the trip offset, duty-cycle error, strobe skew
       and a real sampler aperture.
     - high
     - Sense-amplifier sampler with an aperture of at most 8 ps, BUF_OUT target of 0.8 UI at ss,
       budget lines for offset, duty cycle and skew.
     - sampler bench at ss (aperture); delayline bench (duty-cycle error and skew); lane bench
       BUF_OUT width; the model bench's trained_margin_time, trained_margin_high and
       trained_margin_low at every corner
   * - F6
     - The corners never set VDD and VDDQ at opposite extremes, where the front end has least margin.
     - high
     - Corners skew_vdd_high and skew_vdd_low. The receiver's first stage is referred to VDDQ (see R1).
     - every bench runs at both skew corners; frontend bench prints the margins there
   * - F7
     - 63 delay steps cannot give 3.5 ps at ss and 110 ps at ff.
     - medium
     - 80 codes of switched gate loads, at least 115 ps at ff.
     - delayline bench at every corner (step, range, monotonic)
   * - F8
     - A front end can power up latched high, and a line held at 0 passes no edge to undo it.
     - medium
     - A reset in rx_frontend forces BUF_IN to VDDQ and turns the NMOS holder off.
     - frontend bench start-high case (start_high_errors); the lane ramps its supplies from zero
       with reset asserted
   * - F9
     - Writing the trained delay code in one step cuts strobe pulses, and the divider slips.
     - medium
     - The logic walks the code one step at a time, at least 8 strobe cycles apart, then realigns words.
     - delaystep bench at every corner (divider and ck periods while the code walks one step
       at a time, 8 strobe cycles apart, at both ends of the range); the logic bench checks every
       change of the delay code and dtrim in every case for one step and the spacing, and the
       model chain stops on a step out of turn
   * - R1
     - An inverter trip point follows VDD while BUF_IN follows VDDQ, so the skew corners lose
       margin. Simulated: a plain inverter sized to trip with ours at tt moved +50 mV against L at
       skew_vdd_high and -40 mV at skew_vdd_low, a 40 mV loss of the smaller margin.
     - high
     - The first stage's NMOS source is on VDDQ, so its trip point follows VDDQ. The smaller
       margin against the PRBS7 eye at buf_in stays 93 to 109 mV at all five corners, against 66 mV
       for the plain inverter at both skew corners.
     - frontend bench at every corner (plain_trip_mv against trip_mv; trip_offset_mv, row
       l10_frontend_trip_centring)
   * - R2
     - The model has no strobe path to the samplers, so the trained code and margin are not the
       lane's, and the duty-cycle budget of 4 ps is smaller than the strobe front end's offset effect.
     - high
     - The model must take the measured delay to the samplers for both strobe edges at each corner,
       with the strobe front end's 3-sigma offset, and report the trained code's distance from both
       transistor eye edges.
     - model bench at every corner (its strobe deck runs both strobe lines through two front ends
       at opposite 3-sigma offsets); lane bench (even_early_ps to odd_late_ps, each sampler's
       distance from both BUF_OUT eye edges)
   * - R3
     - A 5-bit comparator offset trim spans only about 2.2 sigma of a 21 mV sigma input pair.
     - high
     - The trim must be sized from the comparator's simulated 3-sigma offset, at least 6 bits, and
       calibration is run with that offset in both signs.
     - driver bench at every corner: sigma from the comparator's own device sensitivities, an 8-bit
       trim, rows zq_residual_offset_plus3 and zq_residual_offset_minus3 (at most 1.5 mV)
   * - R4
     - The phase between the 2 GHz and 4 GHz clocks was undefined, and the natural alignment sends
       bits out of order.
     - high
     - A common capture of the 2:1 outputs on ck4g1, then the staggered retiming. ck2g_in rises
       165 ps +/- 75 ps after ck4g_in0, stated at the ports.
     - txmux bench at both ends of the tolerance, at ss and ff (order_errors)
   * - L1
     - A single-ended 1010 strobe leaves its front end high for 90 of 125 ps at ss, and the pulse
       dies in the delay line.
     - high
     - A complementary strobe on two lines, two front ends and rx_strobe_merge ahead of rx_delay.
     - strobe bench at every corner (rows l8_strobe_duty_trimmed and l1_strobe_clock_spacing). Not
       met yet: at opposite 3-sigma offsets the two front ends put the duty error beyond the trim
       and drift, see doc/failures/strobe-frontend-drift.md
   * - L2
     - The front end was too slow at ss and its first stage worked in weak inversion: BUF_IN 62.6
       and 31.5 mV, BUF_OUT 0.15 UI in the first ss lane.
     - high
     - The driver runs at its calibrated code at every corner, the first stage is 8 pull-up fins
       over 60 pull-down fins with its NMOS source still on VDDQ, and the holders are released by
       stage1, which balances the rise and fall delays at ss.
     - frontend bench (row l2_frontend_rise_fall at ss); lane bench BUF_IN and BUF_OUT rows at ss.
       The input NMOS is still in weak inversion at ss, see doc/failures/frontend-ss-delays.md
   * - L3
     - The driver and S11 rows ran at the fixed code 32.
     - high
     - zq_replica and zq_comparator on transistors, the logic's calibration run in Icarus on their
       measurements at each corner, and resistance and S11 measured at the codes it chose.
     - driver bench at every corner, with the comparator at +3 and -3 sigma (rows driver_pullup,
       driver_pulldown, tx_return_loss and the zq rows)
   * - L4
     - analyse() in the lane bench had no test of its own, and its CPU figure counted the trip
       sweep as well as the lane.
     - medium
     - A synthetic lane waveform with a known answer, and a CPU figure for the lane deck alone.
     - tests/test_lane.py (planted errors in both halves, qe and qo swapped, missing nodes that
       must fail); the lane bench prints lane_cpu_s and cpu_s_per_bit for its deck alone
   * - L5
     - Every bench repeated its corner reading and exit handling, and block benches ran long.
     - low
     - One helper in benches/simulate.py (corner, bench_main), and shorter decks in the delay-line
       and txmux benches.
     - every block bench prints cpu_s; each stays under 3 CPU minutes a corner except where its
       failure note says otherwise
   * - L6
     - rx_delay.sp repeated one comment on every chain device and load.
     - low
     - One comment above each group.
     - reading circuits/rx_delay.sp
   * - L7
     - A phase blender as the merge passes the channel's pulse stretch on.
     - high
     - The merge sets its output on a rising edge of the complement line and resets it on a rising
       edge of the true line, so only like pad edges form the clock.
     - strobe bench, whose pads carry the first lane's ss stretch (above VDDQ/2 for 75.8 to 77 ps);
       with nominal trip points the high time stays at 62.5 ps at ss
   * - L8
     - Opposite trip offsets in the two strobe front ends add in the merged duty cycle.
     - high
     - A 6-bit duty trim on the merge's reset path, set by training (5 bits could not give 16 ps a
       side in steps of at most 1 ps), and a duty loop in each strobe front end
       (rx_strobe_frontend), gated by the other line, that stops the holders' drift and leaves the
       two front ends' delay difference of 4 to 10 ps for the trim.
     - strobe bench (trim table at every corner, rows l8_strobe_trim_step, l8_strobe_trim_monotonic
       and l8_strobe_trim_range, duty after trim and ck to ck_b spacing with the front ends at
       opposite 3-sigma offsets, rows l8_strobe_duty_trimmed and l1_strobe_clock_spacing); demux
       bench driven 2 ps off 50 %; model bench (trained_margin_time with the same offsets)
   * - L9
     - The model's pulse responses would be taken before calibration, at a code the lane never uses.
     - high
     - At each corner the lane bench runs the model chain first (calibration, pulses at the codes
       found, model, training) and then the lane on the codes it returned.
     - lane bench: it prints pulse_pu_code and pulse_pd_code beside pu_code and pd_code, and stops
       before the lane deck when they differ. Equal at tt (32, 33) and ss (55, 53) in the runs of
       the lane document
   * - L10
     - The BUF_IN budget had no line for centring the trip point in the PRBS7 eye.
     - medium
     - A 5 mV centring line in the budget, and a front end whose baseline does not pump under a
       1010 pattern.
     - frontend bench (row l10_frontend_trip_centring at ss and both skew corners). Missed at
       skew_vdd_low after six recorded attempts, see doc/failures/frontend-trip-centring.md
   * - L11
     - The CPU budget breaks once every lane point measures the blocks for its model.
     - high
     - The lane deck runs 216 UI for the 127 compared bits, and the lane bench's limit is set for a
       machine 3.3 times slower than a quiet one.
     - the lane bench prints lane_cpu_s, model_cpu_s, cpu_s and the deck's cpu_s_per_bit. Not
       met for the deck: 477 to 615 CPU s a point in the clean run of d542390 (2026-12-21)
       against 5 minutes; the deck keeps its 1 ps step (doc/failures/lane-time-step.md). The
       whole check took 26.4 minutes and 182 CPU minutes on 8 quiet cores in that run, with the
       model fault judged at ss alone, the model chain's strobe decks split and the lane deck cut
       to 228 UI; the 30-minute aim stays on signoff/pending
   * - L12
     - The TX serializer added pattern-dependent jitter and a rise and fall offset that no row saw.
     - high
     - A new 4:1 mux whose windows are gated from the clock phases alone, with two-device legs
       and reset stack nodes.
     - txmux bench at ss and ff (rows l12_serializer_ddj and l12_serializer_rise_fall); the lane
       bench prints the spread of the RX pad crossings
   * - L13
     - `make lane` ran three lane points and stopped on the unmet model rows before the eye plot.
     - medium
     - The target pins the rate and the wire load so that exactly one point runs, prints unmet rows
       as unmet and still plots. A crash or a missing figure fails.
     - tests/test_lane.py (plot and exit handling on a synthetic lane run); `make lane` on a clean
       clone ran one point at tt, printed every row as met and wrote the eye plot
   * - L14
     - The model's strobe deck ran at a 3 ps step, the lane at 1 ps, and over about a hundred
       stages that put the model's clocks about 7 ps away from the lane's, so the lane sampled
       12 to 19 ps after the early edge of a 50 ps eye.
     - medium
     - The strobe deck runs at the lane's 1 ps step (about 120 CPU s more a chain).
     - lane bench at every corner (even and odd distances from both BUF_OUT eye edges): 17.5 to
       26.5 ps from the early edge and 19.4 to 31.6 ps from the late one in the clean run of
       998e38b; doc/failures/model-strobe-step.md
   * - V1
     - From the merge input to the samplers the strobe path took 457 ps at tt and 570 ps at ss,
       against about 40 ps of front end on the data path, and moved about 1.2 ps per mV of VDD at
       ss, so about 6 mV of VDD after training moved a sampler out of the 1e-15 eye.
     - high
     - rx_delay's loads became switches with their capacitance behind them, on 14 stronger
       stages (insertion at ss and code 0 from 371 to 107 ps); the merge's two eight-stage trim
       chains became one switched-capacitor node a path (142 to 58 ps at ss); training keeps the
       lowest-code window (V14).
     - strobe bench (row v1_strobe_path_code0); delayline bench (row v1_delay_insertion); drift
       bench at ss (rows v1_strobe_path_trained and v1_drift_vdd_up, _down, v1_drift_temp_up,
       _down, on decks at VDD and temperature moved either way); doc/failures/delay-insertion.md,
       doc/failures/strobe-merge-delay.md
   * - V2
     - The strobe front ends' duty loop integrated on a node held only by off devices; in 20 us
       of idle it drifted near VDD, and after a restart neither front end toggled for about 10
       strobe periods.
     - high
     - The pump charges a node of its own, passed to the loop's node only while the partner line
       is high and parked at VDDQ when neither line is; 200 kohm on the pump node damps the loop.
       The receiver states a preamble of 20 strobe periods after a start or restart, and the lane
       starts its data after it.
     - strobeidle bench at every corner (rows v2_strobe_restart_pulses and
       v2_strobe_restart_high_time at ss and skew_vdd_high); tests/test_strobe_idle.py;
       doc/failures/strobe-duty-loop-idle.md
   * - V5
     - rx_delay's 79 enables had no drivers of their own; the lane drove them through ideal
       1 kohm and the bench through 2 kohm, and the switch gates couple to the chain.
     - medium
     - A two-inverter driver for each enable inside rx_delay (2-fin rvt, then 4 and 16-fin slvt)
       onto the gates of its two switches and plate holders; every bench drives the enables from
       sources as a logic output would. With the driver, 2 kohm in series with every enable moved
       the range at ss by under 0.01 ps, against 5.4 % without it.
     - delayline and delaystep benches at every corner; tests/test_delayline.py (the loads found
       through their drivers, an inverting driver refused); doc/failures/delay-insertion.md
   * - V6
     - Word-rate logic ran on the 2 GHz clocks behind toggling enables, so the flow timed about
       3,000 word flops at 500 ps and 4,386 endpoints missed at the slow Liberty.
     - high
     - tx_word_clk_i and rx_word_clk_i (1 GHz) enter as ports, each rising with its 2 GHz
       partner; only the byte stages run at 2 GHz, with the byte select taken from the word
       clock's phase. The SDC gives each word clock as a divide-by-2 of its byte clock.
     - flow bench (rows flow_setup_slow and flow_setup_fast); logic bench, 28 cases
   * - V7
     - Training kept a map of every passing code (7,900 of its 13,600 generic cells).
     - high
     - Start and length of the current and the kept run per lane and sampler, and of the common
       run on the AND of the lanes' pass bits; training is now 1,974 generic cells and the whole
       logic 15,962 (Yosys on 664384a).
     - flow bench (instance count printed); the five corner cases against a replay of the training
   * - V8
     - Every flop had an asynchronous reset (about 6,000 tie cells, recovery -381 ps), and the
       APB read was combinational from paddr to prdata (-323 ps).
     - medium
     - Reset only on control state, codes and output flops (1,199 of 3,820 flops); read data
       registered in the setup phase.
     - reset test in Icarus (0 unknown outputs); register_reset_and_access; flow bench
   * - V9
     - The flow's repair and placement were capped to save time, and detailed routing never
       finished.
     - medium
     - The stock modes, each exception kept only with a written reason and its measured cost
       (doc/flow.md).
     - flow bench in CI (row flow_route; its CPU and wall time printed)
   * - V10
     - One-line changes to the model's margin equations (the factor 2 of the timing margin, setup
       and hold swapped, the trip offset or the baseline dropped, a max for a min over the
       samplers) passed every test, which only asked for a margin above 0.2 UI and 10 mV.
     - high
     - Known-answer tests on square edges with unequal rise and fall delays and unequal setup and
       hold, each expected value worked from the inputs. Writing them found that an eye still open
       at the end of the model's phase window was cut there without an error; it now stops the
       evaluation.
     - tests/test_model_known_answers.py, whose docstring names the test that each of the ten
       changes fails
   * - V11
     - The logic bench's corner cases read hand-written figures, and a training that ended in an
       error, a step error or a stand-in block let the model chain print a figure.
     - high
     - The corner cases read the corner files that the model bench writes (model/corners, named
       runs); the model bench holds its own training on the file it has just written to the same
       checks; an error, a step out of turn, a check that misses or a missing replica stops the
       chain.
     - logic bench corner cases; model bench at every corner; tests/test_linkmodel.py (a failed
       training, step errors, a missed check and a missing replica each stop the chain)
   * - V12
     - Documents claimed equivalence proofs that were never kept, and tables from a superseded
       strobe deck.
     - medium
     - The proof claims withdrawn in the flow failure note, with what was run instead; the corner
       files and the training trace regenerated from named runs; the model document's results and
       fault tables, the lane note's results, the datasheet and the results by corner taken from
       the clean CI run of 9ef57e1.
     - reading; ``model/corners/*.json``, doc/training_trace.png and each results table name their run
   * - V13
     - A retrain that is a full training can move sampling by one UI and swap the samplers while
       reporting success.
     - high
     - Tracking mode: a retrain timer (RETRAIN), a retrain that walks out only from the present
       code, and old codes kept with an error flag when the window reaches a line end or the
       present code fails.
     - logic bench: retrain_follows_moved_eye (5 ps at the ss corner file),
       retrain_window_at_line_end, retrain_closed_eye_keeps_codes
   * - V14
     - Training picked the widest eye anywhere in the line, where a high code drifts nearly as much
       as the whole path.
     - high
     - Training keeps the lowest common run whose width is within one code of the widest.
     - corner cases (the code lies in that run); the ss training trace keeps codes 23 to 30 over
       51 to 58; the drift bench's rows v1_drift_vdd_up, _down, v1_drift_temp_up and _down
       at ss, and its path from the merge inputs to ck at the trained code (drift_path_ps)
   * - V15
     - The plan gave the duty trim 5 bits and +/-16 ps, which one sign of a 6-bit trim centred at
       32 cannot hold.
     - medium
     - 6 bits in the circuit and the logic, code 32 for no trim.
     - strobe bench rows l8_strobe_trim_range, l8_strobe_trim_step and l8_strobe_trim_monotonic;
       the logic bench's register cases
   * - V16
     - Window centres compared in delay codes hide up to one code of duty error.
     - medium
     - The trimmed sampler's window edges are found by stepping the trim at the untrimmed window's
       edge codes. That leaves one trim step against the centre that those codes give; the
       untrimmed edges are only known to a code, so up to half a delay step more remains for an
       eye off the code grid (1.11 ps for a quarter code in a design run).
     - odd_window_half_code_late (one trim step for an eye on a code); the corner cases
   * - V17
     - The CPU table's rows did not add to its total, and the instance budget did not close once
       the maps and ties were removed.
     - medium
     - Every change in the CPU table with its own number, about 340 CPU minutes in all, and at most
       30,000 instances after placement.
     - the flow bench prints its instance count; the README quotes the whole CI's wall and CPU
       time of the run whose figures it shows
   * - M1
     - The seeded draw put the trip offset 16 % below 3 sigma of 15 mV a device; at the full
       offset ss trained to 0.187 UI.
     - high
     - Whitened draw; output inverter at 6 over 8 fins.
     - rows frontend_trip_sigma, trained_margin_time
   * - M2
     - No bench drove the run test from the calibrated TX driver; a deck with two pad_esd on the RX
       pad lost an isolated one at ss.
     - medium
     - Driver run test, calibrated and two weaker codes; margin 50 mV at ss.
     - row frontend_driver_runs
