# Link model

The link model gives the trained margins of the lane at an estimated error rate of 1e-15, at every corner, and the eye of a given bit pattern for comparison with the transistor lane. It is a peak-distortion analysis on step responses simulated in ngspice at the same corner and in the same run, with Gaussian noise and jitter added on top. The Python lives in `model/` (pulse responses and peak distortion in `pulse.py`, noise, jitter and margins in `margin.py`, the strobe path and training in `strobe.py`, the whole corner in `link.py`). `benches/linkmodel.py` makes the block measurements, builds the model, writes the corner-parameter file and runs the logic's training on it. The model bench and the lane bench both call its `chain()`.

## Edge responses

The driver is an N-over-N stage from VDDQ, and its pull-up and pull-down legs are different devices, so at ss a falling edge is not the mirror of a rising one. We therefore take a rising and a falling step response separately and superpose one per transition (the multiple-edge-response method of "Multiple Edge Responses for Fast and Accurate System Simulations", IEEE Transactions on Advanced Packaging, 2008). With r(t) and f(t) the changes at the RX pad after a rising and a falling edge launched at t = 0, a pattern b[j] (bit j from j UI) gives

    v(t) = v0 + sum over j of  r(t - j UI)  where b[j-1] = 0, b[j] = 1
                               f(t - j UI)  where b[j-1] = 1, b[j] = 0

Every response comes from one transient deck at the corner: the bench's 100 ohm serial source with 15 ps edges drives tx_predriver, tx_driver and pad_esd at the calibrated codes, the coupled line `channel_coupled` carries the victim and both neighbours, and each far end has pad_esd and rx_frontend. The victim rises and falls, then each neighbour does the same, 480 ps apart. A neighbour's responses are read at the victim's RX pad.

## Peak distortion

The worst eye is found over every bit history. The value at a sampling time is a sum of terms that each depend on one pair of neighbouring bits, so a dynamic program over the bits (oldest first, keeping the lowest and the highest partial sum for each value of the latest bit) gives the exact extreme over all patterns. The cursor bit is fixed to 1 for the lowest one and to 0 for the highest zero. The three bits after the cursor are kept too, because their edges close the far side of the eye. Each neighbour carries its own data, so its own worst case is found the same way with no fixed bit and added to the victim's.

As an example with made-up edges, take a rise that reaches 0.24 V in its first UI and 0.3 V after it, and a fall that drops by 0.18 V in its first UI and 0.3 V after it. The lowest one is 0.24 V (a one after a zero) and the highest zero is 0.3 - 0.18 = 0.12 V (a zero after a one). A single pulse response would have made both sides equal. `tests/test_model.py` holds this case and its swap.

## From the RX pad to BUF_IN

The front end is mapped by its coupling ratio k, its holder time constant tau, and the levels L and H that the two holders hold through long runs:

    dv/dt = k dVpad/dt - (v - Vtarget)/tau,    Vtarget = L while the output is low, H while it is high

so an edge at BUF_IN is k HP[pad edge] + (H - L) LP[step], with HP = s tau/(1 + s tau) and LP = 1/(1 + s tau). The output state changes one buffer delay after the coupled edge crosses the trip point. The responses at BUF_IN are extended to six time constants (tens of ns), so the bit history runs to a few hundred bits and covers long runs as well as dense patterns. A neighbour's edge passes the same high-pass and changes no state.

The holder model leaves part of the pattern-dependent baseline out, because the real holders are not linear. We take the front end's measured PRBS7 levels (the mean one and mean zero at the widest phase) and add the difference between their middle and the model's middle for the same 127 bits as a constant shift at BUF_IN. The bench prints it as `baseline_mv`.

## Timing, noise and jitter

The eye in time is where the lowest one lies above trip + 3 sigma and the highest zero below trip - 3 sigma, which is the eye seen by a front end at either extreme of its trip offset. It is moved to BUF_OUT by the buffer delays (the later of rise and fall at the start, the earlier at the end, so a rise-fall difference narrows it), and referred to the sampler clock by the sampler's setup and hold:

    clock window = [start + max(t_rise, t_fall) + t_setup,  stop + min(t_rise, t_fall) - t_hold]

