# Front end: first buffer too slow for isolated bits

## What failed
The first cut had a VDDQ-referred first stage of 2 pull-up and 32 pull-down fins driving the output inverter directly. In the frontend bench at tt (2026-12-19) the output reached only 0.15 V at the centre of an isolated one, and the output edges came more than one UI after their source edges, so the delay could not be paired with the source edges at all. With the first stage doubled to 4 and 64 fins, the next tt run gave `run_errors = 10` with `delay_ps = 68`. Most errors were isolated zeros in the -3 sigma case, where buf_in dipped only about 30 mV below the trip point.

## Cause
The input NMOS works in weak inversion near the trip point (about 145 mV of gate drive), so its current is small when the overdrive is small. Stage 1 also only falls to VDDQ, so an ordinary second inverter saw 0.4 V of gate drive on its PMOS and rose slowly (20 ps) while it also drove the holder feedback gate.

## Fix
The first stage went to 6 and 72 fins. The buffer became four stages, the second with an slvt pull-up (for the 0.4 V drive) and a high-threshold pull-down (against the crowbar current while stage 1 sits at VDDQ). The holder feedback was moved to stage 2, off the output. The bench now samples at the bit centre plus the mean of the rising and falling median delays, which is the middle of the output eye when the two delays differ.
