# Front end: the compensation capacitor upsets the holder balance

## What failed
The specification's receiver paragraph asks for a compensation capacitor that cancels the undershoot from feed-through. In the paper the capacitor Ccomp supplies a current through the NMOS holder's switch during the buffer delay after a high-to-low transition, which makes up for the charge the holders take out of `buf_in` while the buffer is still switching. Our front end dropped it when the holders were rebuilt (failure note "Front end: the holders pumped the baseline under dense patterns"), and every form we tried that was large enough to act on the undershoot moved the baseline under a 1010 pattern by more than the 5 mV the centring row leaves. The built circuit has Ccomp back in the paper's place at 0.07 fF, the largest value that keeps the centring row, and at that size it cancels none of the undershoot.

## The undershoot without Ccomp
The frontend bench prints `zero_run_undershoot_mv`, the lowest point of `buf_in` over the first 8 bits of the 64-bit run of zeros (which a single one ends) minus the level at the end of that run. A negative figure means `buf_in` landed below the level the low holder then restores.

| Corner | zero-run undershoot (mV) | clock middle minus PRBS7 middle (mV) |
|---|---|---|
| tt | -3.0 | -7.7 |
| ss | -2.0 | +0.4 |
| ff | -6.1 | -13.0 |
| skew_vdd_high | +11.6 | +11.0 |
| skew_vdd_low | -1.7 | -1.6 |

From `signoff sim signoff/brolane.toml frontend --corner CORNER`, 2026-12-20. The undershoot follows the 1010 baseline figure in sign and size. Both come from the same per-edge balance, the low holder's pull in the buffer delay after a rising edge against the NMOS holder's push after a falling edge. At skew_vdd_high the NMOS holder wins and `buf_in` lands above its settled level instead.

## First attempts

| Ccomp | Corner | zero-run undershoot (mV) | clock middle minus PRBS7 middle (mV) | trip minus PRBS7 middle (mV) | rise, fall delay (ps) |
|---|---|---|---|---|---|
| none (built) | ss | -4.8 | +0.4 | +2.5 | 35.5, 37.0 |
| none (built) | skew_vdd_high | +9.4 | +11.0 | +3.6 | 22.7, 24.3 |
| 0.5 fF, stage1 to hold_mid | ss | -4.9 | -4.9 | +6.2 | 39.3, 40.7 |
| 0.8 fF, stage1 to hold_mid | ss | -4.1 | +1.9 | +3.0 | 38.4, 42.7 |
| 0.8 fF, stage1 to hold_mid | skew_vdd_high | +10.3 | +4.7 | +9.0 | 25.4, 26.4 |
| 2 fF, stage1 to hold_mid | ss | -0.3 | +38.8 | -17.5 | 31.4, 52.5 |
| 4 fF, stage1 to hold_mid | ss | lost 82 of 168 output edges | | | |
| 0.3 fF, stage3 to hold_mid | ss | -2.8 | +24.0 | -9.9 | 34.6, 42.9 |
| 0.3 fF, stage3 to hold_mid | skew_vdd_high | +11.8 | +24.6 | -4.4 | 22.7, 26.7 |
| 1.5 fF, stage1 to buf_in | ss | -2.2 | +25.0 | -6.8 | 40.6, 55.1 |
| 1.5 fF, stage1 to buf_in | skew_vdd_high | +14.6 | +27.2 | -2.5 | 25.4, 31.8 |

These are design runs of the bench's nominal case (the same deck, run outside signoff, 2026-12-20). Their undershoot uses a slightly different window from the bench figure (from the first pad edge rather than the bench's bit grid), so only the differences within this table compare.

The paper's form is Ccomp from stage1 to hold_mid. Stage1 rises one stage after a falling edge, while the switch is still on, and the charge goes through the follower into `buf_in`. With 2 fF it removes the undershoot at ss, but on the rising edges the switch refills hold_mid from VDD, so every period adds charge and the 1010 baseline climbs 39 mV. Smaller values cancel too little, and at 0.5 and 0.8 fF they slow the buffer by 3 to 6 ps, which upsets the holder balance in either direction (the trip moves 9.0 mV off the PRBS7 middle at skew_vdd_high). Taken from stage3 the swing is larger and the pumping worse. A plain capacitor from stage1 to `buf_in` cannot pump, but it works as a Miller capacitor on the first stage and slowed the falling delay by 18 ps at ss, which in turn shifted the holder balance by 25 mV.

