# Front end: a seeded mismatch draw narrower than 15 mV a device, and the ss timing margin behind it

## What failed
The front-end bench took the trip sigma from 64 trip points of rx_frontend_buffer with seeded threshold offsets on its two devices (seed 7). That draw is narrower than the 15 mV it stands for: its NMOS column has a deviation of 12.98 mV, its PMOS column 13.54 mV, and the two are correlated by +0.08, which narrows the trip spread further because the two devices move the trip point in opposite directions. The bench reported 28.2 to 29.7 mV at 3 sigma where 15 mV on each device gives 32.6 to 35.2 mV, about 16 % low at every corner. The run test, the strobe bench and the model chain all took that figure.

With the full 3-sigma offset the model chain at ss (`signoff sim signoff/brolane.toml model --corner ss --at wire_scale=1.0`) trained to delay code 17 and dtrim 21 and gave a timing margin of 0.187 UI against 0.2 UI. The clock window at 1e-15 was 13.9 ps, and the even sampler sat 5.90 and 7.99 ps from its edges, the odd one 5.84 and 8.05 ps. The voltage margins, 17.3 and 20.1 mV, still met their rows.

## Cause
The offset: a draw of 64 is not 15 mV wide, and the bench never compared it with what 15 mV a device gives. Probing each device by 10 mV either way gives trip sensitivities of -0.70 and +0.30 V/V at ss, so 3 sigma is 3 x 15 mV x sqrt(0.70^2 + 0.30^2) = 34.3 mV.

The margin: a clock window of 13.9 ps leaves only 0.7 ps of centring error before 0.2 UI (12.5 ps) is lost, and the delay step at ss is 2.16 ps, so a code can sit up to 1.08 ps from the centre. dtrim moves ck_b alone and cannot take out the error of ck. In this run the window's centre fell half a code between codes 17 and 18, and the best of either code gives 0.190 UI. The window also lost the difference of the front end's rise and fall delays, and at ss the fall was the slower by 1.9 ps (33.9 against 35.8 ps in the model's edge deck), because stage 2 pulls down through a high-threshold device.

## Fix
The bench now whitens its seeded draw by the draw's own covariance, so both columns have a deviation of exactly 15 mV and no correlation, and it runs copies at +/-10 mV on each device in the same DC sweep for the linear estimate. The row frontend_trip_sigma holds the draw's trip sigma within 3 % of the linear estimate at every corner (0.9955 at ss).

The front end's output inverter went from 8 over 6 fins to 6 over 8. The pull-down now speeds the falling path that stage 2 slows, and the inverter's input load on stage 3 stays the same, so stage 2, which drives the holders, and the trip point are as before. The model chain at ss then trains to codes 17 and 21 with a window of 15.5 ps and gives 0.213 UI.

| Change, model chain at the corrected offset | ss (UI) | skew_vdd_low | tt | ff | skew_vdd_high |
|---|---|---|---|---|---|
| none | 0.187 | 0.216 | 0.328 | 0.485 | 0.479 |
| output inverter 6 over 8 fins (built) | 0.213 | 0.234 | 0.300 | 0.461 | 0.467 |
| output pull-down alone at 8 fins | 0.223 | | | | |
| stage 3 pull-up at 5 fins | 0.207 | | | | |

The last two rows ran at ss only. The pull-down alone widened the window to 15.0 ps and happened to land nearer the code grid. The larger stage 3 pull-up loads stage 2, which sets when the holders let go, so it was not kept. Stage 3 at 5 over 2 and at 6 over 2 fins slowed the rising path instead, to rise minus fall of +3.8 and +5.3 ps at ss.

The change balances the delays at the slow corners, where the window is narrowest, and unbalances them at the fast ones (frontend bench, rise minus fall): ss -1.50 to +0.88 ps, skew_vdd_low -3.70 to -1.90 ps, skew_vdd_high -1.56 to +0.28 ps, tt +4.91 to +6.66 ps and ff +5.23 to +6.69 ps. The listed misses did not move: the run test with slow devices at 0 C loses 21 of 382 bits before and after (10 at the narrower offset), and the trip point at skew_vdd_low sits -8.79 mV from the PRBS7 middle against -8.80 mV before.

All runs are `signoff sim signoff/brolane.toml BENCH --corner CORNER` (the model with `--at wire_scale=1.0`) on copies of the project, on 2026-12-22.