Each end then moves in by Q sigma_t, with sigma_t = sqrt(sigma_j^2 + (sigma_n / slope)^2), where sigma_j is 0.5 ps rms strobe jitter, sigma_n is 1.5 mV rms noise at BUF_IN and the slope is that of the eye contour at that end. Q = 7.94 gives 1e-15 on each side. The voltage margins are read at each sampler's trained instant at BUF_IN (its clock edge, moved to the middle of its aperture, less the mean buffer delay):

    margin_high = one - (trip + 3 sigma) - Q sigma_n,    margin_low = (trip - 3 sigma) - zero - Q sigma_n

The jitter is left out of the voltage margins and the voltage noise is carried into time only through the slope, so each margin counts each random term once.

The eye is searched over phases from a quarter UI before the pad's half swing to 1.25 UI after it. An eye still open at either end of that window has an end we don't know, so the evaluation stops with an error there rather than cut it. tests/test_model_known_answers.py holds these equations to answers worked by hand on square edges, with unequal rise and fall delays (20 and 22.25 ps), setup and hold (3 and 4 ps) and the worse sampler taken in both orders.

## Strobe path and training

Each sampler's clock edge is placed by the delay from the strobe pads to the samplers at delay code 0 and trim 32, the middle of the 6-bit trim (even on ck, odd on ck_b), the delay added by each delay code, and the shift of the trimmed edge by each trim code. The strobe deck runs strobe_t and strobe_c through their own TX paths and lines into rx_strobe with its two front ends at opposite 3-sigma trip offsets (t at +3 sigma, c at -3 sigma), so the duty error that the trim has to remove is in the model (R2). All times are folded into one UI against the lane's bit boundary, which is the source's edge in both the data and the strobe decks.

A sampler passes at (code, trim) when |wrap(edge - centre)| <= width/2, the rule of the corner-parameter file. The logic's own training (`tb/train.py`, the RTL in Icarus with the driver codes loaded through the override registers) walks the codes on the corner-parameter file and returns the delay code and trim. The model then takes the margins at those codes. The timing margin is twice the smallest distance from either sampler's edge to either end of its window, in UI, which is the window width less twice the centring error. The voltage margins are the smaller of the two samplers'.

## Parameters

| Parameter | Where it comes from |
|---|---|
| driver codes, ZQ record | `zq.calibrate()` and `zq.zq_parameters()` on the replica and comparator when they are cells of the bench; until then a code sweep of the driver at mid-swing, nearest to 50 ohm (see below) |
| victim and neighbour edges at the RX pad | the edge deck of `benches/linkmodel.py`, at the calibrated codes |
| k, tau, L and H, trip point, trip sigma, PRBS7 levels | `frontend.model_parameters()` (L and H after 64-bit runs) |
| buffer delays (BUF_IN at the trip point to BUF_OUT at VDD/2) | the victim's front end in the edge deck |
| sampling instants at code 0 and trim 32 | the strobe decks of `benches/linkmodel.py` (settling and measuring) |
| delay by code | rx_delay and rx_clkbuf at codes 0, 40 and 79 in one deck, linear between them |
| trim by code | rx_strobe_merge alone at trims 0, 16, 32, 48 and 63 in one deck, linear between them |
| sampler setup and hold | the sampler bench's sweep (`sampler.run_offsets()`), coarse 5 ps and fine 1.5 ps steps |
| strobe jitter, noise at BUF_IN, error rate | 0.5 ps rms, 1.5 mV rms, 1e-15 (assumed by the specification) |

