# Lane: the BUF_IN and BUF_OUT eyes close at ss

At ss (`signoff run signoff/brolane.toml`, 2026-12-19, driver code 32, delay code 34) the BUF_IN eye of the 127 compared bits was 62.6 mV above and 31.5 mV below the trip point, against 55 mV for each, and the BUF_OUT eye was 0.15 UI wide against 0.6 UI. At tt the same bench gave 88.8 and 92.2 mV and 0.71 UI.

At the sampling phase the RX pad carried zeros up to 0.098 V and ones down to 0.195 V at ss, from a 0.285 V supply, so most of the loss is intersymbol interference at the pad. The worst zero came after five ones and the worst one after four zeros. The driver ran at trim code 32, which is 62.8 ohm at ss instead of 50 ohm, and the RX pad and line carry 15 % more capacitance there, so the pad's time constant is about 40 % longer than at tt.

The calibrated code (57 and 53 at ss, from the driver bench) is what the finished design will use, and the ss rows are judged with it once calibration exists. Until then the rows stay pending. The front end's baseline shift under dense patterns (doc/failures/lane-strobe-duty.md) takes margin from the same eye.
