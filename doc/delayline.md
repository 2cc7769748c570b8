# Strobe delay line and RX clock buffer

The forwarded strobe leaves its front end as a full-swing clock, goes through rx_delay and then rx_clkbuf, which makes ck and ck_b for the two samplers and the divide-by-4. Training walks the delay code to put the sampling edges in the middle of the data eye.

## rx_delay

The line is a chain of slvt inverters with 20 fins each. A 6-fin input inverter (n0) drives an unloaded chain stage (n1), which is followed by 14 loaded stages (n2 to n15) and two output inverters (n16, and out with 4 fins), so out has the polarity of in. n1 and n16 are there so that the first and last loaded nodes are driven by, and drive, a stage like every other.

Each enable switches two half loads. A half load is an NMOS slvt switch with 32 fins from a chain node to its own plate net, with a 1-fin slvt PMOS from the plate to vss. Both gates are driven from the enable through the block's own driver (see below). With the enable high the switch is on, and its channel and the plate's wire load the node. With the enable low the switch is off and the PMOS holds the plate near its threshold, so the node sees only the switch's overlap capacitance on its own side, and no net floats in either state. The holder pulls to vss rather than vdd because the switch's gate lifts the plate by about half of vdd as the enable rises. A plate held at vdd then sat at 1.09 V at ff while its node was high, because the switch cannot conduct with both ends above its gate, and it dumped that charge when the node fell, which stopped the delaystep bench at ff and skew_vdd_low. A plate held low stays near 0 V if its node is low and charges through the switch to the node's level if it is high (0.66 V at ss). Every enable has a driver of two inverters inside the block. The first (2 fins, rvt) is all the logic sees. The second (4-fin NMOS and 16-fin PMOS, slvt) drives the gates of the enable's two switches and two plate holders, about 1.8 fF at ss and 2.4 fF at ff. The chain nodes couple into the switch gates on every edge, and a gate that follows its node loads it less, so a weak source shortens the range. The 16-fin PMOS holds an enabled gate between 0.612 and 0.731 V at ss (vdd 0.665 V) while the chain runs, and the 4-fin NMOS holds a disabled gate within 45 mV of vss. An enable edge reaches the switch gates about 16 ps later at ss (rising, 7 ps from 20 to 80 %) and 30 ps later when it falls. Both inverters keep the enable's sense, so the switch stays an NMOS.

The code is a thermometer code (code c means en0 to en(c-1) high). Every asserted enable connects one more load and nothing ever disconnects one, so the delay rises with the code by construction.

The two halves of one enable sit on adjacent nodes, one rising and one falling, so a step leaves the duty cycle alone. Enables take the pairs (n2, n3), (n4, n5) to (n14, n15) in a round of seven, then (n3, n4) to (n13, n14) in a round of six, and so on, which keeps the small residue of a fixed pair order from building up. At code 79 most loaded nodes carry 12 halves, n3 carries 13, n2 carries 7 and n15 carries 6.

| Port | Direction | Function |
|---|---|---|
| in | input | strobe from rx_strobe_merge, CMOS at vdd, a 6-fin inverter |
| out | output | delayed strobe, same polarity, to rx_clkbuf |
| en0 to en78 | input | thermometer code from the logic, static CMOS levels, each into a 2-fin inverter |
| vdd, vss | supply | 0.7 V core |

### Sizing

The insertion at code 0 has two parts, the chain's own stage delays and the disabled loads. The old load, a PMOS gate with source and drain on its enable, kept 86 % of its added capacitance when disabled, so the disabled loads cost about as much as the whole range (see the failure note "rx_delay: 394.5 ps of insertion at ss at code 0"). The switch keeps most of the load behind it, and a disabled half costs the node only the overlap of one side of the switch.

Three limits set the sizes. The range at ff must be 115 ps, the step at ss at most 3.5 ps, so the step at ss may be at most about 2.4 times the step at ff on average, with room for the spread of the steps along the chain. The range at ss is then shared by the loaded stages, and each stage's edges at code 79 must still reach the rails well inside a 62.5 ps half period, also with the wires doubled. And the insertion grows with every stage. A larger stage with a proportionally larger switch gives the same step, and with 20 fins the wire on a chain node is a small part of its load.