Every parameter is measured in the same run at the corner the bench is given, and nothing is cached. The edge deck and the delay table run at a largest time step of 3 ps, which puts the pad crossings about 0.6 ps later than at 1 ps for less than half the CPU time, and a deck whose time step collapses (at ff) is run once more at 2 ps. The delay and trim tables run with KLU and the lane deck's looser vntol and abstol, which gave the same tables within 0.003 ps at tt for about 24 % and 10 % less CPU (failure note "Model chain: KLU and looser tolerances in the chain's other decks"). The edge deck, the sampler sweep and the strobe decks saved nothing measurable that way and keep ngspice's defaults. The strobe deck runs at the lane's 1 ps (0.5 ps on a retry), because its clocks pass about a hundred stages and at 3 ps they came about 7 ps away from where the lane puts them (failure note "Model chain: the strobe deck's time step moved the clocks by 7 ps").

## Corner-parameter files

`make corners` runs the model bench at all five corners and copies each run's `corner_parameters.json` to `model/corners/CORNER.json` for the logic's bench. The file follows the shared schema. Its `source` names the command, the date and the source of each block measurement. The eye centre and width are the clock window above at 1e-15, and every lane has zero skew because the model has one lane.

## Results

From the model bench of the clean CI run of 439843e (2026-12-22, `signoff run signoff/brolane.toml` called by `bash .ci/run`), with no stand-in, beside every other bench on 8 cores. The trip offset is 3 sigma of 15 mV on each device of the first stage. The margins are the model's at the codes that the logic's training chose.

| Corner | margin (UI) | above trip (mV) | below trip (mV) | pu, pd code | delay code, trim | BUF_IN eye at trip +/- 3 sigma (ps) | clock window at 1e-15 (ps) | CPU s |
|---|---|---|---|---|---|---|---|---|
| tt | 0.290 | 22.2 | 56.2 | 32, 33 | 12, 20 | 37.9 | 20.4 | 211 |
| ss | 0.211 | 17.2 | 20.0 | 55, 53 | 17, 21 | 34.8 | 15.5 | 217 |
| ff | 0.459 | 35.9 | 79.2 | 16, 18 | 32, 21 | 44.3 | 29.2 | 299 |
| skew_vdd_high | 0.461 | 36.2 | 39.9 | 34, 36 | 10, 24 | 46.5 | 31.2 | 155 |
| skew_vdd_low | 0.237 | 41.8 | 21.2 | 34, 33 | 8, 12 | 35.5 | 16.8 | 181 |

The corner files in model/corners, which the logic bench reads, come from `signoff sim signoff/brolane.toml model --corner CORNER --at wire_scale=1.0` on the circuits of 439843e (2026-12-22) and hold the same codes and margins as this run.

The specification asks for at least 0.2 UI and 10 mV on each side, and the model meets all three rows at every corner. At ss only 0.011 UI is left over the timing row: the clock window is 15.5 ps, and the delay step of 2.16 ps leaves each sampler about 1 ps from its centre (failure note "Front end: a seeded mismatch draw narrower than 15 mV a device, and the ss timing margin behind it"). With the 5-bit trim and the earlier strobe front ends the training ended at trim 0 at every corner, and the timing row missed at ss (0.159 UI) and skew_vdd_low (0.196 UI), as the failure note "Strobe merge: the duty trim cannot reach opposite 3-sigma trip offsets" records. The duty loops now take the two strobe front ends' offsets down to 4 to 10 ps and the trim takes the rest, so training stops inside the range at every corner (trims 17 to 27 around the middle 32).

The strobe runs 48 periods, because the duty loops need up to 30 to settle, but only the last 7 run through rx_delay, rx_clkbuf and rx_div4, which hold three quarters of the devices. A settling deck runs the TX paths, lines, pads, front ends and merge for the first 41 periods, with the first three stages of rx_delay as the merge's load. The measuring deck is the whole strobe deck from the settling deck's last point to the end. Its operating point holds every node that carries charge at the settling deck's value and then lets go, so the devices start consistent with it. The path behind the merge starts at rest with the merge output's level, and the divider from reset. Each line inductor starts from its own current through a source beside it that steps to zero in the first 10 fs. An .ic cannot give an inductor's current, and lines started flat threw the duty nodes by tens of millivolts (failure note "Model chain: restarting the strobe deck from a settled state"). The settling deck must show the merge output's edges settled in phase, and both decks must show each duty node moving by less than 2 mV between the means of the first and the last of the last three periods. The bench prints those moves (`strobe_duty_drift_*_mv`). The split decks put the clocks within 0.06 ps of the single deck at tt, ss and ff for 38 to 41 % of its CPU time.

