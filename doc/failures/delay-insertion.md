# rx_delay: 394.5 ps of insertion at ss at code 0

In the clean CI run of 9ef57e1 the delayline bench put the delay from in to ck at code 0 at 394.5 ps at ss (step 2.10 to 2.26 ps, range 175.8 ps). The strobe path from the merge input to the samplers must be at most 200 ps at ss at code 0, and the merge and rx_clkbuf take about 85 ps of that, so rx_delay alone should take about 110 ps or less. In the lane of design review V1 the long path made the trained sampling point move by about 1.2 ps per mV of VDD.

## Cause

We measured the parts at ss with short decks outside signoff (2026-12-21). The capacitance of a load is the charge that a voltage source delivers over a full 15 ps ramp of the node, divided by the swing. The delays come from a deck of two copies of the line, at codes 0 and 79, behind the delayline bench's source and with its clock loads, with ideal enables, run for 1.4 ns.

| Part at ss | Figure |
|---|---|
| one half load as built (3-fin slvt PMOS gate, source and drain on the enable), enable low | 0.064 fF |
| the same, enable high | 0.137 fF |
| wire load of one node | 0.173 fF |
| in to out at code 0, the line as built | 371.1 ps |
| in to out, the same chain with every load removed | 221.3 ps |

A disabled load kept 86 % of what it added when enabled, because with source and drain on a fixed enable the gate's overlap to both of them stays on the node. The 158 disabled halves therefore cost 150 ps, close to the whole range again, and the 34 stages of 2-fin inverters with a wire load on every node took the other 221 ps.

## Attempts

Every row comes from the two-code deck above (2026-12-21), unless it names a bench run. The insertion is from in to out at code 0. The ratio is the range at ss over the range at ff. The CPU column is the deck's time at ss, against 22 s for the line as built.