## Sizing in the paper's form
We then put Ccomp back from stage1 to hold_mid and swept it with the bench itself, `signoff sim signoff/brolane.toml frontend --corner CORNER` (2026-12-20). The circuit without it was rerun at ss for the same comparison and repeated the figures above (zero-run undershoot -2.04 mV, trip +2.5 mV).

| Ccomp (fF) | Corner | zero-run undershoot (mV) | trip minus PRBS7 middle (mV) | clock middle minus PRBS7 middle (mV) | rise minus fall (ps) |
|---|---|---|---|---|---|
| none | ss | -2.04 | +2.50 | +0.4 | -1.5 |
| 0.05 | ss | -2.16 | +3.58 | -1.4 | -1.0 |
| 0.07 | ss | -2.20 | +3.96 | -2.1 | -0.9 |
| 0.1 | ss | -2.25 | +4.52 | -2.9 | -0.7 |
| 0.15 | ss | -2.32 | +5.41 | -4.0 | -0.6 |
| 0.2 | ss | -2.36 | +6.09 | -4.8 | -0.6 |
| 0.3 | ss | -2.36 | +6.82 | -5.8 | -0.7 |
| none | skew_vdd_high | +11.6 | +3.6 | +11.0 | -1.6 |
| 0.05 | skew_vdd_high | +11.55 | +4.50 | +9.8 | -1.4 |
| 0.07 | skew_vdd_high | +11.53 | +4.84 | +9.4 | -1.3 |
| 0.08 | skew_vdd_high | +11.53 | +5.01 | +9.1 | -1.3 |
| 0.1 | skew_vdd_high | +11.51 | +5.33 | +8.7 | -1.2 |
| none | skew_vdd_low | -1.7 | -8.8 | -1.6 | -3.7 |
| 0.05 | skew_vdd_low | -1.74 | -8.19 | -2.3 | -3.8 |
| 0.07 | skew_vdd_low | -1.78 | -7.89 | -2.7 | -3.8 |
| 0.1 | skew_vdd_low | -1.82 | -7.45 | -3.2 | -3.8 |

The DC trip point does not move with Ccomp. What moves is the PRBS7 eye at `buf_in`, whose middle drops by about 18 mV per fF at ss and skew_vdd_high and 14 mV per fF at skew_vdd_low, together with the 1010 baseline. Small values therefore help the skew_vdd_low row and hurt the other two. At skew_vdd_high the row is crossed at 0.08 fF, and at ss at 0.15 fF, so 0.07 fF is the largest value in steps of 0.01 fF that keeps it, with 0.16 mV of the 5 mV left at skew_vdd_high.

Up to 0.3 fF the capacitor makes the undershoot slightly larger at ss and skew_vdd_low rather than smaller, and leaves it unchanged at skew_vdd_high. At these sizes Ccomp is smaller than the wire load on hold_mid, and the charge it does pass to `buf_in` shows in the 1010 baseline rather than in the first bits of a zero run. Only the 2 fF design run above removed the undershoot at ss, and it pumped the baseline 39 mV.

## Status
The front end is built without Ccomp. The largest value that keeps the centring row, 0.07 fF, made the zero-run undershoot slightly worse at four corners (-3.3, -2.2, -6.4, +11.5 and -1.8 mV at tt, ss, ff, skew_vdd_high and skew_vdd_low, against -3.0, -2.0, -6.1, +11.6 and -1.7 mV without it, `signoff sim signoff/brolane.toml frontend --corner CORNER`, 2026-12-20), so a capacitor of that size would stand in the netlist without doing its job, and we left it out. The specification's compensation capacitor is therefore not built, and it stays on the pending list. The undershoot it would remove is 2 to 6 mV at tt, ss, ff and skew_vdd_low, a few percent of the 91 to 108 mV PRBS7 margin. A Ccomp that cancels it without moving the 1010 baseline has to be rebalanced together with the holders at all five corners, with the switch's refill from VDD matched by an equal charge taken after rising edges.
