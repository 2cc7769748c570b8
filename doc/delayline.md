# Strobe delay line and RX clock buffer

The forwarded strobe leaves its front end as a full-swing clock, goes through rx_delay and then rx_clkbuf, which makes ck and ck_b for the two samplers and the divide-by-4. Training walks the delay code to put the sampling edges in the middle of the data eye.

## rx_delay

The line is a chain of slvt inverters with 20 fins each. A 6-fin input inverter (n0) drives an unloaded chain stage (n1), which is followed by 14 loaded stages (n2 to n15) and two output inverters (n16, and out with 4 fins), so out has the polarity of in. n1 and n16 are there so that the first and last loaded nodes are driven by, and drive, a stage like every other.

Each enable switches two half loads. A half load is an NMOS slvt switch with 32 fins from a chain node to its own plate net, with a 1-fin slvt PMOS from the plate to vss whose gate is the same enable. With the enable high the switch is on, and its channel and the plate's wire load the node. With the enable low the switch is off and the PMOS holds the plate near its threshold, so the node sees only the switch's overlap capacitance on its own side, and no net floats in either state. The holder pulls to vss rather than vdd because the switch's gate lifts the plate by about half of vdd as the enable rises. A plate held at vdd then sat at 1.09 V at ff while its node was high, because the switch cannot conduct with both ends above its gate, and it dumped that charge when the node fell, which stopped the delaystep bench at ff and skew_vdd_low. A plate held low stays near 0 V if its node is low and charges through the switch to the node's level if it is high (0.66 V at ss). The enable itself sees only the gates of its two switches and two plate holders, so the load's channel charge flows between the chain node and the plate and not into the logic. Raising an enable takes about 1.8 fF of gate charge at ss and 2.4 fF at ff.

The code is a thermometer code (code c means en0 to en(c-1) high). Every asserted enable connects one more load and nothing ever disconnects one, so the delay rises with the code by construction.

The two halves of one enable sit on adjacent nodes, one rising and one falling, so a step leaves the duty cycle alone. Enables take the pairs (n2, n3), (n4, n5) to (n14, n15) in a round of seven, then (n3, n4) to (n13, n14) in a round of six, and so on, which keeps the small residue of a fixed pair order from building up. At code 79 most loaded nodes carry 12 halves, n3 carries 13, n2 carries 7 and n15 carries 6.

| Port | Direction | Function |
|---|---|---|
| in | input | strobe from rx_strobe_merge, CMOS at vdd, a 6-fin inverter |
| out | output | delayed strobe, same polarity, to rx_clkbuf |
| en0 to en78 | input | thermometer code from the logic, static CMOS levels, gate loads only |
| vdd, vss | supply | 0.7 V core |

### Sizing

The insertion at code 0 has two parts, the chain's own stage delays and the disabled loads. The old load, a PMOS gate with source and drain on its enable, kept 86 % of its added capacitance when disabled, so the disabled loads cost about as much as the whole range (see the failure note "rx_delay: 394.5 ps of insertion at ss at code 0"). The switch keeps most of the load behind it, and a disabled half costs the node only the overlap of one side of the switch.

Three limits set the sizes. The range at ff must be 115 ps, the step at ss at most 3.5 ps, so the step at ss may be at most about 2.4 times the step at ff on average, with room for the spread of the steps along the chain. The range at ss is then shared by the loaded stages, and each stage's edges at code 79 must still reach the rails well inside a 62.5 ps half period, also with the wires doubled. And the insertion grows with every stage. A larger stage with a proportionally larger switch gives the same step, and with 20 fins the wire on a chain node is a small part of its load.

slvt stages keep the step at ss within about 1.35 times the step at ff, because a low threshold loses less drive at the slow corner, and the switch's channel holds more charge where the supply is higher (a half load is 2.05 fF enabled at ff against 1.54 fF at ss). With rvt stages the ratio was 1.5 and each loaded stage took about 20 ps at ss and code 79. With the wires doubled at ss their nodes then no longer reached the rails and the range grew from 180 to 460 ps. With slvt stages and 14 loaded stages the range at ss grows from 165 to 184 ps with the wires doubled.

The switch is an NMOS gated by the enable itself. A switch gated by an inverter from the enable must be a PMOS, and its ratio was about 2.7. A metal capacitor on the plate follows cap_scale, and its ratio was 2.2 and more. The enables therefore drive the switch gates directly, and the block has no separate inverter for each enable. An NMOS switch behind two inverters keeps the ratio, but in a two-code deck it nearly doubled the CPU time, which would take the delayline and delaystep benches past 3 CPU minutes a corner.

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
- Drive each enable from a static CMOS output of low resistance, placed close to the line. An enable carries no static current, but the switch gates couple to the chain, and a 2 kOhm source shortens the range by about 5 % (see Not covered). The testbenches drive each enable from a source with a 15 ps edge and no series resistance.
- Feed in with edges of 8 to 15 ps. The input is a 6-fin inverter. The delay at a given code depends on the corner, so training must be redone at each corner.
- Place the samplers and the divider so that the wire from ck and ck_b to each clock input is matched, because rx_clkbuf aligns its outputs and not the far ends.

