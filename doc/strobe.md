# Complementary strobe, rx_strobe_frontend and rx_strobe_merge

The forwarded 8 GHz strobe travels on two lines. strobe_t carries 1010 words and strobe_c 0101 words, each from its own copy of the TX path onto its own interposer line, so the rising edge of strobe_c comes half a strobe period after that of strobe_t. Both lines idle low. At the receiver each line has its own pad and rx_strobe_frontend, and rx_strobe_merge combines the two front-end outputs into one clock for rx_delay, rx_clkbuf and rx_div4.

A single-ended strobe lost its duty cycle in the first lane, because the channel stretches a 1010 pulse (at ss the RX pad was above VDDQ/2 for 77 of 125 ps) and the front end's rise and fall delays differ. The merge therefore builds every clock edge from a rising pad edge. The complement line's rising edge sets the output and the true line's rising edge resets it, so the high time is the spacing of two rising edges of like lines, half a period, whatever the stretch and whatever the front ends do with falling edges.

## rx_strobe_frontend

The strobe front end is rx_frontend (coupling capacitor, holders, clamp, reset and buffer, device for device, with the first stage taken from the subcircuit `rx_frontend_buffer`) plus a duty loop. The loop is needed because the merge takes the rising edge of each line, so a trip offset in one front end moves its clock edge by the offset over the slope of the rounded strobe edge at `buf_in`. With the two front ends at opposite 3-sigma offsets the merged high time started 12 to 23 ps off and kept drifting, because the holders act on each front end's own output level, which is positive feedback on the duty cycle under a clock (failure note "Strobe front ends at opposite 3-sigma offsets").

The loop holds the output duty cycle of each front end at a fixed target. Both front ends have the same target, so each crosses at the same place on its own waveform, and a crossing error common to both cancels in the merge. It works only while the other line (the partner) is high:

- A pump charges the node `duty` through 22 kohm while `buf_out` is low and discharges it through 12 kohm while `buf_out` is high. It works on a node of its own, `pump`, which reaches `duty` through a 4-fin nmos_lvt pass device on the partner line. The two windows balance when the front end is high for about 78 to 84 ps of each 125 ps period, depending on the corner, close to the 61 % duty of the pad.
- `duty` sits on 5 fF in series with 40 kohm to VDDQ. The resistor is the damping zero, sized so that the loop does not undershoot by more than 2 ps after a restart at ss with the front ends at opposite 3-sigma offsets. The pump current through it also gives a fast proportional kick in every period, so the loop catches the holders' drift from the first periods on. A further 200 kohm from `pump` to VDDQ makes the integrator slightly lossy while the partner line is high. It damps the loop, which then comes within 2 ps after 11 to 16 periods at ss instead of 19 to 26, and it leaves about 1 ps more of the offsets to the trim (failure note "Strobe front end: the duty loop lost its state in idle").
- A pair of 8-fin nmos_slvt devices compares `duty` with VDDQ and steers its tail current into `buf_in`, pushed through a 6-fin pmos_lvt mirror when `duty` is above VDDQ and pulled directly when it is below. The tail runs through a switch on the partner and 600 ohm.

Both lines idle low, so in idle the pump and the tail are both off and nothing lifts `buf_in`. A NOR of the partner line and `buf_out` then parks `pump` at VDDQ. While the strobe runs one of the two is always high, so the park stays open. In idle the pass device has only `duty` minus VDDQ across it, with its gate about VDDQ below both ends, and `duty` keeps the value the loop had at the stop (below). After reset `duty` starts at VDDQ, which means no correction, and the loop builds it up from there.

The loop cancels the level part of the offset. What it leaves is the difference in delay through the two buffers, because the NMOS offset of the first stage also changes its drive, and that moves both edges of one front end the same way. At equal duty cycles the rising edges still differ by about 4 to 9 ps, which the trim takes back.

| Port | Direction | Function |
|---|---|---|
| pad | input | strobe pad, after pad_esd |
| rst | input | forces `buf_in` and `duty` to VDDQ, active high |
| partner | input | `buf_out` of the other strobe front end |
| buf_out | output | full swing at vdd, to rx_strobe_merge and the partner |
| vdd, vddq, vss | supply | |

