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

## Where the zero-run undershoot comes from
Before trying the matched forms we split the undershoot into its parts. The bench now also prints `one_run_drift_mv`, the level of `buf_in` over the last 8 bits of the 64-bit run of ones minus its level over bits 2 to 9 of that run, and `zero_run_floor_mv`, the lowest point over the first 8 bits of the zero run minus VDDQ. The circuit was not changed, and every other figure repeated the Results tables of the front-end document.

| Corner | zero-run undershoot (mV) | zero-run floor below VDDQ (mV) | one-run drift (mV) | DC high level (mV) | high level left by a rising edge (mV) |
|---|---|---|---|---|---|
| tt | -3.0 | -5.2 | -1.6 | 576.4 | 587.1 |
| ss | -2.0 | -5.1 | -3.9 | 542.4 | 561.1 |
| ff | -6.1 | -7.6 | -1.2 | 606.0 | 611.9 |
| skew_vdd_high | +11.6 | +16.9 | +11.8 | 588.8 | 564.2 |
| skew_vdd_low | -1.7 | -4.2 | -2.7 | 567.8 | 619.9 |

From `signoff sim signoff/brolane.toml frontend --corner CORNER`, 2026-12-20. The DC high level is the bench's "high state at DC" line, and the level left by a rising edge is `buf_in` at bit 3 of the run of ones, read from the same runs' waveforms.

The zero run starts wherever the run of ones left `buf_in`, less one coupled swing. Through the 64 ones `buf_in` drifts from the level the rising edge left towards the DC high level that the NMOS holder and the clamp set. That level follows VDD and temperature, while the level left by the edge follows VDDQ, so the drift is -3.9 mV at ss and +11.8 mV at skew_vdd_high. It accounts for two thirds or more of the floor at ss and both skew corners, and for a third or less at tt and ff. There the rest was already in place when the run of ones began. It is left by the holders' per-edge balance under the isolated bits before that run, where the low holder wins at tt and ff, as their clock middle figures show. A capacitor cannot cancel a drift under a DC current, and what it can cancel, the per-edge charge, also sets the PRBS7 eye middle, which the centring row binds.

## Matched and rebalanced forms
These are design runs of the bench's nominal case outside signoff (the same deck and the same level, delay and eye code, with the bench's DC trip point of each corner, 2026-12-20). They reproduce the bench's figures for the built circuit exactly. The undershoot is the bench's `zero_run_undershoot_mv`, and trip is trip minus PRBS7 middle.

| Form | undershoot tt, ss, ff, skew_vdd_high, skew_vdd_low (mV) | trip at ss, skew_vdd_high, skew_vdd_low (mV) | clock middle minus PRBS7 middle at ss, skew_vdd_high (mV) | rise minus fall at ss (ps) |
|---|---|---|---|---|
| built, no Ccomp | -3.0, -2.0, -6.1, +11.6, -1.7 | +2.5, +3.6, -8.8 | +0.4, +11.0 | -1.5 |
| 1 fF from hold_mid to vss (the paper's reservoir) | -3.3, -1.8, -6.9, +11.9, -1.7 | +3.2, +6.3, -7.5 | -0.5, +7.7 | -1.0 |
| 1 fF from low_mid to vss alone | -4.0, -2.5, -7.4, +11.0, -1.8 | +7.5, +8.4, -5.7 | -5.6, +4.0 | +1.0 |
| 1 fF from stage1 to hold_mid with 1 fF from low_mid to vss | -2.9, -1.0, -6.8, +12.8, -0.9 | +4.0, +12.5, -7.0 | +4.3, 0.0 | -4.8 |
| the same at 0.5 fF each | -4.1, -2.3, -7.8, +11.4, -1.8 | +9.3, +12.1, -4.2 | -8.7, -1.1 | -0.2 |
| NMOS holder switch 1 fin, no Ccomp | -4.3, -3.1, -8.2, +5.7, -2.0 | +7.7, +13.9, -6.3 | -6.2, -1.5 | +1.1 |
| switch 1 fin, 1 fF from hold_mid to vss | -4.5, -2.9, -8.8, +6.1, -2.1 | +8.9, +16.2, -4.4 | -7.9, -4.3 | +2.0 |
| switch 1 fin, 1 fF from stage1 to hold_mid | -3.6, -2.0, -7.9, +7.3, -1.5 | +6.8, +17.9, -5.6 | -2.4, -5.5 | -1.7 |
| 0.5 fF from stage2 to `buf_in` (coupling in phase with `buf_in`, against the first stage's own feed-through) | -3.6, -2.6, -6.7, +10.7, -1.9 | +4.9, +4.1, -7.7 | -4.9, +10.1 | +1.5 |

The matched pair (a capacitor from stage1 to hold_mid for the charge after falling edges, and one from low_mid to vss that takes charge back after rising edges) comes closest. At 1 fF each it halves the undershoot at ss and skew_vdd_low and keeps ss centred, but it raises the undershoot at skew_vdd_high and ff and takes skew_vdd_high 12.5 mV off centre, and rise minus fall at ss reaches -4.8 ps. At 0.5 fF each the pair pulls instead of pushing and worsens the undershoot everywhere. The hold_mid node follows `buf_in` through the follower under 1010 (with 1 fF on it, it swings between about 325 and 500 mV at ss and never reaches its held level), so a capacitor there mostly adds lagging load to `buf_in` rather than pumping a set charge.

A weaker NMOS holder is the only change that halves the skew_vdd_high undershoot, because it slows the drift there. But skew_vdd_high is centred only because that holder pushes its PRBS7 middle up, so its trip offset goes to +13.9 to +17.9 mV, and no capacitor in the table brings the push back at that corner without adding it at the others.

## Status after the second round
The circuit stays as built, without Ccomp. At skew_vdd_high the undershoot (+11.6 mV) and the trip centring (+3.6 mV) both come from the strong NMOS holder, so with this first stage one cannot be mended without breaking the other. The main part of the undershoot is the drift of the high level over a long run of ones, a DC effect of a high level referred to VDD and temperature where the edges leave a level referred to VDDQ. A compensation capacitor cannot cancel that drift. What could is a high-state holder whose DC level follows about twice VDDQ, and that needs a rework of the holders or the first stage. We did not try it in this round. The undershoot stays at 2 to 6 mV below the level the holder restores at tt, ss, ff and skew_vdd_low, with a floor of 4.2 to 7.6 mV below VDDQ, against PRBS7 margins of 92.7 mV and more.
