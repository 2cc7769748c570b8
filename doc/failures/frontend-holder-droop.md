# Front end: high level drooped through a run of ones

## What failed
With the PMOS holder always on (gate at VSS, two sram fins in series) against the NMOS holder pair, the DC high level was H = 0.50 V at tt, while a rising edge leaves buf_in at about L + k VDDQ = 0.585 V. In the frontend bench at tt (2026-12-19) buf_in drooped to 0.498 V by the end of the 64-bit run of ones. The falling edge then landed at 0.24 V, 60 mV below VDDQ, and the isolated one that followed peaked at only 0.47 V against a trip point of 0.44 V. The nominal copy had 4 errors (bits 89, 92, 157 and 160).

## Cause
The NMOS holder is a source follower from VDD with about 0.19 V of gate drive, and the PMOS holder conducts several microamps in the high state, so the holder time constant in the high state was about 1.3 ns and H sat 85 mV low. H also followed VDD: a DC sweep of the holder pair gave H - L of 156 mV at skew_vdd_low and 261 mV at skew_vdd_high, against about 280 mV wanted at each.

## Fix
The PMOS holder is now gated by stage 2, so it only holds through zeros. The high level is set by the weak NMOS pair against a diode-connected sram PMOS from buf_in to VDDQ. Both work in weak inversion, so H has a VDDQ-referred drop and moves with VDD about half as much. The DC sweep of the new pair gave H - L of 276, 257, 291, 300 and 253 mV at tt, ss, ff, skew_vdd_high and skew_vdd_low, and the holder time constant in the high state is about 20 ns at tt.