| Load and chain | Insertion at ss | Range at ss | Range at ff | Ratio | Outcome | CPU |
|---|---|---|---|---|---|---|
| 15 stages of 2 fins, 1-fin slvt PMOS switch to a plate with a 2-fin NMOS gate, an inverter per enable | 142.4 ps | | | | code 79 passed no edge in 1.4 ns, and at code 0 the delay drifted by 0.26 ps over ten edges while the floating plates leaked | |
| 15 stages of 6 fins, 2-fin rvt or lvt PMOS switch, 4-fin NMOS gate on the plate, an inverter per enable | 104.9 ps | 672 and 830 ps | | | far too much load | 80 and 109 s |
| 15 stages of 12 fins, 1-fin rvt PMOS switch, 0.07 fF metal on the plate, an inverter per enable | 86.7 ps | 43 ps | | | far too little load | 56 s |
| NMOS switch on the enable, 2-fin NMOS gate on the plate | | | | | the operating point failed at ss, because the plate floats | |
| 15 stages of 8 fins, 2-fin lvt switch, 0.25 fF metal, PMOS with an inverter or NMOS on the enable | 98.2 and 98.5 ps | 543 and 442 ps | | | too much load, and at code 79 ck's high time grew by 24 and 6 ps | 45 and 25 s |
| 15 stages of 12 or 16 fins, 3 or 4-fin lvt NMOS switch, 0.25 or 0.40 fF metal | 95.2 and 93.8 ps | 274 and 277 ps | | | the operating point of the first failed at ff and skew_vdd_low | 25 s |
| 15 stages of 16 fins, 4-fin lvt PMOS switch, 0.30 fF metal, an inverter per enable | 93.3 ps | 257 ps | | | the operating point failed at ff, and ck's high time grew by 2.4 ps at code 79 | 53 s |
| 15 stages of 20 fins, 5-fin lvt NMOS switch, 0.38 fF metal, a 1-fin PMOS holding each plate | 93.0 ps | 128.8 ps | 58.8 ps | 2.19 | the metal follows cap_scale, so the range at ss outgrows the one at ff | 31 s |
| the same with a 10-fin switch and no metal | 105.6 ps | 97.1 ps | 58.6 ps | 1.66 | too little range | 27 s |
| the same with a 10-fin switch and 0.40 fF metal | 105.6 ps | 295.7 ps | 85.7 ps | 3.45 | the stages at ss were overloaded at code 79 | 34 s |
| the same with a 20-fin lvt switch | 130.5 ps | 159.7 ps | 105.8 ps | 1.51 | too little range | 37 s |
| the same with a 20-fin lvt switch and 0.15 fF metal | 130.5 ps | 311.8 ps | 116.4 ps | 2.68 | overloaded at ss | 30 s |
| 13 stages of 16 fins, 16-fin lvt switch | 122.7 ps | 288.7 ps | 108.4 ps | 2.66 | overloaded at ss | 28 s |
| 15 stages of 20 fins, 16-fin slvt switch | 120.4 ps | 154.9 ps | 99.4 ps | 1.56 | too little range | 34 s |
| 15 stages of 20 fins, 20-fin slvt PMOS switch on an inverter per enable, a 1-fin NMOS holding each plate | 127.3 ps | 306.5 ps | 111.3 ps | 2.75 | a PMOS switch gives too high a ratio | 50 s |
| 14 rvt stages of 20 fins behind an unloaded one, 20-fin slvt switch, delayline bench at ss, ff, tt and skew_vdd_high (signoff sim ... delayline, 2026-12-21) | 130.0 ps | 180.5 ps | 120.8 ps | 1.49 | met every row at those corners, but with wires doubled at ss the range grew to 460 ps and the running line failed its own check | 41 s |
| the same with 10 or 12 loaded stages | 113.0 ps for 10 | | 119.2 ps for 10 | | at ss and code 79 the edges of 10 stages died, and with wires doubled at ss 12 stages passed no settled edge in 1.6 ns | |
| the same with 16 loaded stages, wires doubled at ss | 145.3 ps | 338.8 ps | | | overloaded | 39 s |
| the same with 18 loaded stages | 146.9 ps | 184.7 ps | | | robust (216.7 ps with wires doubled at ss), but 37 ps above the aim | 47 s |
| the same with a 24-fin lvt switch | 140.1 ps | 305.3 ps | 124.2 ps | 2.46 | overloaded at ss | 36 s |
| 14 slvt stages of 20 fins behind an unloaded one, 20-fin slvt switch | 88.9 ps | 113.0 ps | 79.9 ps | 1.41 | too little range | 52 s |
| the same with a 30-fin switch | 103.6 ps | 156.6 ps | 115.8 ps | 1.35 | range at ff without margin | 39 s |
| the same with a 32-fin switch | 106.5 ps | 164.8 ps | 122.9 ps | 1.34 | built, 184.3 ps of range at ss with wires doubled, then the plate holder changed (see Fix) | 38 s |
| the final line with two inverters for each enable (1 and 4 fins) driving the switch and holder gates | 103.9 ps | 149.8 ps | | | the 4-fin output acts like 2 kOhm on the enable, ck's high time grows by 1.0 ps at code 79, and the deck costs 65 s against 34 s without | 65 s |

Four things decided the design. A load must hide most of its capacitance when disabled, which takes a switch with the capacitance behind it. The capacitance behind the switch must not follow cap_scale, or the slow-to-fast ratio rises above 2 and the largest step at ss nears 3.5 ps before the range at ff reaches 115 ps. Every net must be held in both states, or the operating point fails at the cold corners. And each loaded stage must still pass full edges at ss and code 79 with the wires doubled. The switch's own channel charge, with the plate's wire, met the first three, and slvt stages, which lose less drive at ss, met the last with 14 stages.

An inverter for each enable, as in the merge, was tried twice. It turns the switch into a PMOS, whose ratio was 2.7 and whose duty error reached 2.4 ps at code 79, and it nearly doubled the CPU time of the deck. An NMOS switch behind two inverters keeps the ratio, but eight devices an enable nearly doubled the deck's CPU time (65 s against 34 s at ss), and the delayline and delaystep benches of the final line already take 93 to 127 CPU s a corner on a shared machine, so they would pass 3 CPU minutes. The running line of the delayline bench needs about one strobe edge a step on 14 loaded stages, which leaves little to save there. Without a driver of its own, the line depends on the resistance of the logic output that drives each enable, because the switch gates couple to the chain nodes. With 2 kOhm in series with every enable the range at ss fell from 164.7 to 155.8 ps in the two-code deck.