slvt stages keep the step at ss within about 1.35 times the step at ff, because a low threshold loses less drive at the slow corner, and the switch's channel holds more charge where the supply is higher (a half load is 2.05 fF enabled at ff against 1.54 fF at ss). With rvt stages the ratio was 1.5 and each loaded stage took about 20 ps at ss and code 79. With the wires doubled at ss their nodes then no longer reached the rails and the range grew from 180 to 460 ps. With slvt stages and 14 loaded stages the range at ss grows from 165 to 184 ps with the wires doubled.

The switch is an NMOS. A switch gated by a single inverter from the enable must be a PMOS, and its ratio was about 2.7. A metal capacitor on the plate follows cap_scale, and its ratio was 2.2 and more. The driver therefore has two inverters. Its output PMOS sets how firmly an enabled gate is held. In two-code decks at ss (2026-12-21) the range was 164.8 ps with the enables straight on the gates from ideal sources, 159.8 ps with an 8-fin output PMOS and 163.4 ps with 16 fins. Through 2 kOhm on every enable the range with the driver stayed at 163.4 ps (within 0.01 ps), against 155.8 ps for the line without a driver. The driver doubles the transistor count of the block, and a two-code deck took 50 CPU s against 24 s without it.

The line costs more power than the old one. A half load adds 1.18 fF when enabled at ss (0.36 fF disabled, 1.54 fF enabled), so at code 79 the loads switch about 240 fF, about 0.9 mW at the 8 GHz strobe, which the nine DQ bits of a slice share.

## rx_clkbuf

An input inverter (5 fins) drives two branches. The true branch is an always-on pass gate followed by the ck driver, and the complement branch an inverter followed by the ck_b driver. A weak cross-coupled pair between the two middle nodes holds them in complement. The pass gate's p half is three times its n half, because the rising edge otherwise lags the falling one by 2 to 3 ps. The input stage size puts the duty error at ss and at ff on opposite sides of zero (see failures/delay-clkbuf-duty.md).

| Port | Direction | Function |
|---|---|---|
| in | input | from rx_delay out |
| ck | output | true strobe, rises with in |
| ck_b | output | complement, rises midway between rising edges of ck |
| vdd, vss | supply | 0.7 V core |

Each output is sized for about 1.5 fF (two sampler clock inputs and a divider clock input) plus wire.

## Use

- Change the code by at most one step at a time, with at least 8 strobe cycles between steps. One step moves the edge by at most 2.2 ps (2.5 ps with wires doubled), and the delaystep testbench shows no lost pulse at every corner.
- Drive each enable from a static CMOS output. Each enable is the input of a 2-fin inverter, and 2 kOhm in series with every enable did not move the range at ss. The testbenches drive each enable from a source with a 15 ps edge and no series resistance.
- Feed in with edges of 8 to 15 ps. The input is a 6-fin inverter. The delay at a given code depends on the corner, so training must be redone at each corner.
- Place the samplers and the divider so that the wire from ck and ck_b to each clock input is matched, because rx_clkbuf aligns its outputs and not the far ends.

## Testbench