`.subckt rx_strobe_frontend pad rst partner buf_out vdd vddq vss dvtn=0 dvtp=0`

dvtn and dvtp are the threshold offsets of the first stage, as in rx_frontend.

### Settling and idle

Design runs of the strobe bench's deck (pads, both front ends, the merge at trim code 16) with 10 ns of idle between the release of reset and the first strobe edge, then 80 strobe periods (48 at ff and skew_vdd_high), ngspice, 2026-12-20. They ran on the loop before the pass device, the park and the loss were added, and the idle and restart runs below give the settling from reset with them. Plus and minus are as in the testbench below. The final value is the mean high time minus 62.5 ps over the last 64 periods (40 at ss, 24 at ff and skew_vdd_high). "Settled" is the first period from which every mean of two neighbouring periods stays within 0.3 ps of the final value (two periods, because the pad's rise and fall spread alternate).

| Corner | plus: final, settled from | minus: final, settled from | no offset: final | within 10 ps from | `buf_in` after 10 ns idle against VDDQ | margin to the trip point 3 sigma low | VDD current in idle, six front ends and three merges |
|---|---|---|---|---|---|---|---|
| ss | +4.78 ps, period 31 | -4.78 ps, period 29 | 0.00 ps | period 11 | -3.5 mV | 112 mV | 3.75 uA |
| tt | +5.07 ps, period 20 | -6.00 ps, period 15 | -0.47 ps | period 6 | -0.6 mV | 126 mV | 0.84 uA |
| ff | +4.49 ps, period 13 | -5.35 ps, period 8 | -0.29 ps | period 3 | +0.1 mV | 133 mV | 0.63 uA |
| skew_vdd_high | +3.66 ps, period 17 | -3.74 ps, period 12 | -0.01 ps | period 5 | +2.7 mV | 120 mV | 7.96 uA |
| skew_vdd_low | +7.93 ps, period 23 | -9.56 ps, period 21 | -0.73 ps | period 10 | -4.4 mV | 116 mV | 0.32 uA |

