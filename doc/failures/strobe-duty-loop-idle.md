# Strobe front end: the duty loop lost its state in idle

## What failed
The strobe bench starts from reset and never stops the strobe, so it did not see what an idle bus does to the duty loops. A deck that runs the strobe for 48 periods, holds both lines low for 20 us and restarts them showed the loss (strobe_idle deck below, ngspice, 2026-12-21). At ss the node `duty` of every front end climbed from 0.28 to 0.34 V at the stop to 0.51 to 0.56 V after 5 us and 0.656 V, close to VDD, after 20 us. At skew_vdd_high it reached 0.722 V. After the restart, eight merged pulses were missing at ss in both offset cases, the last in period 9, and the high time came within 2 ps of its settled value only from period 26 (minus) and 29 (plus). Started from reset, the same copies were within 2 ps from period 19 and 12 and lost only the first pulse. At skew_vdd_high four pulses were missing after the restart.

## Cause
In idle the partner line is low, so the pump is off, but the pump charged `duty` directly. Its charging path then held one off PMOS (the partner gate, `buf_out` low keeps the own PMOS on) with VDD minus `duty` across it, against two off NMOS in series on the discharging side. With `duty` preset in a single idle front end, the charging side moved it by about 50 mV a microsecond at ss, about 290 pA on the 5.75 fF of Cfilter, and the discharging side by about 6 mV a microsecond the other way. A restart from 0.6 V or more pushes `buf_in` up through the correction pair, so the front ends miss their first edges.

## Attempts
Leakage was compared in a small deck, one idle front end with `duty` preset and released, run for 20 us. The figures are `duty` after 20 us.

| Try | Change | ss | skew_vdd_high | Result |
|---|---|---|---|---|
| A | a second rvt PMOS on partner_b in the charging path | 0.25 to 0.565 V | 0.25 to 0.665 V | stack alone too weak |
| B | both charging-path gates pmos_sram, the discharging gate nmos_sram | 0.25 to 0.384 V | 0.25 to 0.458 V | still about 7 mV a microsecond |
| C | B with the own devices in sram as well | 0.25 to 0.395 V | 0.25 to 0.480 V | no better than B |
| E | pump into a node of its own, an lvt pass gate (2 + 2 fins) on partner to `duty`, that node parked at VDDQ by an rvt NMOS on partner_b | 0.42 to 0.393 V | 0.42 to 0.388 V | holds, see below |
| I | E with one slvt NMOS pass device (4 fins) and no park | 0.22 to 0.279 V | 0.22 to 0.298 V | holds less well below VDDQ |
| K, L, M, N | E with an nmos_sram park, or I with that park and slvt or lvt pass devices of 4 or 6 fins | 0.42 V to between 0.387 and 0.398 V | 0.42 V to between 0.360 and 0.388 V | same loss as E in running |

Try E held `duty` to within 6 to 17 mV over the 20 us and kept every strobe row at ss, but it left more of the offsets in the merge: the untrimmed duty error at ss went from +4.45 and -5.32 ps to +7.41 and -9.07 ps (strobe bench through signoff), so the trim must take about 4 ps more. A park that closes every time the partner line falls also closes for part of every period while the strobe runs. The pump node's charge then pulls `duty` toward VDDQ once a period, which makes the loop's integrator lossy. Short decks at ss with the pass device alone (I) gave +4.75 and -5.78 ps, close to the committed loop, and every version with a park on partner_b gave +6.7 to +6.9 and -8.3 to -8.6 ps, whatever the pass device. The sram park of L, M and N also lost three or four more merged pulses at the start at ss.

The lossy loop of E was better damped, though. At ss it came within 2 ps of its settled high time 11 to 12 periods after the restart, against 23 to 26 for the fix below.

## Fix
The pump charges a node of its own (`pump`), which reaches `duty` through an nmos_lvt pass device of 4 fins on the partner line. A NOR of the partner line and `buf_out` parks `pump` at VDDQ only when neither line is high. While the strobe runs one of them is always high (each output is high for 78 to 84 ps and the two are half a period apart), so the park never closes in running. In idle the pass device has only `duty` minus VDDQ across it and its gate is about VDDQ below both ends. The leakage left flows toward VDDQ, through the pass device and the reset device, so it lowers the correction instead of reversing it.

| Corner | `duty` at the stop and 20 us later | missing merged pulses after the restart (last) | within 2 ps of settled, from period (plus, minus) |
|---|---|---|---|
| ss | 305 to 300, 309 to 302, 317 to 309, 286 to 285 mV | 4 (period 5), the first as at a start from reset | 26, 23 |
| skew_vdd_high | 319 to 303, 295 to 289, 334 to 314, 269 to 276 mV | 0 | 7, 5 |

## Status
`duty` now holds through 20 us of idle at ss and skew_vdd_high. The restart is no worse than a start from reset, but it is not shorter either: the early error (up to +12 ps at ss) comes from the front ends' own start, with the pad stepping up from 0 V into a `buf_in` at VDDQ, and the loop then takes 20 to 30 periods at ss to remove it. The preamble and the start-up therefore cannot shrink on the strength of this fix, and the strobe, lane and model benches keep their settling periods. A better damped loop, as try E suggests, is the next step. The strobe bench has no idle case yet.
