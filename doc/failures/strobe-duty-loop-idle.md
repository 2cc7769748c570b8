# Strobe front end: the duty loop lost its state in idle

## What failed
The strobe bench starts from reset and never stops the strobe, so it did not see what an idle bus does to the duty loops. A deck that runs the strobe for 48 periods, holds both lines low for 20 us and restarts them showed the loss (the strobe idle deck of the strobe document, ngspice, 2026-12-21). At ss the node `duty` of every front end climbed from 0.28 to 0.34 V at the stop to 0.51 to 0.56 V after 5 us and 0.656 V, close to VDD, after 20 us. At skew_vdd_high it reached 0.722 V. After the restart, eight merged pulses were missing at ss in both offset cases, the last in period 9, and the high time came within 2 ps of its settled value only from period 26 (minus) and 29 (plus). Started from reset, the same copies were within 2 ps from period 19 and 12 and lost only the first pulse. At skew_vdd_high four pulses were missing after the restart.

## Cause
In idle the partner line is low, so the pump is off, but the pump charged `duty` directly. Its charging path then held one off PMOS (the partner gate, while `buf_out` low keeps the own PMOS on) with VDD minus `duty` across it, against two off NMOS in series on the discharging side. With `duty` preset in a single idle front end, the charging side moved it by about 50 mV a microsecond at ss, about 290 pA on the 5.75 fF of Cfilter, and the discharging side by about 6 mV a microsecond the other way. A restart from 0.6 V pushes `buf_in` up through the correction pair, so the front ends miss their first edges.

## Attempts
Leakage was compared in a small deck, one idle front end with `duty` preset and released, run for 20 us. The figures are `duty` after 20 us.

| Try | Change | ss | skew_vdd_high | Result |
|---|---|---|---|---|
| A | a second rvt PMOS on partner_b in the charging path | 0.25 to 0.565 V | 0.25 to 0.665 V | the stack alone is too weak |
| B | both charging-path gates pmos_sram, the discharging gate nmos_sram | 0.25 to 0.384 V | 0.25 to 0.458 V | still about 7 mV a microsecond |
| C | B with the own devices in sram as well | 0.25 to 0.395 V | 0.25 to 0.480 V | no better than B |
| E | pump into a node of its own, an lvt pass gate (2 + 2 fins) on partner to `duty`, that node parked at VDDQ by an rvt NMOS on partner_b | 0.42 to 0.393 V | 0.42 to 0.388 V | holds, but see below |
| I | E with one slvt NMOS pass device (4 fins) and no park | 0.22 to 0.279 V | 0.22 to 0.298 V | holds less well below VDDQ |
| K, L, M, N | E with an nmos_sram park, or I with that park and slvt or lvt pass devices of 4 or 6 fins | 0.42 V to between 0.387 and 0.398 V | 0.42 V to between 0.360 and 0.388 V | the same loss as E while running |
| P | an nmos_lvt pass device of 4 fins, the park only when neither line is high | 0.42 to 0.398 V | 0.42 to 0.380 V | holds, loop as before, slow at ss |

Try E held `duty` to within 6 to 17 mV over the 20 us and kept every strobe row at ss, but it left more of the offsets in the merge: the untrimmed duty error at ss went from +4.45 and -5.32 ps to +7.41 and -9.07 ps (strobe bench through signoff). A park that closes whenever the partner line is low also closes for part of every period while the strobe runs. The pump node's charge then pulls `duty` toward VDDQ once a period, which makes the loop's integrator lossy. Short decks at ss with the pass device alone (I) gave +4.75 and -5.78 ps, close to the committed loop, and every version with a park on partner_b gave +6.7 to +6.9 and -8.3 to -8.6 ps, whatever the pass device. The sram park of L, M and N also lost three or four more merged pulses at the start at ss.

Try P parks only in idle and kept the loop as it was (+4.81 and -5.69 ps untrimmed at ss), but the loop then came within 2 ps of its settled high time only 23 to 26 periods after the restart at ss, and 19 to 25 after reset. The lossy loop of E had done it in 11 to 12, because the loss damps it.

## Fix
Try P with a loss of its own: 200 kohm from the pump node to VDDQ. It loads `duty` only while the partner line is high and carries no current in idle, where the park holds the node at VDDQ. With 400 kohm the plus case at ss still needed 24 periods after the restart. With 200 kohm the merged high time is within 2 ps 11 to 13 periods after the restart at ss and 3 to 9 at the other corners, and the untrimmed error at ss is +5.62 and -6.91 ps (skew_vdd_low +9.99 and -11.01 ps), well inside the trim's reach. The strobe document gives the idle and restart figures at each corner.

## The bench and the preamble
The study deck became the strobeidle bench, with rows at ss and skew_vdd_high and a stated preamble of 20 strobe periods (the strobe document, "Idle and restart"). It is split into a start deck, an idle deck with steps of up to 100 ns and a restart deck, each starting from the last point of the one before. That cut a corner at ss from 437 CPU s to 106 to 117, with every period's error within 0.2 ps of the single deck's. The bench also showed that the study counted one period late at ss. The path from pad_c to the merged rise takes 176 to 182 ps there, more than a period, and the search for the set delay took the merged rise of the pad edge before, 52 ps after the edge. The first pulse after reset then showed as missing at ss, and every period number was one too high. With the search starting 75 ps after the edge, no pulse is missing after reset at ss and three are missing after the restart. The study's figures above are left as they were measured.