## Fix

The load is now a 32-fin slvt NMOS switch from a chain node to its own plate, gated by the enable, with a 1-fin slvt PMOS that holds the plate near its threshold while the enable is low. The chain is 14 loaded slvt stages of 20 fins behind a 6-fin input inverter and one unloaded stage.

Two faults of the holder showed up only in the benches. The first holder pulled the plate to vdd. The delayline bench's operating point at skew_vdd_low then left plates of disabled loads at 0.05 V, where the holder delivers 28.8 uA against 10 nA of switch leakage, and its running line stopped on a time step too small, so the bench now gives every plate a start value. With every row of the delayline bench met at all five corners (run of commit 933f347, 2026-12-21), the delaystep bench still stopped on a time step too small at ff (3296 ps) and skew_vdd_low (2494 ps). A rising enable lifted a plate held at vdd through the switch's gate to 1.09 V at ff, and the plate stayed there while its node was high, because the switch cannot conduct with both of its ends above its gate, and then dumped that charge when the node fell. The holder now pulls to vss, which keeps every plate inside the swing it has when enabled. A plate held that weakly drifts to its running level over the first few edges after a start, by 0.2 ps of delay at ss and code 0, so the delayline bench now drops three edges before it checks that the end codes have settled.

A half load of the final line is 0.36 fF disabled and 1.54 fF enabled at ss (the old one 0.064 and 0.137 fF), so a disabled half keeps 30 % of what it adds, against 86 % before, and the 158 disabled halves cost 48 ps of insertion on a bare chain of 59 ps (two-code decks at ss). From `signoff sim signoff/brolane.toml delayline delaystep --corner ss,ff,tt,skew_vdd_high,skew_vdd_low -j 2` on commit b4bd8db (2026-12-21), the line takes 106.6 ps from in to out at ss at code 0 (130.2 ps from in to ck), against 371.1 and 394.5 ps before. The step at ss is 1.90 to 2.16 ps, the range at ff 122.9 ps, and every row of both benches is met at all five corners (the Results section of "Strobe delay line and RX clock buffer" has every figure). The drift of the strobe path after training should shrink in proportion, but neither the path nor its drift has been measured since.

## Enable driver

Design review V5 asked for a driver for each enable inside the block, as in the merge, so that the line no longer depends on the resistance of the logic output. Each enable now drives a 2-fin rvt inverter, which drives a slvt inverter of a 4-fin NMOS and a 16-fin PMOS onto the gates of the enable's two switches and two plate holders. Both driver nets carry the usual wire load. The switch stays an NMOS because the driver does not invert.

We sized the second inverter in the delayline bench's first deck (codes 0 and 79, 1.38 ns) run at ss outside signoff (2026-12-21). The range is from in to ck, the insertion from in to out at code 0 and the duty error that of ck at code 79.

| Enables | Range at ss | Insertion | Duty error at code 79 | CPU |
|---|---|---|---|---|
| straight on the switch gates from ideal sources (the line before) | 164.79 ps | 106.60 ps | -0.07 ps | 24.2 s |
| the same through 2 kOhm (the deck under Attempts) | 155.8 ps | | | |
| 1-fin first inverter, 4-fin NMOS and 8-fin PMOS | 159.80 ps | 104.46 ps | +0.45 ps | 51.7 s |
| the same through 2 kOhm | 159.80 ps | 104.46 ps | +0.45 ps | 52.4 s |
| 1-fin first inverter, 4-fin NMOS and 16-fin PMOS | 163.37 ps | 104.47 ps | +0.27 ps | 61.6 s |
| 2-fin first inverter, 4-fin NMOS and 16-fin PMOS (built) | 163.35 ps | 104.48 ps | +0.27 ps | 50.0 s |
| the same through 2 kOhm | 163.35 ps | 104.48 ps | +0.27 ps | 49.2 s |