The block measurements take more than the 1.5 CPU minutes that the architecture's budget gives them. In an earlier run at ss the simulators' own times were 21 s for the ZQ calibration, 20 s for the front end, 20 s for the edge deck, 48 s for the strobe decks (then 13 periods) and 35 s for the sampler sweep. At ff the edge deck, the delay table and the sampler sweep each needed their retry at a shorter time step.

## Planted fault

The model's rows are guarded by one planted circuit slip, `frontend_holder_switch_rvt`, which must make the trained timing margin at ss fail (trained_margin_time_ss, a row of our own that holds the specification's 0.2 UI at ss alone). Its patch netlists the switch of the data front end's NMOS holder as nmos_rvt instead of nmos_slvt. With the higher threshold the NMOS holder loses against the low holder, so the PRBS7 middle at BUF_IN settles lower and the ones come closer to the trip point, which narrows the eye at the trip point as well as its height. The strobe front ends have holders of their own in rx_strobe_frontend and do not carry the slip.

In the clean CI run of 439843e the faults check ran the model bench at ss on a copy of the project with the patch. The margins without it are those of Results above.

| Corner | timing margin without (UI) | with (UI) | above trip without (mV) | with (mV) | below trip with (mV) | delay code, trim with |
|---|---|---|---|---|---|---|
| ss | 0.211 | 0.010 | 17.2 | 3.9 | 36.7 | 18, 22 |