We tried to shorten the settling, so that the preamble could be shorter. Each try ran at ss through the bench (`python3 benches/strobe_idle.py --corner ss --folder DIR --frontend FILE`, 2026-12-21) with the rest of the circuit as in the fix. The figures are the periods from which the merged high time stays within 2 ps of the settled one (plus and minus copy), after reset and after the restart, and the settled high time minus half the period, which the trim takes back.

| Try | Change | after reset | after the restart | settled error | Result |
|---|---|---|---|---|---|
| | the loop of the fix | 15, 10 | 13, 10 | +5.37, -6.82 ps | |
| Q | Rinj 400 ohm instead of 600 | 15, 10 | 12, 10 | +5.42, -6.85 ps | one period sooner after the restart only |
| R | Rduty 25 kohm instead of 15, a larger proportional kick | 16, 11 | 13, 11 | +5.13, -6.59 ps | no faster, less undershoot after the restart |
| S | Rloss 100 kohm instead of 200 | 17, 12 | 14, 12 | +6.18, -7.77 ps | slower, and more left to the trim |
| T | both holders doubled (Nlow 4, Nlow_limit 2, Nhigh_switch 4 and Nhigh 4 fins) | 15, 11 | 13, 10 | +6.46, -7.94 ps | no faster, and three pulses missing after reset |
| U | T with Rinj 300 ohm | 15, 10 | 12, 10 | +6.50, -7.94 ps | no faster |
| V | the correction into stage1 instead of `buf_in`, with its sign kept | about 23, 21 | never | +12.60, -12.58 ps | the loop is far too weak there, and no merged pulse came from the 7th period after the restart on (plus copy) or the 9th (minus) |

V ran before the count was mended and its start deck was not kept, so its periods are the old count less one.

None of them shortens the preamble, because the slow part is not in the loop. In a restart deck at ss with more nodes saved, the low level of `buf_in` moved by about 25 mV over the first 20 periods (plus copy, from 353 to 377 mV in the true front end and to 327 mV in the complement front end). That is the correction current at work, and in idle, with the correction off, `buf_in` returns to VDDQ. After the restart the held `duty` drives the right current, but the level takes its time to build up, and the loop reacts to the error meanwhile: the complement front end's `duty` swung from 305 mV down to 257 mV and back to 283 mV. Holding that level through idle would need the correction current in idle. We did not try it, because of the idle current it would take.

## Status
`duty` moves by at most 20 mV over 20 us of idle (skew_vdd_high), toward VDDQ, which weakens the correction instead of reversing it. The strobeidle bench meets its rows at ss and skew_vdd_high with a preamble of 20 strobe periods, and prints the same figures, met as well, at tt, ff and skew_vdd_low. The preamble is set by ss, where the merged high time stays within 2 ps from the 15th period after reset and the 13th after a restart, so the restart is still no faster than a start from reset. The strobe bench meets every row at ss and skew_vdd_low with this front end (run again on 2026-12-21, untrimmed +5.62 and -6.91 ps at ss, +9.99 and -11.01 ps at skew_vdd_low), as the study found at all five corners. The lane starts its data two words (8 strobe periods) after the strobe and needs five. The lane has not run with this circuit.

## The bench after the merge was shortened
In the clean CI run of 15f09f0 the strobeidle bench stopped at skew_vdd_high with "a merged pulse is missing in the periods before the stop". The circuit was not at fault. The bench looked for the merged rise of each pad edge from 75 ps after it, a bound chosen when the pad-to-merge path took 176 to 182 ps at ss, so that the rise of the edge before was never taken. The one-node merge brought that path to 94 to 100 ps at ss and to about 75 ps at skew_vdd_high, where the bound then skipped the right rise. The search now starts 30 ps after the pad edge, since with a path under a period the rise of the edge before comes at least 25 ps ahead of it. With that, `signoff sim signoff/brolane.toml strobeidle` met both rows at skew_vdd_high (0 pulses wrong, +0.08 ps) and gave the CI run's figures at ss (0, -1.87 ps). A path of more than a period plus 30 ps would now be read a period short; tests/test_strobe_idle.py keeps the old merge's 177 ps case as a listed miss.

## At the full 3-sigma trip offset
Once the front-end bench's trip sigma became 15 mV a device (failure note "Front end: a seeded mismatch draw narrower than 15 mV a device"), the two strobe front ends started 3.3 mV further apart at ss, and the plus copy's loop undershot after the restart. Its merged high time reached -2.3 ps in periods 19 to 23, so v2_strobe_restart_high_time missed at ss with -2.27 ps. The damping zero was too weak for the larger first error (+24 ps in the second period after the restart). Raising Rduty, which try R above had shown to cut the undershoot, took the error back inside the row (`signoff sim signoff/brolane.toml strobeidle --corner ss` on copies, 2026-12-22).

| Rduty | after the preamble, largest error | within 2 ps from period, after reset and after the restart |
|---|---|---|
| 15 kohm | -2.27 ps | 15, 24 |
| 20 kohm | -2.08 ps | 15, 22 |
| 25 kohm | -1.92 ps | 15, 12 |
| 30 kohm | -1.78 ps | 15, 13 |
| 40 kohm (built) | -1.53 ps | 16, 13 |
| 50 kohm | -1.34 ps | 16, 13 |

A shorter Rinj (400 ohm, try Q) gave -2.31 ps. At 40 kohm the strobe bench's rows hold at every corner, with the duty after trim and the ck to ck_b spacing at -1.60 and -3.13 ps at skew_vdd_low (-1.44 and -2.94 ps at 15 kohm), and skew_vdd_high, the row's other corner, gives -0.17 ps. At 30 kohm they were -1.70 and -3.26 ps. 50 kohm ran through the strobeidle bench at ss only, so we kept 40 kohm, the value whose strobe rows were run at every corner.
