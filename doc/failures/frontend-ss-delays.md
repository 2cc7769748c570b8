# Front end: rise and fall delays apart at ss

## What failed
The first lane's BUF_OUT eye at ss was 0.19 UI even with the calibrated driver codes, where BUF_IN still had 88.5 and 51.2 mV on its two sides (see the note on the ss lane eye). The frontend bench, which now prints the median delays from the RX pad at VDDQ/2 to buf_out at VDD/2 over runs, PRBS7 and 1010, gave 32.2 ps rising and 44.5 ps falling at ss, a difference of -12.4 ps (`signoff sim signoff/brolane.toml frontend --corner ss`, 2026-12-20, first lane's circuit). At skew_vdd_high it was -13.1 ps.

## Cause
Most of it was the trip point. At ss it sat 14.6 mV below the middle of the PRBS7 eye at buf_in, and 26.8 mV below at skew_vdd_high, so a rising buf_in reached it early and a falling one late. The input NMOS had only 125 mV of gate drive at the trip point at ss (weak inversion), because at ss the 105 C temperature lowers the trip more than the slow process raises it. The baseline pumping of the previous note added a pattern-dependent share.

## Fix
The first stage is now 8 pull-up fins over 60 pull-down fins (7.5 to 1, was 6 over 72). Its NMOS source stays on VDDQ, so the trip point still follows VDDQ, and at ss it now trips 137.5 mV above VDDQ (422.5 mV), the middle of the PRBS7 eye there. With the holders of the previous note, the same runs gave -1.5 ps at ss, -1.6 ps at skew_vdd_high and -3.7 ps at skew_vdd_low. At tt and ff the rising delay is now the longer one by 4.9 and 5.2 ps, where the trip sits 18 and 21 mV above the eye middle.

The input NMOS is still in weak inversion at ss. Strong-inversion gate drive would need its source below VDDQ by a VDDQ-tracking voltage, which takes either a bias current well beyond the 10 uA budget or a reference, and the receiver has neither. An lvt input device at ratios of 60 and 72, which tracks the eye middle better over the corners, was too slow and passed only 72 and 84 of 168 edges to buf_out at ss.
