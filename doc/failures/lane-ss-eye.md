# Lane: the BUF_IN and BUF_OUT eyes close at ss

At ss (`signoff run signoff/brolane.toml`, 2026-12-19, driver code 32, delay code 34) the BUF_IN eye of the 127 compared bits was 62.6 mV above and 31.5 mV below the trip point, against 55 mV for each, and the BUF_OUT eye was 0.15 UI wide against 0.6 UI. At tt the same bench gave 88.8 and 92.2 mV and 0.71 UI.

At the sampling phase the RX pad carried zeros up to 0.098 V and ones down to 0.195 V at ss, from a 0.285 V supply, so most of the loss is intersymbol interference at the pad. The worst zero came after five ones and the worst one after four zeros. The driver ran at trim code 32, which is 62.8 ohm at ss instead of 50 ohm, and the RX pad and line carry 15 % more capacitance there, so the pad's time constant is about 40 % longer than at tt.

The ss lane deck was rerun with the driver at 57 and 53, the codes nearest 50 ohm at ss from the driver bench (ngspice on the same netlist, outside signoff, 2026-12-19). The BUF_IN eye opened to 88.5 mV above and 51.2 mV below the trip point, but the BUF_OUT eye stayed at 0.19 UI and the strobe was still lost. So the uncalibrated code costs about 20 mV on the low side and is not the main cause. The rest lies in the front end and the TX: BUF_OUT loses its width where an eye of 51 to 88 mV at BUF_IN still exists, which points at the buffer's unequal rise and fall delays at ss and the baseline shift under dense patterns (doc/failures/lane-strobe-duty.md). The 1010 strobe was also above VDDQ/2 for 75.8 ps of each 125 ps at the RX pad in this run, so the duty cycle is already off before the front end.

The ss rows stay pending until the front end's buffer is balanced at ss and the duty of the strobe is corrected.