The timing row fails at ss, by 0.190 UI, and the margin above the trip point misses too, by 6.1 mV. With the higher threshold the NMOS holder loses against the low holder, so the PRBS7 middle settles lower and the ones come closer to the trip point. In the clean CI run of 9ef57e1, at the narrower trip offset of that time, the same slip was run at every corner and failed a row only at ss (0.079 UI there, 0.233 to 0.369 UI at the other corners, and more at skew_vdd_low than without it, where the lower middle moves the eye towards the trip point's centre). So the fault is judged on the ss row of its own: signoff reruns a fault's row at every corner of that row, and with the specification's row at all five corners the faults check ran five model chains for a failure that only one of them shows (1,507 s of the faults check in a whole run of 0c11d0b on 8 cores).

The PRBS7 middle is the mean of the front end's measured one and zero levels under PRBS7 (`frontend.model_parameters()`), which the model takes for its baseline.

The earlier tries below, the first two from the step before, were made before the strobe front ends had a cell of their own, when a slip in rx_frontend reached the strobe too. They ran with the same command at the corners named, and the figures are the margin above the trip point.

| Slip | Result |
|---|---|
| first stage's input NMOS at 30 fins instead of 60 | tt 8.9 mV, but the bench stopped at ss and skew_vdd_low |
| sampler tail at 2 fins instead of 6 | moved only trained_margin_time, which already fails at ss and skew_vdd_low |
| tx_driver with 12 cells instead of 24 | ss: ck never rose in the strobe deck |
| predriver's pull-down data inverter with a PMOS of 8 fins instead of 48 | ss: ck never rose in the strobe deck |
| the same inverter with n and p swapped (48 and 24 fins) | ss 13.9 mV, row met |
| the same inverter with a PMOS of 16 fins | tt 18.8 mV; ss -66.5 mV only because training found no window, and 20.1 mV at the best phase |
| NMOS of 4 fins in either data inverter of the predriver | ss strobe deck alone: ck and ck_b rose only two to four times |
| front-end clamp as pmos_rvt | tt 21.0 mV |
| NMOS holder's switch as nmos_lvt | tt 15.5 mV |
| NMOS holder's follower as nmos_rvt | ss 9.93 mV, too close to the limit to be a firm catch |
| both NMOS holder devices as nmos_rvt | tt 12.1 mV; ss training found no window |

The row marked "strobe deck alone" reran the strobe deck of a model run at ss with the changed netlist.

## Drift after training

Training cancels the strobe path's insertion only at the supply and temperature where it ran. After that, the sampling edges move with the whole strobe path while the data eye moves only with the data front end, so a step of VDD or temperature walks the trained codes towards an eye edge. The drift bench (`benches/linkmodel.py --drift`) runs the model chain, measures how far each edge moves and works out the step that the trained margins take. Signoff runs it at ss, where its rows are. Until the clean run of 15f09f0 the drift decks ran in the model bench at every corner, and so again in each of the model fault's five chains, which took that run's fault phase to about half an hour; the lane bench never ran them.

We run two short decks at the corner and at four steps: VDD 10 mV up and down (VDDQ stays at the corner's value) and the temperature 10 degrees up and down. The decks hold only what training does not cancel. The TX paths and lines of data and strobe are the same circuits, so they are left out.

| Deck | Contents | Measured |
|---|---|---|
| clock | rx_strobe_merge at the trained trim, rx_delay at the trained code and rx_clkbuf, driven by complementary 8 GHz edges of 15 ps through 100 ohm, with rx_div4 and two rx_sampler on ck and ck_b | delay from in_c to ck (even) and from in_t to ck_b (odd) |
| front end | both strobe front ends at opposite 3-sigma trip offsets with the merge as their load, on the strobe bench's 1010 pad waveform, and a data front end with its pad and two samplers' load, on PRBS7 between the same pad levels | pad-to-output delay of each strobe line's rising edge after 30 periods (the duty loops must settle), and the data front end's rise and fall delays |

The strobe front ends are in the deck because their delay moves about as much as the data front end's, and the deck measures that instead of assuming it cancels. At ss they move 0.12 ps per mV against 0.10 for the data front end. The path from the merge inputs to ck moved 1.43 ps per mV before it was cut and about 0.37 after.

The corner's header sets the temperature with `.temp`. Each deck adds its own `.temp` after the header, which ngspice takes instead, and the bench reads "Doing analysis at TEMP" in every log and stops if it is not the step's temperature. The upper step at ss runs at 115 C and the lower one at ff at -10 C, outside the specification's range, because the rows ask for 10 degrees either way from every trained state.

After a step, the even edge has moved by the change of the complement line's front end plus the change from in_c to ck, and the odd edge by the true line's front end plus in_t to ck_b. The data eye starts at the later of the data front end's rise and fall delays and ends at the earlier, as in the model's clock window. With the trained margins (left, right) of each sampler at 1e-15:

    left' = left + d_edge - d_start,    right' = right - d_edge + d_stop

Each margin is taken as linear in the measured move, so a margin m that changes by c < 0 over the 10 mV or 10 degree step reaches zero at m x 10 / (-c). The step printed is the smallest over both samplers and both sides, worked separately for the step up and the step down. For example, on the path before the cut, the even sampler's left margin at ss was 7.25 ps, its edge moved 15.06 ps earlier at +10 mV and the eye start 0.45 ps earlier, so the margin shrank by 14.61 ps and reached zero at 7.25 x 10 / 14.61 = 4.96 mV. A step that shrinks no margin is printed as 1000, and a margin that is already closed gives 0.

The retrain interval comes from the example that the DDR3 SDRAM Standard (JESD79-3) gives for the interval between ZQCS commands, in the notes to its table of timing parameters by speed bin: a drift of 1 degree and 15 mV a second, and an interval of ZQCorrection / (Tsens x Tdriftrate + Vsens x Vdriftrate). Our steps stand in for the correction over each sensitivity:

    t = 1 / (15 mV/s / min(VDD up, VDD down) + 1 C/s / min(temperature up, temperature down))

The two drifts are added in their worse directions, as in the standard. Where the VDD and the temperature step end on different margins this is shorter than needed. The RETRAIN register counts pclk cycles at 250 MHz, so it must hold at most t x 2.5e8.

The figures at every corner with the strobe path as built are on the generated page Drift after training (doc/drift.md), from the last clean run. The step was first run on the path before it was cut (rx_delay of 34 stages with gate loads and the merge with two eight-stage trim chains), and that run shows what the cut bought:

| Figure, path before the cut | ss | tt | tt, wire loads doubled |
|---|---|---|---|
| trained delay code, trim | 26, 26 | 15, 24 | 11, 23 |
| merge inputs to ck at the trained codes (ps) | 604.7 | 416.9 | 478.9 |
| that path's move (ps/mV, ps/C) | -1.431, 0.285 | -0.912, 0.383 | -1.064, 0.425 |
| strobe front ends' move (ps/mV, ps/C) | -0.121, -0.028 | -0.116, -0.025 | -0.132, -0.030 |
| data front end's move (ps/mV, ps/C) | -0.100, -0.031 | -0.090, -0.029 | -0.105, -0.033 |
| sampling edge against the data eye centre, worse sampler (ps/mV, ps/C) | -1.458, 0.293 | -0.958, 0.397 | -1.100, 0.439 |
| VDD step up, down (mV), rows v1_drift_vdd_up and _down at ss, at least 10 | 4.96, 6.70 | 11.99, 13.52 | 8.45, 9.00 |
| temperature step up, down (C), rows v1_drift_temp_up and _down at ss, at least 10 | 42.2, 21.0 | 33.8, 28.1 | 23.8, 20.6 |
| retrain interval at 15 mV/s and 1 C/s (s) | 0.326 | 0.777 | 0.549 |
| CPU s of the drift decks | 244 | 277 | 261 |

These figures come from `signoff sim signoff/brolane.toml model --corner ss` and `--corner tt` on the working tree of 73a994c with this step added (2026-12-21, outside CI, on a machine shared with other runs). The tt run took its point with wire loads doubled as well. At ss with wire loads doubled the chain stopped in the trim table before training ("the trim must move only the falling edge of the merge"), as it does in the clean CI run, so there are no drift figures there. The other corners have not been run with this step.

Both VDD rows miss at ss, as finding V1 expected of today's strobe path: 605 ps from the merge inputs to ck moves about 14.6 ps for 10 mV against early and late margins of 7.3 and 9.7 ps. The rows wait for the path to be cut (at most 200 ps at code 0 at ss) and run unchanged on the new circuits, as long as rx_strobe_merge, rx_delay and rx_clkbuf keep their ports. Both temperature rows are met at ss, because the path moves only 0.29 ps a degree there. To keep the ten decks near 4 CPU minutes a corner, the merge-to-ck deck stops 900 ps and four strobe periods after a quiet start of 700 ps (which lets the line's own start-up edges leave ck), and the front-end deck runs 35 strobe periods.

## Stand-ins and limits

- The driver codes come from the RTL search on the replica and comparator (`zq.calibrate()`). `benches/linkmodel.py` keeps a code sweep of the driver for a configuration without those cells, and its ZQ record then has an ideal trim of 0.25 mV a code with no offset, which the source string says.
- The strobe bench's `path_table()` is not used. In the model bench at ss on 2026-12-20 it stopped with no output edge near 2557 ps, and it took 83 CPU s against about 48 s for our three strobe decks.
- The delay table is measured on ck and used for both samplers.
- Peak distortion is a worst case over every pattern, runs of a few hundred bits included, so it is below the eye of 127 bits of PRBS7. The lane bench compares the eye of its own pattern, from `linkmodel.pattern_eye()`, with the transistors.
- The delay and trim tables are linear between the codes simulated.
- The strobe jitter, the noise and the error rate are assumptions, and a rate from the model is an estimate.
- The drift steps are linear in a move measured 10 mV or 10 degrees away. The drift decks do not measure the sampler's setup and hold again at each step, they move VDD alone (VDDQ stays), and their pads are driven by the strobe bench's pad waveform rather than through the TX paths and lines.