## Testbench

benches/delayline.py feeds an 8 GHz PULSE with 12 ps edges through 200 Ohm and an inverter with 4 fins for each side (standing in for the front end's output) into each copy of rx_delay. out drives rx_clkbuf, and ck and ck_b are each loaded with an inverter with 14 fins on each side (about 1.5 fF, standing in for two samplers and the divider) and wire. Every enable is driven straight from a voltage source, static or with a 15 ps edge, as a logic output of low resistance would drive it.

The testbench runs two decks. The first holds codes 0 and 79 for six strobe cycles. Their delay is the mean over rising edges 4 to 6, which must agree to within 0.05 ps, and they give the range, the duty error, the skew of ck_b and the slowest edge on the chain. The first three edges are dropped because the line settles after a start. At code 79 the chain carries some memory of the previous edge (the second edge was 1.3 ps late at ss with wires doubled), and at code 0 the plates of the disabled loads drift to their running level (0.2 ps over the first five edges at ss), both in two-code decks of 2026-12-21. The same deck gives the arrival time of a rising edge at every chain node at both codes.

The second deck measures all 79 steps in one running line. The code starts at 0 and each enable is asserted in turn with a 15 ps edge. A step changes only the stages around its own pair of loads, so it is measured there, between the node before the pair and two nodes after it. One strobe edge crosses that window just before the enable switches and the next one just after, and the step is the difference of their crossing times. The enable times are placed from the arrival times of the first deck, interpolated by the loads already asserted, so that no enable edge falls within 25 ps of a window crossing it affects. The bench then checks the crossings of the run itself and fails if any of them comes within 8 ps of an enable edge that touches its window. For example, at ss en40 (nodes n4 and n5) switched at 4014 ps, 152 ps after en39 (nodes n2 and n3), whose window overlaps its own, so the next strobe edge crossed n3 to n7 at the new code. Steps whose windows lie far apart along the chain share a strobe edge, so several enables can switch within one strobe period, while steps whose windows overlap (each widened by one node on either side) still switch in code order. On the 14 loaded stages of the line most windows overlap, so the running line takes 57 to 68 strobe edges and 7.6 to 9.1 ns. On the old line of 31 stages it took 4.8 to 7.1 ns, and every step stayed within 0.11 ps of a run that gave each step an edge of its own (failure note "Block benches: more CPU time than the plan allows").

The delay table is the code 0 delay plus the running sum of the steps, and it is written to delay_table.csv in the run folder. The range is taken end to end from the first deck. The bench prints the sum of the steps against it and fails if they differ by more than 5 %. At ss the steps add up to 164.76 ps against 164.79 ps measured end to end, and they run from 1.90 to 2.16 ps, with the smaller ones in the last rounds (en58 to en78).

An older testbench ran every code in its own copy, each until its third edge had passed, and took 7 to 13 CPU minutes a corner on the old line.

Figures printed are the step (largest and smallest), range, count of steps below 0 ps, insertion at code 0 from in to ck (insertion_ps) and from in to out (block_insertion_ps), the sum of the steps, the worst duty error of ck, the worst skew of ck_b from the midpoint of the rising edges of ck, the worst sum of their magnitudes (clk_error_ps), the slowest chain edge (edge_max_ps) and the CPU time. The measurement code has its tests in tests/test_delayline.py.

### Stepping the code while the strobe runs

benches/delaystep.py checks that walking the code does not cut a strobe pulse (design review F9). Two copies of rx_delay, rx_clkbuf and rx_div4 run from the same strobe source as above. The phases and ck and ck_b carry inverter loads for the samplers and demuxes. The divider is reset through 100 Ohm for the first 300 ps. One copy walks the code up from 0 to 5 and the other down from 79 to 74, one step at a time and 8 strobe cycles apart, as the logic does. Each stepped enable is driven straight from a PWL source with 15 ps edges, as a logic output of low resistance would drive it. Every step lands one fifth of a strobe period later in the cycle than the one before, so the steps meet the running chain at five different phases.

From three strobe cycles before the first step to the end, the bench counts ph0 periods that differ from four strobe periods by more than 10 ps (divider_period_errors) and ck periods that differ from one by more than 10 ps (ck_period_errors). A lost or extra strobe pulse moves a period by at least 62.5 ps and one step by at most 2.2 ps. It also checks that ck moved by at least 0.5 ps a step in the right direction, so that a walk which never reached the line fails. The transient runs with a 2 ps step limit, which is ample for a 10 ps tolerance. The measurement code has its tests in tests/test_delaystep.py.

## Results

From `signoff sim signoff/brolane.toml delayline delaystep --corner ss,ff,tt,skew_vdd_high,skew_vdd_low -j 2`, schematic, 2026-12-21, run on commit b4bd8db (the line described above). All values are in ps except the count and the CPU time. Insertion is from in to ck, and the block's own insertion from in to out, both at code 0.

| Corner | step max | step min | range | sum of steps | non-monotonic | insertion | block insertion | duty error | ck_b skew | clk error | slowest edge | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.76 | 1.58 | 135.7 | 135.5 | 0 | 99.2 | 81.6 | -0.96 | -1.11 | 2.06 | 18.8 | 118 |
| ss | 2.16 | 1.90 | 164.8 | 164.8 | 0 | 130.2 | 106.6 | -0.11 | -0.27 | 0.38 | 23.2 | 127 |
| ff | 1.59 | 1.40 | 122.9 | 123.0 | 0 | 80.8 | 66.8 | -1.15 | -1.29 | 2.44 | 17.1 | 111 |
| skew_vdd_high | 1.84 | 1.67 | 141.9 | 141.9 | 0 | 101.0 | 83.9 | -0.36 | -0.46 | 0.82 | 19.7 | 110 |
| skew_vdd_low | 1.77 | 1.58 | 136.5 | 136.4 | 0 | 102.7 | 83.7 | -1.35 | -1.55 | 2.90 | 18.4 | 115 |

The same run also ran each corner with every wire load doubled. The steps then grow by 6 to 15 %, because the plate's wire is part of each load, and the insertion by 2 to 7 ps.

| Corner, wires doubled | step max | step min | range | block insertion | clk error | slowest edge | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 1.93 | 1.74 | 148.1 | 84.4 | 2.65 | 20.5 | 98 |
| ss | 2.49 | 1.92 | 184.3 | 111.2 | 2.34 | 29.0 | 106 |
| ff | 1.70 | 1.45 | 130.8 | 68.5 | 2.77 | 18.2 | 98 |
| skew_vdd_high | 2.00 | 1.79 | 153.3 | 86.2 | 1.07 | 21.0 | 96 |
| skew_vdd_low | 1.95 | 1.76 | 150.5 | 87.1 | 3.75 | 20.4 | 99 |

Against the old line (clean CI run of 9ef57e1) the insertion at ss fell from 394.5 to 130.2 ps, the step at ss went from 2.10 to 2.26 ps to 1.90 to 2.16 ps, and the range at ff from 128.7 to 122.9 ps. The duty error and the ck_b skew lean further negative than with the old line (-1.35 against -0.59 ps at skew_vdd_low). In a two-code deck about 0.3 ps of that came from code 79 and the rest from the new chain's rise and fall at code 0, which the merge's duty trim takes out with the part common to every code. The worst clk error, 3.75 ps at skew_vdd_low with wires doubled, is close to the 4 ps that the architecture gives rx_clkbuf. The CPU times were taken while other simulations shared the machine.

From the same run (commit b4bd8db, 2026-12-21). Each corner checks both walks of 5 steps.

| Corner | divider periods checked | off by more than 10 ps | worst divider period error | ck periods off | worst ck period error | ck moved up, down | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 22 | 0 | +1.79 | 0 | -1.99 | +8.80, -8.45 | 105 |
| ss | 21 | 0 | +2.18 | 0 | -2.00 | +10.61, -9.94 | 93 |
| ff | 22 | 0 | +1.69 | 0 | -1.80 | +7.95, -7.38 | 107 |
| skew_vdd_high | 22 | 0 | -1.85 | 0 | -2.02 | +9.07, -8.61 | 101 |
| skew_vdd_low | 22 | 0 | +1.85 | 0 | -1.98 | +8.61, -8.10 | 94 |

The worst period errors are 2.2 ps or less, about one step of the line and far from the 62.5 ps that a cut pulse would cost, so no walk at any corner cut a strobe pulse or made the divider slip. The first run of this bench on the new line, with the plates held at vdd, stopped at ff and skew_vdd_low (see the failure note "rx_delay: 394.5 ps of insertion at ss at code 0").

## Not covered

- No mismatch run. The line is monotonic by construction under any threshold offset, but the step spread and the duty error of rx_clkbuf under 15 mV per device are not measured.
- The delaystep testbench walks 5 codes at each end of the range, not the whole range, and places the enable edges at five phases of the strobe. The check that the logic never steps by more than one code belongs to the logic's cocotb bench.
- The testbenches drive the enables from ideal sources, so the figures above hold for an enable driver of low output resistance. The switch gates couple to the chain nodes, and a source resistance lets the enables follow them. In two-code decks at ss (2026-12-21) driving every enable through 1 kOhm cut the range from 164.7 to 160.1 ps and through 2 kOhm to 155.8 ps, moved the insertion by 1.2 and 2.6 ps, and lengthened ck's high time at code 79 by 0.5 and 0.7 ps. The lane, strobe and model benches still drive the enables through 1 or 2 kOhm.
- A restart after a long idle was not run. The plates of disabled loads drift to their running level over the first few edges after a start, by 0.2 ps at ss and code 0 from the operating point.
