# Strobe front ends at opposite 3-sigma offsets: a duty error beyond the trim, and drift

The strobe bench drives both strobe pads with the waveform the first lane showed at ss (0.063 to 0.239 V, above VDDQ/2 for 75.8 to 77 ps of each 125 ps period, scaled with VDDQ) and sets the two rx_frontend instances to opposite 3-sigma trip offsets (the frontend bench's mismatch_sigma() and shift_for(), about 28 mV). With both front ends at their nominal trip point the merge output settles within two periods, at 62.5 ps high at ss. With the offsets it neither stays within the trim's reach nor settles.

## What the runs showed

Design runs of the bench's deck (both front ends, pads and the merge at trim code 16, ngspice, 2026-12-20), high time at the merge output:

| Front end | Corner | t +3 sigma, c -3 sigma | t -3 sigma, c +3 sigma |
|---|---|---|---|
| first lane's | tt | 79.1 ps after 2 periods, 104.8 ps after 20, then the true front end stopped switching | not run |
| reworked against 1010 pumping | tt | 79.2 ps after 2 periods, 91.2 ps after 36, still rising | 45.8 ps after 2 periods, 38.4 ps after 26, still falling |
| reworked against 1010 pumping | ss | 85.3 ps after 2 periods, 91.5 ps after 26, still rising | 39.4 ps after 2 periods, 33.4 ps after 26, still falling |

The trim reaches 10.7 to 14.4 ps on either side of code 16, so even the first periods, 17 ps off at tt and 23 ps off at ss, lie outside it (the strobe document, its results). The strobe bench at every corner stops with "the high time has not settled" (`signoff sim signoff/brolane.toml strobe --corner CORNER`, 2026-12-20, before and after the front-end rework).

## Cause

The 1010 pattern at the pad has slow, rounded edges, and at `buf_in` it swings only about 170 mV (0.314 to 0.484 V at ss with the reworked front end). A trip point 3 sigma high sits about 45 mV below the top, where the rising edge is already rounding off, so it crosses late by far more than the plan's 28 mV over the mid-swing slope. Both front ends push the merged high time the same way, because their offsets are opposite.

The levels then drift. On the front end whose trip is high the output is high for less than half the period, and its holders pull `buf_in` down a little each period (0.352 to 0.332 V low and 0.530 to 0.514 V high over 36 periods at tt), which delays its crossing further. On the other front end the levels rise. The holders act according to the output level, so under a clock pattern the imbalance grows on its own.

Centring alone does not help. With both trip points moved 23 mV down, so that the pair sits 3 sigma either side of the middle of the 1010 levels at ss (0.315 to 0.485 V), the high time was 81.6 to 83.1 ps over four periods and the complement front end stopped switching after 1.9 ns, its low level rising towards its lowered trip point (a design run at ss, 2026-12-20). The edges at `buf_in` are too slow for 3 sigma of offset, not only off centre.

## Attempts

The merge only sees rising edges, so a pair of opposite trip offsets cannot be cancelled by any choice of edges there. Each front end has to keep its own crossing at the same place on its waveform, which needs negative feedback from its output duty cycle to its input level. The holders give positive feedback under a clock, so we tried feedback resistors on buf_in in the strobe copies and weaker holders.

| Change to both strobe front ends | Corner | t +3 sigma, c -3 sigma | t -3 sigma, c +3 sigma |
|---|---|---|---|
| none, run for 80 periods | tt | the true front end drifts down to a low level of 306 mV and misses 21 of 80 edges | as the other column, with the complement front end |
| 300 kohm from stage1 to buf_in | tt | 78.3 ps after 2 periods, 81.1 after 20, still rising | 46.9 ps, then 43.9, still falling |
| 100 kohm from stage1 to buf_in | tt | 77.1 ps, then 78.2 after 20, still rising | 48.4 ps, then 47.1, still falling |
| 30 kohm from stage1 to buf_in | tt | settles at 74.2 ps (+11.7) | settles at 50.8 ps (-11.7) |
| 15 kohm from stage1, holders 1 fin | tt | 72.7 ps (+10.2) | 52.3 ps (-10.2) |
| same | ff | 70.6 ps (+8.1) | 53.6 ps (-8.9) |
| same | ss | 74.4 ps (+11.9), after losing edges for 10 periods | 51.1 ps (-11.4) |
| same | skew_vdd_low | 80.0 ps (+17.5) | 44.6 ps (-17.9) |
| 7.5 kohm from stage1, holders 1 fin | tt | 72.9 ps (+10.4) | 52.0 ps (-10.5) |
| same | skew_vdd_low | 89.2 ps (+26.7) | 35.2 ps (-27.3) |
| 15 kohm from stage3 and 24 kohm from VDD, holders 1 fin | tt | 72.1 ps (+9.6) | 52.6 ps (-9.9) |
| same | skew_vdd_low | 77.0 ps (+14.5) | 47.2 ps (-15.3) |

All figures are the high time at the merge output at trim code 16, from the strobe bench's own deck (pads, both front ends and the merge) run outside signoff with the bench's 3-sigma offsets (NMOS offsets of 42.1 mV at tt and 41.1 mV at ss), 2026-12-20. "Settles" means the last 20 periods of a 40-period run stay within 0.2 ps.

A feedback resistor stops the drift, and with 30 kohm or less the path settles in 10 to 30 periods. The error it leaves is still 10 to 12 ps at tt and ss and 15 to 18 ps at skew_vdd_low, because the resistor only moves the level by about 40 % of the offset. Its loop gain is the output swing times the change of duty per millivolt, about one for these edges, and the holders take part of it back. A lower resistor loads stage1 and makes skew_vdd_low worse (7.5 kohm).

The resistors also break the idle state. In idle stage1 sits at VDD, so the resistor pushes buf_in up with nearly the full 0.4 V across it. After 3.5 ns of idle at ss, buf_in of the copies with 15 kohm stood at 402 and 452 mV, and with the stage3 pair at 393 and 455 mV, against trip points of 394 to 450 mV, so the front ends left their idle state before the strobe started. To hold idle, the holders must carry the resistor's idle current with less than about 80 mV of lift, while under the clock the same holders pull with roughly their conductance times the 50 mV by which the clock's low level sits above VDDQ (the pad's 1010 low level is about 66 mV, not zero). The resistor can therefore never outweigh the holders by much while idle still holds, and none of the versions above was kept.

We then tried a duty-cycle loop with a bounded correction current in each strobe front end. An RC average of buf_out is compared with a resistor divider of VDD by a pair of 2-fin nmos_lvt devices with a resistor tail, and a 2-fin pmos_lvt mirror steers the difference into buf_in. At tt (runs as above, 2 ns of idle before the strobe):

| Loop | Idle lift of buf_in (mV) | t +3 sigma, c -3 sigma | t -3 sigma, c +3 sigma |
|---|---|---|---|
| tail 150 kohm, average over 2 ns, target 0.5 VDD | 6 | 78.6 to 80.2 ps, baselines of t and c within 11 mV | 45.2 to 46.8 ps |
| same, target 0.45 VDD | 4 | 78.9 ps | 46.1 ps |
| tail 30 or 12 kohm, average over 2 ns | 33 and 61 | loop oscillates by more than 100 mV and edges are lost | same |
| tail 30 kohm, average over 2 ns with a 0.5 ns zero | 33 | oscillates, edges lost | same |
| tail 30 kohm, average over 0.5 ns | 33 | 71.3 to 72.6 ps, still moving after 5 ns | 52.5 to 53.1 ps |
| same, target 0.6 VDD | 55 | 68.7 ps (+6.2) | 56.0 ps (-6.5) |

The weak loop loses to the holders. The fast one moves the two baselines about 45 mV apart, some 80 % of the offset pair. With a target of 0.5 VDD it still left 9 to 10 ps, because a half-high output needs a crossing near the rounded top of the 1010 waveform at `buf_in`. A target of 0.6 VDD, close to the pad's own 61 % duty, puts the crossing near the middle of the swing. We ran that version at the other corners too (50 periods, figures over the last 30):

| Corner | Idle lift of buf_in (mV) | t +3 sigma, c -3 sigma | t -3 sigma, c +3 sigma | trim reach below and above code 16 (ps) |
|---|---|---|---|---|
| tt | 55 | +6.2 ps | -6.5 ps | 12.38, 10.65 |
| ss | 27 | +6.0 ps, still rising 0.1 ps a period | -6.7 ps, still falling | 14.39, 13.31 |
| ff | 76 | +5.2 ps | -6.0 ps | 11.10, 10.20 |
| skew_vdd_high | 80 | +5.6 ps | -5.1 ps | 12.75, 11.00 |
| skew_vdd_low | 34 | +8.4 ps | -9.5 ps | 12.63, 10.88 |

Every untrimmed error now lies inside the reach of the 5-bit trim. Three things were still open at that point. The idle lift at ff and skew_vdd_high leaves only about 40 mV to the lower 3-sigma trip point after 2 ns of idle, and longer idle was not run. At ss the high time still moves after 50 periods, which the strobe bench would have to wait for within its 3 CPU minutes. And the loop has to be switched off in the data front ends, which share the cell, so it needs parameters of its own and a rerun of every front-end row.

We then built that loop into rx_frontend behind three parameters (tail and divider resistors that default to open), with a wrapper `rx_strobe_frontend` that turns it on for both strobe copies, and let the strobe bench settle for 32 periods instead of 4. The whole-bench runs (`signoff sim signoff/brolane.toml strobe --corner CORNER` on that working copy, 2026-12-20) gave:

| Corner | untrimmed duty error | codes chosen | duty error after trim | ck to ck_b at delay codes 0, 40, 79 | CPU s |
|---|---|---|---|---|---|
| tt | +5.95 and -6.21 ps | 8 and 25 | -0.29 and +0.27 ps | 62.21, 62.18, 62.32 ps | 374 |
| ss | not settled, the high time still fell about 0.15 ps a period after 32 periods (68.98 to 68.48 ps) | | | | 80 up to there |

So at tt both l8_strobe_duty_trimmed and l1_strobe_clock_spacing were met. We did not keep the change, for three reasons. The bench took 374 CPU seconds at tt, 281 of them in the trimmed deck with its three delay lines, against the 180 allowed, and ss needs still more periods. The loop's devices are present but without current in the data front ends, and the leakage of the open mirror at the hot corners still moved the data front end: the clock middle rose 3.8 mV and the zero-run figure went from +11.6 to +20.5 mV at skew_vdd_high (frontend bench on the same working copy, 2026-12-20). And the holder time constant reported at skew_vdd_low jumped from 6.3 to 104 ns, which we did not have time to explain. The front-end rows otherwise kept their state at all five corners, and the known centring miss at skew_vdd_low moved from -8.8 to -9.6 mV.

## What is needed

The front ends need a duty-cycle loop whose correction current is bounded, so that it stays well below the holders' restoring current in idle, and whose gain around the clock's operating point is several times that of a resistor. The last version above meets the trim's reach at every corner in these runs and met both rows at tt in the bench. It still needs faster settling (a stronger start or an average that begins at its target), a trimmed deck that fits in the bench's CPU budget, the idle margin checked over a long idle, and a way to leave it out of the data front ends without leakage, for example a separate strobe cell or low-leakage mirror devices.

A 6-bit trim alone does not help. The unchanged front ends keep drifting until one of them stops switching, so no trim range is enough. With a front end that settles, the errors above (up to about 12 ps at tt, ss and ff and 18 ps at skew_vdd_low) would need about 20 ps of reach on each side of the middle code. With the present 0.63 to 0.95 ps step, a sixth bit on the same layout would give 20 to 29 ps a side, and the step row would still hold.


Until one of these is in place, the rows l8_strobe_duty_trimmed and l1_strobe_clock_spacing have no figure, and path_table() fails at the offsets it is asked for. A steeper and larger strobe swing at the pad would also help, because the error before any drift is mostly the offset over the slope of the rounded edge at `buf_in`.

## A strobe front end of its own with an integrating duty loop

The loop now sits in a cell of its own, rx_strobe_frontend, so the data front end carries none of it. It is rx_frontend plus a duty loop that runs only while the other strobe line (the partner) is high. Both lines idle low, so the loop is off in idle without any timer. The strobe document describes the final circuit. Every attempt is listed below with its figures. All are design runs of a deck built like the strobe bench's (pads driven through 50 ohm with the bench's 1010 waveform, both front ends, the merge at trim code 16 loaded by the input of rx_delay), with the bench's 3-sigma NMOS offsets (-42.1 mV at tt, -41.1 at ss, -42.0 at ff, -40.2 at skew_vdd_high, -44.8 at skew_vdd_low), ngspice, 2026-12-20. "Plus" is the true front end at +3 sigma and the complement at -3 sigma. Figures are the merged high time minus 62.5 ps, and "period N" counts from the first strobe edge.

| Loop | Corner | plus | minus | no offset | what it showed |
|---|---|---|---|---|---|
| balance pair on `buf_in`, pulling while only this output is high and pushing through a PMOS mirror while only the partner is high, with the sign first wired the wrong way | tt | one front end latched after 2 periods | same | edges lost | positive feedback, rewired |
| same, correct sign, tail 10 kohm, mirror 2 to 2 fins | tt | +15.4 at period 32 | -13.5 | +0.9 | the mirror pushed less than the pair pulled, so both levels sank about 60 mV and the crossing moved to the rounded top |
| same, mirror 2 to 3 fins | tt | +7.6, still falling 0.1 ps a period | -6.3 | +0.7 | a proportional loop, about 6 ps of duty difference left against the holders |
| pump on a 20 fF node gated by the partner, correction by a PMOS driven from that node against a resistor | tt | +14.2 at period 16 | -13.8 | -0.4 | the correction started far too strong, the own high time went to 92 ps |
| pump as in the final cell, correction pair against VDDQ, 20 fF, tail 20 kohm | tt | +7.0 at period 32, still falling | -7.1 | -0.1 | slow; the filter node started at 209 mV because its capacitor to ground had not charged in the 300 ps reset |
| same, tail 1.2 kohm, 8-fin pair, 5 fF and 5 kohm, filter still to ground | tt | +5.5 at period 32 | -6.2 | -0.4 | |
| same | ss, 10 ns idle, 80 periods | +5.4, after +21 at period 4 and +3.3 at period 24 | -5.6 | -0.1 | the two halves of the last 40 periods differ by 0.17 ps; rings |
| same | skew_vdd_low, 10 ns idle, 80 periods | +8.5 | -9.9 | -0.7 | the two halves of the last 40 periods differ by 0.02 ps |
| filter referred to VDDQ, plus a direct copy of the pump on `buf_in` (40 and 25 kohm) | ss | +6.0 at period 48 | -6.1 | -0.1 | no faster, drifted up to 0.46 ps over the last 24 periods |
| final: tail 600 ohm, mirror 6 to 6 fins, 5 fF and 15 kohm to VDDQ | ss, 1 ns idle, 40 periods | +4.7 | -5.1 | -0.3 | |
| final | ff, 10 ns idle, 48 periods | +4.5, within 0.4 ps of it from period 12 | -5.4 | -0.3 | the two halves of the last 24 periods differ by 0.001 ps |
| final | skew_vdd_high, 10 ns idle, 48 periods | +3.7, within 0.5 ps of it from period 16 | -3.7 | 0 | |

Two things stand out. A loop that drives `buf_in` straight from the output levels is proportional, and the holders take back part of every correction, so its error stays at about 6 ps and it keeps drifting slowly. An integrator fixes that, but its filter must start at the value that means no correction, which is VDDQ here, or the first periods pull the level the wrong way.

What the loop cannot remove is the difference in delay through the two buffers. At equal duty cycles the rising edges of the two front ends still differ by 3.9 ps at ss, 4.5 ps at ff and 8.6 ps at skew_vdd_low, because the NMOS offset of the first stage also changes its drive in weak inversion and moves both edges of one front end the same way. That is what the duty trim takes back.

### Bench runs with the final cell

`signoff sim signoff/brolane.toml strobe --corner CORNER` (schematic, 2026-12-20), with 40 settling periods and one stepped delay line:

| Corner | plus at code 16 | minus at code 16 | duty error after trim | worst ck to ck_b error | CPU s |
|---|---|---|---|---|---|
| ss | +4.89 | -4.80 | +0.32 | +0.64 | 334 |
| tt | +5.09 | -6.00 | -0.37 | -0.94 | 339 |
| ff | +4.49 | -5.35 | +0.38 | -0.78 | 341 |
| skew_vdd_high | +3.65 | -3.74 | -0.06 | -0.15 | 290 |
| skew_vdd_low | +8.00 | -9.59 | +0.51 | -0.67 | 325 |

Both rows are met at every corner. The bench is over its 180 CPU seconds by up to about 160 s on a machine with a load of 6 to 9, most of it in the trimmed deck, where the delay line runs through the settling periods.

The model bench's own strobe deck runs 13 strobe periods, which is too short for the loop. `signoff sim signoff/brolane.toml model --corner ss` stopped with "v(ck) has not settled: its phase spreads over 5.99 ps" (2026-12-20). In a scratch copy of the project with that deck lengthened to 48 periods and nothing else changed, the same command gave a trained margin of 0.235 UI, 21.7 mV high and 24.5 mV low at ss, with the duty trim at code 10 instead of the end of its range, in 245 CPU seconds. The same copy gave 0.376 UI at tt (trim code 10) and 0.302 UI at skew_vdd_low (trim code 7), against 0.304 and 0.196 UI before, and 0.310 and 0.212 UI at those corners with every wire load doubled (`signoff sim signoff/brolane.toml model --corner CORNER` in the copy, 2026-12-20). Its point with every wire load doubled got past the strobe deck, where it had stopped before because the strobe clock rose only 4 times, and stopped later at the sampler sweep ("the sweep does not reach clean captures on both sides of the window").

### Still open: three merge pulses at the start at ss

With 10 ns of idle before the strobe, at ss and in the plus case, the merge passed no set pulse for the complement's rising edges in periods 2 to 4 (design run of the final cell, 2026-12-20). No front end lost an edge. The complement front end, whose trip sits 3 sigma low, is high for about 90 ps of the first periods, before the loop has pulled it in, and its output was low for only 34 to 35 ps, which the merge's four-inverter input chain does not pass at ss. The same front end without the loop is low for 37 ps there, and the merge passes that, so the merge is close to its limit either way. The first period of the complement's pump adds to it, because it sees the true line high for a whole pulse before its own first rising edge and so pushes its own level up.

| Change | Corner | Merge pulses lost | plus at period 48 | minus at period 48 | two halves of the last 24 periods differ by |
|---|---|---|---|---|---|
| final cell | ss | 3 (periods 2 to 4) | +4.8 (settled from period 31) | -4.8 | 0.05 and 0.03 ps (over the last 40 of 80 periods) |
| damping resistor 5 kohm instead of 15 | ss | 2 (periods 3 and 4) | +4.8 | -4.9 | 0.10 and 0.13 ps |
| push device 5 fins against 6 in the mirror | ss | 0 | +4.9 | -4.9 | 1.0 and 0.58 ps |
| push device 4 fins | ss | 0 | +5.0 | -5.1 | 1.18 and 0.85 ps |

A weaker push device keeps the pulses, because it starts the loop with a small pull on both levels, but the common level then has to move the filter away from VDDQ and the loop rings for more than 48 periods. Neither fix was kept. A merge input that passes shorter low pulses, or a pump that waits for its own front end's first rising edge, would be the next things to try.