benches/delayline.py feeds an 8 GHz PULSE with 12 ps edges through 200 Ohm and an inverter with 4 fins for each side (standing in for the front end's output) into each copy of rx_delay. out drives rx_clkbuf, and ck and ck_b are each loaded with an inverter with 14 fins on each side (about 1.5 fF, standing in for two samplers and the divider) and wire. Every enable is driven from a voltage source, static or with a 15 ps edge, as a logic output drives it, and reaches its switch gates through the block's own driver. The bench reads the loads from the netlist by following each enable through its driver's inverters to the net that gates its switches, and fails if an enable reaches its switches through an odd number of inverters. The operating point starts with every driver net at its level for the code.

The testbench runs two decks. The first holds codes 0 and 79 for six strobe cycles. Their delay is the mean over rising edges 4 to 6, which must agree to within 0.05 ps, and they give the range, the duty error, the skew of ck_b and the slowest edge on the chain. The first three edges are dropped because the line settles after a start. At code 79 the chain carries some memory of the previous edge (the second edge was 1.3 ps late at ss with wires doubled), and at code 0 the plates of the disabled loads drift to their running level (0.2 ps over the first five edges at ss), both in two-code decks of 2026-12-21. The same deck gives the arrival time of a rising edge at every chain node at both codes.

The second deck measures all 79 steps in one running line. The code starts at 0 and each enable is asserted in turn with a 15 ps edge. A step changes only the stages around its own pair of loads, so it is measured there, between the node before the pair and two nodes after it. One strobe edge crosses that window just before the enable switches and the next one just after, and the step is the difference of their crossing times. The enable times are placed from the arrival times of the first deck, interpolated by the loads already asserted, so that no enable edge falls within 25 ps of a window crossing it affects. Each source switches 15 ps ahead of its scheduled moment, about the driver's delay at ss. The bench then takes the moment each driven gate crosses vdd/2 in the run itself and fails if a window crossing comes within 8 ps of a gate edge that touches its window. For example, at ss en40 (nodes n4 and n5) switched at 4014 ps, 152 ps after en39 (nodes n2 and n3), whose window overlaps its own, so the next strobe edge crossed n3 to n7 at the new code. Steps whose windows lie far apart along the chain share a strobe edge, so several enables can switch within one strobe period, while steps whose windows overlap (each widened by one node on either side) still switch in code order. On the 14 loaded stages of the line most windows overlap, so the running line takes 57 to 71 strobe edges and 7.6 to 9.5 ns. On the old line of 31 stages it took 4.8 to 7.1 ns, and every step stayed within 0.11 ps of a run that gave each step an edge of its own (failure note "Block benches: more CPU time than the plan allows").

In the running line the enables are B sources with the same waveforms as PWL sources, because ngspice cuts its step at every breakpoint that a PWL source places. The strobe keeps its pulse source, whose breakpoints put every strobe edge on the same grid of time points, so that the before and after edges of a step are computed alike. That deck also runs with KLU and the lane deck's looser vntol and abstol. The first deck runs at a 1 ps step limit and the running line at 1.5 ps, because its steps are differences of crossings on like edges (at ss no step moved by more than 0.09 ps against a 1 ps run, and at ff the largest and smallest steps rose by 0.02 and 0.05 ps, see the failure note "rx_delay: 394.5 ps of insertion at ss at code 0").

The delay table is the code 0 delay plus the running sum of the steps, and it is written to delay_table.csv in the run folder. The range is taken end to end from the first deck. The bench prints the sum of the steps against it and fails if they differ by more than 5 %. At ss the steps add up to 163.32 ps against 163.35 ps measured end to end, and they run from 1.88 to 2.16 ps.

An older testbench ran every code in its own copy, each until its third edge had passed, and took 7 to 13 CPU minutes a corner on the old line.

Figures printed are the step (largest and smallest), range, count of steps below 0 ps, insertion at code 0 from in to ck (insertion_ps) and from in to out (block_insertion_ps), the sum of the steps, the worst duty error of ck, the worst skew of ck_b from the midpoint of the rising edges of ck, the worst sum of their magnitudes (clk_error_ps), the slowest chain edge (edge_max_ps) and the CPU time. The measurement code has its tests in tests/test_delayline.py.

### Stepping the code while the strobe runs

benches/delaystep.py checks that walking the code does not cut a strobe pulse (design review F9). Two copies of rx_delay, rx_clkbuf and rx_div4 run from the same strobe waveform as above, written as a B source so that it places no breakpoints. The phases and ck and ck_b carry inverter loads for the samplers and demuxes. The divider is reset through 100 Ohm for the first 300 ps. One copy walks the code up from 0 to 5 and the other down from 79 to 74, one step at a time and 8 strobe cycles apart, as the logic does. Each stepped enable is driven from a PWL source with 15 ps edges, as a logic output would drive it, and every driver net starts at its level for the first code. Every step lands one fifth of a strobe period later in the cycle than the one before, so the steps meet the running chain at five different phases.

The run ends five strobe cycles after the last step, which leaves a whole divider period after it. From three strobe cycles before the first step to the end, the bench counts ph0 periods that differ from four strobe periods by more than 10 ps (divider_period_errors) and ck periods that differ from one by more than 10 ps (ck_period_errors). A lost or extra strobe pulse moves a period by at least 62.5 ps and one step by at most 2.2 ps. It also checks that ck moved by at least 0.5 ps a step in the right direction, so that a walk which never reached the line fails. The transient runs with a 2 ps step limit, which is ample for a 10 ps tolerance. The measurement code has its tests in tests/test_delaystep.py.

## Results

The line with its enable drivers, from `signoff sim signoff/brolane.toml delayline delaystep --corner ss,tt,skew_vdd_high,skew_vdd_low -j 2` and `signoff sim signoff/brolane.toml delayline --corner ff` on commit 8fd8816, and delaystep at ff from `signoff sim signoff/brolane.toml delayline delaystep --corner ff -j 2` on commit 71fd8ee, whose delaystep bench is the same, schematic, 2026-12-21. All values are in ps except the count and the CPU time. Insertion is from in to ck, and the block's own insertion from in to out, both at code 0.

| Corner | step max | step min | range | sum of steps | non-monotonic | insertion | block insertion | duty error | ck_b skew | clk error | slowest edge | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.77 | 1.45 | 134.4 | 134.0 | 0 | 97.4 | 79.8 | -0.83 | -0.98 | 1.81 | 19.1 | 181 |
| ss | 2.16 | 1.88 | 163.4 | 163.3 | 0 | 128.1 | 104.5 | 0.27 | -0.19 | 0.36 | 24.2 | 173 |
| ff | 1.62 | 1.38 | 121.4 | 121.4 | 0 | 79.3 | 65.3 | -1.07 | -1.21 | 2.28 | 17.5 | 198 |
| skew_vdd_high | 1.85 | 1.58 | 140.3 | 140.3 | 0 | 99.2 | 82.1 | -0.28 | -0.36 | 0.64 | 20.6 | 168 |
| skew_vdd_low | 1.78 | 1.51 | 135.3 | 135.5 | 0 | 101.0 | 82.0 | -1.26 | -1.46 | 2.72 | 18.9 | 162 |

The same runs also ran each corner with every wire load doubled.

| Corner, wires doubled | step max | step min | range | block insertion | clk error | slowest edge | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 1.94 | 1.68 | 146.9 | 82.6 | 2.29 | 20.8 | 165 |
| ss | 2.47 | 1.94 | 182.9 | 109.1 | 1.15 | 28.2 | 176 |
| ff | 1.72 | 1.47 | 129.5 | 66.9 | 2.64 | 18.6 | 193 |
| skew_vdd_high | 1.99 | 1.72 | 151.8 | 84.4 | 1.04 | 21.8 | 145 |
| skew_vdd_low | 1.96 | 1.57 | 149.5 | 85.3 | 3.49 | 20.7 | 150 |

The step at ss is 2.16 ps at most against 3.5 ps, and the range at ff is 121.4 ps against 115 ps. Against the line with its enables straight on the switch gates (run on commit b4bd8db, 2026-12-21) the range fell from 164.8 to 163.4 ps at ss and from 122.9 to 121.4 ps at ff, and the block insertion at ss from 106.6 to 104.5 ps. The duty error at ss moved from -0.11 to +0.27 ps, because a driven gate follows its nodes a little, and the worst clk error is 3.49 ps at skew_vdd_low with wires doubled, inside the 4 ps that the architecture gives rx_clkbuf.

The CPU times were taken beside other simulations, and the load on the machine rose from about 3 to about 10 during the ff run, whose end-code deck took 65 s against 44 s in the earlier ff run with the same number of time points. The driver doubles the transistor count of the block, and after the cuts listed in the failure note "rx_delay: 394.5 ps of insertion at ss at code 0" the two benches take 145 to 198 CPU s a corner against 93 to 127 s before. The delayline bench at ff (198 s, 193 s with wires doubled) and at tt (181 s) is over the 180 s that a bench may take. In the earlier ff run, with the running line at a 1 ps step limit and a quieter machine, it took 182 s, and its steps were 1.34 to 1.59 ps against 1.38 to 1.62 ps at 1.5 ps.

Each corner of delaystep checks both walks of 5 steps.

| Corner | divider periods checked | off by more than 10 ps | worst divider period error | ck periods off | worst ck period error | ck moved up, down | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 20 | 0 | +1.73 | 0 | -2.04 | +8.52, -8.28 | 148 |
| ss | 19 | 0 | +2.09 | 0 | -2.27 | +10.28, -9.91 | 146 |
| ff | 20 | 0 | -1.71 | 0 | -1.75 | +7.35, -7.55 | 174 |
| skew_vdd_high | 20 | 0 | +1.78 | 0 | -2.09 | +8.82, -8.68 | 160 |
| skew_vdd_low | 20 | 0 | +1.81 | 0 | -1.91 | +8.44, -8.58 | 176 |

The worst period errors are 2.3 ps or less, about one step of the line and far from the 62.5 ps that a cut pulse would cost, so no walk at any corner cut a strobe pulse or made the divider slip. The first run of this bench on the switched-plate line, with the plates held at vdd, stopped at ff and skew_vdd_low (see the failure note "rx_delay: 394.5 ps of insertion at ss at code 0").

### Run time

The plan gives a block bench 180 CPU s a corner. In the clean CI run of 15f09f0 the delayline bench took 145 to 170 s a corner and delaystep 166 to 184 s. Run one or two at a time, the same benches take 79 to 105 s, so most of the excess is the load of a whole run. About 92 % of every deck's analysis goes into evaluating the devices, and the enable drivers are half of them. We cut time points and Newton iterations where the figures allow it. The running line's enables and the delaystep strobe are B sources, which place no breakpoints, and both decks run with KLU and the lane deck's looser vntol and abstol. The failure note "Delay and strobe benches: still over 180 CPU s a corner under load" lists what was tried and not kept.

The CPU seconds below come from `signoff sim signoff/brolane.toml BENCH --corner CORNER --at wire_scale=1.0` (and wire_scale=2.0 for ss with wires doubled), schematic, on 2026-12-21 between 19:45 and 20:50 UTC, at most two at a time on 8 cores shared with other work (load 2 to 6). Before is the benches of commit 0c11d0b and after those of commit 73c7f08 (delaystep at ss, ff and skew_vdd_high on commit 2ee6311 and at skew_vdd_low on 73af405, whose delaystep bench is the same).

| Corner | delayline before | after | step max, before and after | step min, before and after | delaystep before | after | worst divider period error, before and after |
|---|---|---|---|---|---|---|---|
| tt | 78.8 | 71.1 | 1.769, 1.765 | 1.455, 1.513 | 99.5 | 86.5 | +1.73, +1.92 |
| ss | 85.7 | 79.6 | 2.160, 2.163 | 1.878, 1.877 | 98.5 | 84.2 | +2.09, +2.15 |
| ff | 89.8 | 60.3 | 1.618, 1.654 | 1.382, 1.382 | 102.7 | 89.5 | -1.71, +1.76 |
| skew_vdd_high | 85.5 | 74.8 | 1.853, 1.855 | 1.581, 1.554 | 104.6 | 81.6 | +1.78, +1.82 |
| skew_vdd_low | 80.9 | 72.6 | 1.785, 1.772 | 1.507, 1.501 | 101.8 | 86.5 | +1.81, -1.85 |
| ss, wires doubled | 85.0 | 73.5 | 2.468, 2.474 | 1.942, 1.944 | | | |

Steps and errors are in ps. The range, the insertion, the duty error, the skew and the slowest edge come from the deck of codes 0 and 79, which was not changed, and they are the same as before. The largest and smallest steps stayed within 0.06 ps and the sum of the steps within 0.47 ps (skew_vdd_low). A few single steps moved by up to 0.22 ps (en45 at skew_vdd_low went from 1.72 to 1.50 ps, and en5 at ff from 1.62 to 1.48 ps), which is the scatter of a step taken on one pair of edges at a 1.5 ps step limit. Every delaystep corner still has 0 of 19 or 20 divider periods and 0 ck periods off, and the worst ck period error moved by 0.24 ps at most.

Because the load changed during these runs, the same corner was also run before and after side by side at tt. delayline took 80.1 s against 73.4 s and delaystep 109.9 s against 86.5 s. Run again alone with `.options acct`, the running line went from 6,867 time points and 26,412 Newton iterations to 6,372 and 23,455 (62.2 against 52.7 CPU s), and the delaystep deck from 3,558 and 14,953 to 3,012 and 12,743 (104.1 against 82.2 s). Every corner is now under 90 s on this machine. Scaled by the ratio between those CI runs and our runs of the old benches, a CI run as loaded as that of 15f09f0 would put delayline at about 110 to 150 s and delaystep at about 140 to 155 s, and one as loaded as that of 0c11d0b both at about 180 to 240 s, still over the 180 s.

## Not covered

- No mismatch run. The line is monotonic by construction under any threshold offset, but the step spread and the duty error of rx_clkbuf under 15 mV per device are not measured.
- The delaystep testbench walks 5 codes at each end of the range, not the whole range, and places the enable edges at five phases of the strobe. The check that the logic never steps by more than one code belongs to the logic's cocotb bench.
- The source resistance of the logic was checked once, in a two-code deck at ss with 2 kOhm in series with every enable (2026-12-21), not in the benches. The lane, strobe and model benches drive the enables through 1 or 2 kOhm or straight from sources, and none of them has run since the driver was added.
- A restart after a long idle was not run. The plates of disabled loads drift to their running level over the first few edges after a start, by 0.2 ps at ss and code 0 from the operating point.
