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

## Status
`duty` moves by at most 21 mV over 20 us of idle (skew_vdd_high), toward VDDQ, which weakens the correction instead of reversing it. Every strobe row is met at tt, ss, ff, skew_vdd_high and skew_vdd_low. The restart is still no faster than a start from reset: the early error (up to +12 ps at ss) comes from the front ends' own start, with the pads stepping up from 0 V into a `buf_in` at VDDQ, and the loop takes 13 periods at ss to remove it to 2 ps and over 30 to 0.3 ps. The merge also swallows the short low pulses of the front end with the low trip in periods 2 to 5 at ss. The strobe, lane and model benches therefore keep their settling periods. The strobe bench has no idle case yet, and the lane has not run with this circuit.
