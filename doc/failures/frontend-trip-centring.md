# Front end: trip point off the PRBS7 eye middle at skew_vdd_low

## What failed
The trip point must lie within 5 mV of the middle of the PRBS7 eye at buf_in at ss and at both skew corners. The first lane's front end gave -14.6 mV at ss, -26.8 mV at skew_vdd_high and +10.1 mV at skew_vdd_low (frontend bench decks, 2026-12-20). The built circuit meets it at ss (+2.5 mV) and skew_vdd_high (+3.6 mV), and misses it at skew_vdd_low with -8.8 mV (`signoff sim signoff/brolane.toml frontend --corner CORNER`, 2026-12-20).

## Cause
Our first stage trips at VDDQ plus a gate drive, 137.5 mV at ss, 152.4 mV at skew_vdd_high and 140.2 mV at skew_vdd_low in the built circuit. The eye middle lies 135, 149 and 149 mV above VDDQ there. It scales with VDDQ (0.48 to 0.50 VDDQ above L at these corners), so it moves about 1.5 times as much as VDDQ, and at skew_vdd_high the NMOS holder's pumping lifts it further. At skew_vdd_low the high VDDQ (0.315 V) puts the middle high, while the low VDD weakens the pull-up and keeps the trip low. Cold helps only a little, since it raises the input NMOS threshold.

## Attempts
| Attempt | ss | skew_vdd_high | skew_vdd_low | what else moved |
|---|---|---|---|---|
| holders rebalanced, first stage 6 over 72 fins | -0.2 | +6.6 | -8.0 | 1010 baseline -9 to -13 mV |
| first stage 8 over 60 fins, NMOS holder 2 fins (built) | +2.5 | +3.6 | -8.8 | |
| first stage 8 over 54 fins, NMOS holder 3 fins | -0.8 | -5.1 | -10.5 | 1010 baseline +25.4 mV at skew_vdd_high, drifting 12.2 mV |
| input NMOS lvt, 2 over 120 and 3 over 180 fins | | | | only 72 and 84 of 168 edges reached buf_out at ss |
| series NMOS of the low holder lvt instead of rvt, first stage 8 over 68 fins | +5.9 | +3.1 | +2.8 | 1010 baseline -20.2 mV at skew_vdd_low, drifting 14.2 mV, and -8.9 mV at ss |
| 50 slvt and 120 lvt fins in parallel under 10 pull-up fins | +2.1 | +2.2 | -6.3 | rise minus fall -5.6 ps at ss, 1010 baseline +21.4 mV at skew_vdd_high, static current 10.3 uA there |

All figures are in mV, trip point minus eye middle. The first two rows come from `signoff sim signoff/brolane.toml frontend --corner CORNER`, the others from the bench's decks run outside signoff (2026-12-20). DC sweeps of the first stage alone show the spread between the two skew corners shrinking from 20 mV at a ratio of 8 to 5 mV at a ratio of 24, because a larger ratio works the NMOS deeper in weak inversion, where the cold corner lifts the trip most. That same change lowers the trip by 17 to 33 mV and slows the stage, which is the opposite of what the ss delays need. A trip point that moves 1.5 times VDDQ needs a first stage referred to more than VDDQ alone, and we have not found one within the 10 uA budget.

The lvt series device comes closest. It pulls harder after rising edges at the cold corner, which lowers the eye middle there, but it does so by pumping the baseline under 1010, which the front end must not do. We kept the rvt device, so the row stays unmet at skew_vdd_low with its best figure, -8.8 mV. The smaller PRBS7 margin there is still 98.7 mV in this bench.