The margin is the strobe bench's trip point at the 3-sigma low offset minus the idle level of `buf_in`. The idle current is at most 1.3 uA a front end even if all of it were theirs, against the 10 uA allowed. No front end lost an edge in any of these runs. The merge did, once: at ss in the plus case it passed no set pulse for the complement's rising edges in periods 2 to 4, because the complement front end, whose trip sits 3 sigma low, was high for 90 of 125 ps there and its output low for only 34 ps, which the eight-stage merge of that time swallowed at ss. Without the loop the same front end is low for 37 ps, which that merge still passed. A weaker push device (5 or 4 fins against the mirror's 6), which starts the loop with a small pull on both levels, kept those pulses, but the loop then took more than 48 periods to settle at ss, so it was not kept. The largest early errors were +19 and -21 ps in the second and third periods at ss and skew_vdd_low, so the loop settles in 15 to 30 periods, not the 16 we aimed for, and the bench waits 40.

### Idle and restart

The strobe may stop and restart without a reset, so the loop keeps its state through an idle of at least 20 us, and the receiver is given a preamble. After a start or a restart the strobe runs for 20 periods (40 UI, five words of the lane) before the clock is used. After those, no merged pulse may be missing or extra, and every merged high time must be within 2 ps of the settled one. The rows v2_strobe_restart_pulses and v2_strobe_restart_high_time hold this at ss and skew_vdd_high, and the preamble is `PREAMBLE_PERIODS` in benches/strobe_idle.py.

The strobeidle bench checks it at every corner. It drives the two copies of the strobe bench's middle-code path (plus and minus, trim code 32, the same pad waveform) for 40 periods from reset, holds both lines at 0 V for 20 us and restarts them for 32 periods, strobe_c again half a period after strobe_t. The settled high time is the mean of the last eight periods before the stop, and a period's error is its merged high time minus that. Each rising edge of pad_c opens a period. Its pulse is missing when the merged output does not rise within 45 ps of the settled set delay after it, or does not fall within 45 ps of where the next pad_t rise puts the fall, and a merged rise that belongs to no pad_c edge is extra. The start from reset and the restart are both counted. The counting has its tests in tests/test_strobe_idle.py.

The run is split into three decks, so that the idle can take large steps. The start deck runs at a 1 ps step and saves every node. Its last point, with the lines at 0 V for at least 500 ps, is the initial condition of the idle deck, whose operating point holds those nodes and sets the devices' inner nodes. The idle deck then runs with steps of up to 100 ns (226 time points, about 1.5 CPU s), and its last point starts the restart deck, again at 1 ps. We checked the split at ss against the earlier single deck, which placed a breakpoint every 1 ps while the pads switched and let the idle take steps of up to 2 ns. Every period's error agreed within 0.2 ps, the settled high times within 0.12 ps and `duty` at the restart within 0.5 mV, with the same pulses missing, for about 110 CPU s against 437.

Results from `signoff sim signoff/brolane.toml strobeidle --corner CORNER` (schematic, 2026-12-22, on copies of the project with the content of commit b98d412, made just before it was committed, with the duty loop's 40 kohm damping zero and the trip offset at 3 sigma of 15 mV a device, five runs side by side and CI's first minutes beside them). Periods count from the start or the restart, and a pair gives the plus and the minus copy.

| Corner | `duty` over the idle, largest change | within 2 ps from period, after reset | within 2 ps from period, after the restart | pulses missing in the preamble | after the preamble: missing or extra, largest error | settled high time minus half | CPU s |
|---|---|---|---|---|---|---|---|
| ss | -9.4 mV | 16, 11 | 13, 11 | 1, in the plus copy after the restart | 0, -1.53 ps | +7.52, -5.06 ps | 84 |
| tt | -5.7 mV | 10, 7 | 9, 6 | 0 | 0, -0.43 ps | +5.39, -8.41 ps | 99 |
| ff | -12.3 mV | 7, 3 | 6, 3 | 0 | 0, -0.06 ps | +4.85, -8.39 ps | 100 |
| skew_vdd_high | +17.9 mV | 9, 5 | 8, 5 | 0 | 0, -0.17 ps | +3.81, -5.64 ps | 91 |
| skew_vdd_low | -7.4 mV | 13, 7 | 9, 3 | 0 | 0, -0.44 ps | +10.52, -15.40 ps | 94 |

`duty` moves by at most 20 mV over the 20 us, always toward VDDQ, which weakens the correction instead of reversing it. The preamble is set by ss, where the merged high time stays within 2 ps from the 16th period after reset and the 13th after a restart. A preamble of 16 periods would just do there, so the 20 leave four periods of margin. The other corners would do with 13 or fewer. At ss one merged pulse is missing early after the restart (period 2 of the plus copy) and none after reset, both inside the preamble.

The restart is hardly faster than a start from reset, although the loop keeps its state. Each front end's correction acts through the low level of its `buf_in`, which the correction current moves by about 25 mV over the first 20 periods at ss (in the plus copy from 353 mV to 377 mV in the true front end and to 327 mV in the complement front end). In idle the correction is off and `buf_in` returns to VDDQ, so after the restart the loop sees the early error again and works it off as after reset. The complement front end's `duty` swings from 305 mV down to 257 mV and back to 283 mV on the way. An idle of only 0.2 us at ss gave the same settling in the earlier single deck, so the start of the strobe, not the idle, sets what the restart needs. The changes we tried to shorten it are in the failure note "Strobe front end: the duty loop lost its state in idle".

The lane bench starts its data two words (8 strobe periods) after the strobe, so with this front end it needs five words of strobe before the data (`STROBE_LEAD_WORDS` of 5). The strobe bench keeps its 40 settling periods and the model's strobe deck its 48, because they measure the settled duty to 0.3 ps, which takes about 30 periods at ss from reset.

## rx_strobe_merge

Each input drives one loaded inverter, the trim stage, then an edge buffer and a pulse generator of three minimum inverters. On the set side the buffered edge and its delayed complement gate a two-device NMOS stack that pulls the held node `hold` low for about 20 ps after the complement line rises. On the reset side a PMOS stack pulls `hold` high after the true line rises. A weak keeper of high-threshold devices holds `hold` between pulses, and an inverter drives `out`. There is no reset. Through idle `hold` keeps its level, and the first rising edge of strobe_t resets the output, so it starts low.

The true input goes through a 5-fin inverter and the complement through a 5-fin pass gate that is always on, so both paths start alike. The pass gate hands the 38 fins of the set path's trim stage to the complement front end, against 10 fins on the true one. Against the eight-stage merge, whose inputs were 4 fins each, both untrimmed duty errors at ss moved by about +2 ps (+6.52 and -2.69 ps against +4.45 and -5.32 ps), and the trim takes that back. The pulse-ending device of each stack sits next to `hold`. The falling pad edges also travel down both paths, and this way they only reach the inner node of a stack that is already closed, so they cannot move the held node.

At code 32 the merge takes 56 ps from in_c rising to out rising and 60 ps from in_t rising to out falling at ss, against 142 ps for the eight-stage merge it replaces. The strobe path from the merge input to the samplers must shrink to 200 ps at ss at code 0 (design review V1), and the merge was the part of it that rx_delay does not own. The failure note "rx_strobe_merge: the merge took 142 ps of the strobe path" gives the old split and the attempts.

### Duty trim

dtrim is a 6-bit binary code (dtrim0 is the LSB, 32 the middle). It loads the reset path only, so it moves the falling edge of `out` and leaves the rising edge alone, and a larger code gives a longer high time.

The load is switched capacitance on the one node `trim`. A unit is a 1-fin transmission gate and 0.06 fF, and bit b is 2^b units. In the netlist each bit is lumped into one gate of 2^b fins, one capacitor and a wire load of 2^b times 0.15 fF, because each unit is a net of its own. The weights therefore stay binary when the wires change, and a bit that is off loads `trim` with the drain of its gate only. The set path carries a fixed copy of the bank at code 32 on its node `fixed`, so the two paths match there. Each bit has its own enable driver inside the block, sized with its gate, because the gates pump their channel charge into the enables at the strobe rate.

`trim` rises on the edge that resets the output, so the 10-fin PMOS of the trim stage sets the step (0.54 to 0.72 ps at ss). The 28-fin NMOS only returns the node in the short phase of the stretched strobe, about 49 ps, and it has to do so with all 63 units on. With 12 fins there, the steps fell from 0.66 ps at code 0 to 0.28 ps at code 63. `fixed` falls on the edge that sets the output, so there the roles of the two devices are swapped.

The step is set by one PMOS against a fixed capacitance, so it shrinks from ss to ff more than the step of the gate loads did, and with it the reach: 8.7 ps below and 8.1 ps above code 32 at ff against 21.2 and 20.4 ps at ss. A larger unit does not help. The whole reach sits on one node, whose rising edge must cross before the falling edge of t arrives behind it. With 0.09 fF that failed at code 63 at ss in the link model's trim deck, whose inputs are high for only half a period.

Training sets dtrim so that the even and odd sampling windows line up. The trim covers the opposite trip offsets of the two strobe front ends, which move both inputs of one merged edge the same way. It moves ck_b at the samplers (the odd sampler's edge), not ck.

### Ports

| Port | Direction | Function |
|---|---|---|
| in_t | input | buf_out of the true front end, full swing at vdd |
| in_c | input | buf_out of the complement front end |
| dtrim0 to dtrim5 | input | duty trim, static CMOS levels |
| out | output | strobe clock to rx_delay, high from a rising edge of in_c to the next rising edge of in_t |
| vdd, vss | supply | 0.7 V core |

`.subckt rx_strobe_merge in_t in_c dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 out vdd vss`

### Timing

| Relation | Value |
|---|---|
| in_c rising to out rising | 56.1 to 56.7 ps at ss, 40.6 ps at tt, 30.5 ps at ff, 38.2 ps at skew_vdd_high, 45.1 to 45.3 ps at skew_vdd_low, over codes 0, 32 and 63 |
| in_t rising to out falling at codes 0, 32 and 63 | 38.7, 60.2 and 81.0 ps at ss, 28.5, 41.6 and 54.0 ps at tt, 22.3, 31.0 and 39.0 ps at ff, 27.9, 39.9 and 51.0 ps at skew_vdd_high, 30.5, 45.8 and 60.4 ps at skew_vdd_low |
| trim step at ss | 0.54 to 0.72 ps |
| pulse width | about 20 ps at ss, must stay below the 40 ps or more between a set and a reset |

The delays are design runs on the stand-in inputs of the trim table (see the testbench below) with rx_delay at code 0 behind the merge, ngspice, 2026-12-21. At ss the 60.2 ps of the reset path at code 32 split into 8.2 ps for the input inverter, 23.9 ps for the trim stage, 11.1 ps for the edge buffer, 10.1 ps for the stack to flip `hold` and 6.9 ps for the output inverter. rx_clkbuf is unchanged and takes 23.9 ps from its input to ck at ss.

At either end of the trim with undistorted inputs the high or low time falls to about 40 to 44 ps at ss. There the set edge moves by up to 1.43 ps at ss in the link model's trim deck (1.38 ps with the eight-stage merge), against the 1.5 ps that deck allows. On the stand-in inputs of the strobe bench it moves by 0.6 ps at most. In use the trim only cancels an error of the inputs, so a set and the next reset stay about half a period apart.

A missing edge leaves the output where it was, and two pulses that overlap (both lines rising together, which never happens in operation) leave it undefined until the next edge.

## rx_strobe

The strobe receiver in circuits/top/rx_lane.sp holds both pads, both rx_strobe_frontend instances, the merge, rx_delay, rx_clkbuf and rx_div4. Each front end takes the other's output as its partner.

`.subckt rx_strobe pad_t pad_c rst vdd vddq vss dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 en0 ... en78 ck ck_b ph0 ph1 ph2 ph3 phl0 phl1 phl2 phl3 dvtn_t=0 dvtp_t=0 dvtn_c=0 dvtp_c=0`

The supplies sit ahead of the enables because ngspice 45 leaves a port floating inside the subcircuit when it is named like a parameter of the deck (vdd, vddq) and comes 100th or later. The sixth trim bit made the list 101 ports long and put vddq 100th, which left both strobe front ends without their holder supply.

dvtn_t, dvtp_t, dvtn_c and dvtp_c are the trip-offset parameters of the two front ends (delvtrand, volts). ck rises with a rising edge of pad_c and ck_b with a rising edge of pad_t, a fixed insertion later. The single-ended strobe's ck rose with the pad of its own line, so the lane's delay code moves by about half a strobe period against it.

## Testbench

benches/strobe.py runs at every corner in four steps.

1. The merge alone at all 64 trim codes, on stand-in inputs (an 8/6-fin inverter behind 100 ohm, 15 ps edges, 76.4 ps high in each period, the complement half a period later), loaded by the 6-fin input of rx_delay. Four copies step through sixteen codes each, two periods a code, and the second period of each code is measured. The deck starts from the merge's rest state instead of an operating point, which needed gmin and source stepping with many copies and doubled the deck's CPU time. This gives the trim table, its steps and its reach.
2. The trip sigma of rx_frontend's first stage from the frontend bench's mismatch loop, and the NMOS offset that moves the trip point by 3 sigma.
3. Both front ends with their pads and the merge at code 32, in two copies: true line at +3 sigma and complement at -3 sigma, and the opposite. Each pad is driven through 50 ohm by the first lane's ss pad waveform, scaled with VDDQ: 0.063 to 0.239 V at VDDQ 0.285 V, 25 ps edges, above VDDQ/2 for 75.8 and 77 ps in turn (the rising and falling edges take turns moving by 0.3 ps). The bench prints what the pad actually shows. The duty loops need about 30 periods to pull the offsets in, so the bench lets the path settle for 40 periods. The duty error over the next eight periods then gives, through the trim table, the code nearest 50 %. The first and last four of those periods must agree to within 0.3 ps, or the bench reports that the high time has not settled.
4. The worse copy at its trimmed code with rx_delay, rx_clkbuf and a 14-fin inverter on each clock (two samplers and the divider, as in the delayline bench), and the other copy at its trimmed code. This deck goes on from the state of the deck of step 3 instead of settling the front ends again. Step 3 saves every node over its last ten periods, and the deck starts 20 ps after a rising edge of the merge output near its end, with every node of pads, front ends and merges at the voltage it had there, the pads' waveform shifted to match and the trim enables at their new code. The delay line and clock buffer start empty with a high input, from an operating point of those blocks alone. The deck then finds its own operating point with all of these nodes held, which solves the nodes inside the devices. After one period for the merge to take its new code, the delay line holds code 0 and then steps to 40 and 79. Each spacing window of two clock periods (the pads' waveform repeats every two) opens once the edges that entered the line at the code before have left it (250 ps plus 3.5 ps a code of the deeper code, against 128 ps at code 0 and 291 ps at code 79 from the line's input to ck at ss), and the next code is set a period and a half after the window. The first window waits two periods more, so that it opens where it did with the earlier bound of 500 ps and the path at code 0 is taken on the same edge as before. Every later window opens 250 ps or 500 ps sooner than with that bound, whole two-period cycles of the pads. This deck runs with KLU and the lane deck's looser vntol and abstol. The bench prints the duty error at the merge output after trim over eight periods, the ck to ck_b spacing at each code, and the delay from a rising edge of in_c at the merge to the rising edge of ck that it causes, at codes 0 and 79 (`path_code0_ps` and `path_code79_ps`).

The front ends do not see the trim code, because the merge's inputs load them alike at every code, so they can go on from step 3. A restart that set the node voltages with uic instead left the nodes inside the devices at zero, which kicked the held nodes of the front ends and moved the merged high time by 1.3 ps over the first periods at ss. The failure note "Block benches: more CPU time than the plan allows" gives the check against a trimmed deck that settles the path for the full 40 periods.

The pad waveform is the same form at every corner. It comes from the first lane at ss with the serializer that stretched the pulse, so it is the slowest and most stretched form seen. The bench does not drive the pads from the TX driver and the channel, because each copy would need its own line.

`path_table(vdd, vddq, ...)` in the same file gives the link model the delays from the pads to both sampling clocks at a few delay codes (default 0, 40 and 79) with the front ends at opposite 3-sigma offsets, and the trim table at codes 0, 16, 32, 48 and 63 interpolated to all 64 codes. Its docstring describes the return value. It runs one deck, in which the path settles for the same 40 periods as the bench's and rx_delay then steps through the codes while the strobe runs, and a copy of the merge alone steps through the trim codes. It took 62 CPU seconds for two delay codes at tt on a busy machine with the earlier four settling periods, and it was not run with the 40.

The measurement code has its tests in tests/test_strobe.py.

## Results

| Row | Limit | Result |
|---|---|---|
| l8_strobe_duty_trimmed | 50 % +/- 2 ps at the merge output after trim, every corner | met at every corner, -0.20 ps at ss is the largest |
| l8_strobe_trim_range | 16 ps on each side of the middle code, ss | met, 20.42 ps above and 21.20 ps below code 32 |
| l8_strobe_trim_step | at most 1 ps, every corner | met, 0.719 ps at ss is the largest |
| l8_strobe_trim_monotonic | 0 steps back, every corner | met, 0 at every corner |
| l1_strobe_clock_spacing | 62.5 +/- 4 ps at delay codes 0, 40 and 79, every corner | met at every corner, -0.75 ps at ff is the largest |
| v2_strobe_restart_pulses | no merged pulse missing or extra after the 20-period preamble, from reset and after 20 us of idle, ss and skew_vdd_high | met, 0 at both (and at tt, ff and skew_vdd_low) |
| v2_strobe_restart_high_time | merged high time within 2 ps of the settled one after the preamble, ss and skew_vdd_high | met, -1.53 ps at ss and -0.17 ps at skew_vdd_high |
| v1_strobe_path_code0 | merge input to ck at most 200 ps at delay code 0, ss | missed, 456.4 ps, on the pending list until rx_delay is shortened |

The strobe path with the single-stage merge, from `signoff sim signoff/brolane.toml strobe --corner CORNER` (schematic, 2026-12-21, one corner after the other on 8 cores shared with other work, load about 3 to 5). Plus is the true front end at +3 sigma and the complement at -3 sigma, minus the opposite. The duty errors are the high time at the merge output minus half the period, after 40 settling periods, and the one after trim is the worse of the two copies. The path runs from the rising edge of in_c at the merge of the worse copy to the rising edge of ck that it causes, with today's rx_delay, and the merge column is the part of it from in_c to the merge output.

| Corner | plus at code 32 | minus at code 32 | codes chosen | after trim | ck to ck_b at delay codes 0, 40, 79 | path at code 0 | merge | path at code 79 | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| ss | +6.52 | -2.69 | 22 and 36 | -0.20 | 62.87, 62.62, 62.63 | 456.4 | 58.0 | 632.2 | 123.2 |
| tt | +4.04 | -6.50 | 22 and 48 | -0.05 | 62.06, 62.16, 62.12 | 323.7 | 42.3 | 465.2 | 122.9 |
| ff | +3.32 | -6.64 | 20 and 57 | +0.11 | 61.75, 61.86, 61.94 | 241.9 | 31.9 | 370.0 | 124.8 |
| skew_vdd_high | +2.76 | -4.10 | 25 and 43 | +0.16 | 62.48, 62.40, 62.49 | 309.1 | 39.8 | 456.9 | 103.6 |
| skew_vdd_low | +7.12 | -10.26 | 17 and 54 | -0.16 | 61.78, 61.92, 61.96 | 355.6 | 47.1 | 500.9 | 116.4 |

Delays and duty errors are in ps. The bench took 104 to 125 CPU seconds a corner, against 329 to 389 s for the bench with the eight-stage merge on a busier machine (2026-12-20) and 292.9 s for that bench at ss on a quiet one (2026-12-21). The failure note "Block benches: more CPU time than the plan allows" gives the split. The largest untrimmed error, -10.26 ps at skew_vdd_low, uses code 54 of 63, and at ff the minus copy uses code 57, because the trim reaches less far there.

With the duty loop of the idle design (the pass device, the park and the 200 kohm loss), the strobe bench was run again at ss and skew_vdd_low (`signoff sim signoff/brolane.toml strobe --corner CORNER`, schematic, 2026-12-21, beside other work). Every strobe row is met at both.

| Corner | plus at code 32 | minus at code 32 | codes chosen | after trim | ck to ck_b at delay codes 0, 40, 79 | CPU s |
|---|---|---|---|---|---|---|
| ss | +5.62 | -6.91 | 24 and 42 | -0.22 | 62.55, 62.42, 62.32 | 278 |
| skew_vdd_low | +9.99 | -11.01 | 16 and 50 | -0.59 | 61.30, 61.43, 61.43 | 305 |

Trim table of the merge alone and the pad waveform of the bench, from the five runs of 2026-12-20. Steps and reach are in ps, and the duty at code 32 is the high time minus 62.5 ps on stand-in inputs.

| Corner | largest step | smallest step | below code 32 | above code 32 | steps back | duty at code 32 | pad above VDDQ/2 | pad levels, mV |
|---|---|---|---|---|---|---|---|---|
| ss | 0.719 | 0.536 | 21.20 | 20.42 | 0 | +2.30 | 75.9 to 77.1 | 62 to 239 |
| tt | 0.447 | 0.368 | 13.14 | 12.35 | 0 | -0.53 | 75.8 to 77.0 | 65 to 252 |
| ff | 0.317 | 0.244 | 8.69 | 8.06 | 0 | -1.12 | 75.9 to 77.1 | 68 to 265 |
| skew_vdd_high | 0.389 | 0.332 | 12.03 | 11.12 | 0 | -0.13 | 75.9 to 77.1 | 62 to 239 |
| skew_vdd_low | 0.542 | 0.424 | 15.16 | 14.55 | 0 | -0.74 | 75.9 to 77.1 | 69 to 265 |

The model bench with this merge (`signoff sim signoff/brolane.toml model --corner CORNER`, 2026-12-21) trained dtrim to 21 with a timing margin of 0.241 UI at ss and to 19 with 0.261 UI at skew_vdd_low, both inside the trim's range, and its trim deck moved the merge's rising edge by up to 1.432 ps (at ss) against the 1.5 ps it allows. It was not run at the other corners. With every wire load doubled its trim deck lost the output at code 48, so the stretch row wire2x_margin_time has no figure, as in the clean run (failure note "rx_strobe_merge: the merge took 142 ps of the strobe path").

Before they had a cell of their own, the strobe front ends were copies of rx_frontend. With nominal trip points that path met both rows in design runs at tt and ss (outside signoff, 2026-12-20), but at opposite 3-sigma offsets its duty error started 12 to 23 ps off and kept drifting, so neither row had a figure, and the 5-bit trim reached only 10 to 14 ps a side. Feedback resistors and a proportional duty loop came first and left 6 to 18 ps. The failure notes "Strobe front ends at opposite 3-sigma offsets" and "Strobe duty trim: the range row and the step row cannot both hold" list every attempt with its figures.

The demux bench now drives its strobe with ck high 2 ps longer than half a period, the most the merge may leave after trim (l8_strobe_duty_trimmed). It measured, with `signoff sim signoff/brolane.toml demux --corner CORNER` on 2026-12-20:

| Corner | ck_b against half a period | smallest data-to-phase edge distance | wrong bits |
|---|---|---|---|
| ss | +1.45 ps | 52.56 ps (at least 40) | 0 of 144 |
| ff | +0.67 ps | 55.42 ps (at least 40) | 0 of 144 |

The clock buffer's own duty error takes part of the 2 ps back, more at ff than at ss.

### Run time

The plan gives a block bench 180 CPU s a corner, and in the clean CI run of 15f09f0 the strobe bench took 162 to 190 s. Run one or two at a time it takes 95 to 104 s, so most of the excess is the load of a whole run. At tt the trim table took 17 s of analysis, the middle-code deck 24 s and the trimmed deck 53 s, three quarters of it in the delay line. The trimmed deck's spacing windows waited for 500 ps plus 3.5 ps a code, a bound set for the old rx_delay, and they now wait 250 ps less (see the testbench above), so the deck runs 2.85 ns instead of 3.35 ns. It also runs with KLU and the lane deck's looser vntol and abstol. The trim table and the middle-code deck were left as they were, because the codes chosen rest on them. The failure note "Delay and strobe benches: still over 180 CPU s a corner under load" lists what was tried and not kept.

The CPU seconds below come from `signoff sim signoff/brolane.toml strobe --corner CORNER --at wire_scale=1.0`, schematic, on 2026-12-21 between 19:45 and 20:50 UTC, at most two at a time on 8 cores shared with other work (load 2 to 6). Before is the bench of commit 0c11d0b and after that of commit 73c7f08.

| Corner | CPU s before | after | duty after trim, before and after | ck to ck_b error, before and after | path at code 79, before and after |
|---|---|---|---|---|---|
| tt | 101.2 | 78.6 | -0.190, -0.190 | -1.000, -1.003 | 278.52, 278.51 |
| ss | 94.7 | 73.8 | +0.148, +0.149 | -0.259, -0.261 | 355.07, 355.07 |
| ff | 100.2 | 87.1 | +0.080, +0.080 | -0.912, -0.912 | 235.77, 235.77 |
| skew_vdd_high | 104.0 | 69.9 | -0.090, -0.089 | -0.351, -0.350 | 283.42, 283.42 |
| skew_vdd_low | 104.4 | 84.8 | -0.451, -0.451 | -1.637, -1.640 | 288.13, 288.13 |

Figures are in ps. The trim table, its figures, the untrimmed duty errors, the codes chosen and the path at code 0 are the same as before at every corner, and the spacing at each code moved by 0.02 ps at most. Because the load changed during these runs, tt was also run before and after side by side, which took 80.3 s against 71.8 s. Run again alone with `.options acct`, the trimmed deck went from 4,044 time points and 14,921 Newton iterations to 3,442 and 12,081 (55.5 against 42.7 CPU s). Scaled by the ratio between the CI runs and our runs of the old bench, a CI run as loaded as that of 15f09f0 would put the bench at about 120 to 160 s, and one as loaded as that of 0c11d0b (221 to 261 s) at about 170 to 215 s.