With the driver, 2 kOhm in series with every enable moved the range at ss by less than 0.01 ps, against 5.4 % without it. The driven gates still follow the chain a little, so the range is 0.9 % short of ideal enables, and the 8-fin PMOS left it 3.0 % short. In a deck of one line at ss with en0 stepped while the strobe ran, an enabled gate stayed between 0.612 and 0.731 V (vdd 0.665 V) and a disabled one within 45 mV of vss. A rising enable reached the switch gates 23.5 ps after its source with a 1-fin first inverter and 15.8 ps with 2 fins (falling 46.8 and 29.9 ps), so the delayline bench now switches each source 15 ps ahead of its scheduled moment and checks its running line against the moments the driven gates cross vdd/2.

The driver doubles the transistor count of the block and about doubles the CPU time of every deck that holds it. In the first bench run at ss, on the tree of commit 71fd8ee before its bench cuts (2026-12-21), delayline took 207.1 CPU s and delaystep 174.2 s, against 127 and 93 s for the line without a driver. The running line alone took 157 s of the 207 (9.09 ns at a 1 ps step limit). We checked these cuts on the raw files of that run.

| Cut | Saving | Effect on the figures | Taken |
|---|---|---|---|
| end-code deck stopped 450 ps rather than 750 ps after its sixth input edge (raw cut at 1080 ps) | 1189 time points against 1510 at ss, though the deck's CPU time did not fall measurably on the loaded machine | delays unchanged, duty error and ck_b skew within 0.007 ps, with wires doubled too | yes |
| delaystep ended 5 strobe cycles after its last step rather than 9 (raw cut) | 500 ps of 6425 ps | worst divider and ck periods unchanged, two fewer divider periods counted | yes |
| running line at a 1.5 ps step limit (in a copy of the deck) | 119.4 s against 157.3 s | largest step 2.160 ps unchanged, smallest 1.878 against 1.893 ps, no step moved by more than 0.09 ps, sum of steps 163.32 against 163.43 ps | yes |
| end-code deck at a 1.5 ps step limit (in a copy of the deck) | 38.5 s against 48.9 s | insertion +0.28 ps, range -0.12 ps | no |
| end-code deck at a 2 ps step limit | 29.1 s against 48.9 s | insertion +0.74 ps, range -0.36 ps | no |

The running line needs about one strobe edge a step, so no cut of its length was found that keeps its figures. Its steps are differences of crossings on like edges, and at 1.5 ps they moved by less than the 0.11 ps that the bench already accepts from shared strobe edges, so it now runs at 1.5 ps while the end codes, which give the insertion and the range, stay at 1 ps.

From `signoff sim signoff/brolane.toml delayline delaystep --corner ss,tt,skew_vdd_high,skew_vdd_low -j 2` and `signoff sim signoff/brolane.toml delayline --corner ff` on commit 8fd8816, with delaystep at ff from the run on commit 71fd8ee (2026-12-21), every row of both benches is met at all five corners. The step at ss is 1.88 to 2.16 ps, the range at ff 121.4 ps, the block insertion at ss 104.5 ps and no walk of delaystep lost a pulse (the Results section of "Strobe delay line and RX clock buffer" has every figure). The CPU time is not met everywhere. The delayline bench took 181 s at tt and 198 s at ff (193 s with wires doubled) against 180 s, and 145 to 176 s at the other corners and with wires doubled, and delaystep took 146 to 176 s. The machine carried about three other simulations, and about ten during the ff run, whose end-code deck took 65 s against 44 s for the same time points earlier. At ff the 1.5 ps step limit moved the steps from 1.34 to 1.59 ps to 1.38 to 1.62 ps, more than at ss. A further cut would have to come from a larger step limit, which moved the insertion of the end-code deck by 0.28 ps at 1.5 ps and by 0.74 ps at 2 ps, or from a running line that measures fewer steps.
