# Front-end bench: operating point failed at the cold corners

## What failed
With the nominal, both shifted and the start-high copies of source, line, pads and front end in one deck, ngspice stopped at the start of the transient ("Transient op failed, timestep too small", with NaN on the line nodes) at ff and skew_vdd_low, both at 0 C (2026-12-19). The KLU solver cured it at tt only. The trip sweep with 64 mismatch copies in one DC sweep also landed on a false solution for 3 copies when it started at 0 V, where the output followed the input over part of the sweep.

## Cause
Several nodes (buf_in in the high state, hold_mid) are held only by weak-inversion currents, which are smallest at 0 C. The operating-point search on the large deck fell back to gmin and source stepping and did not recover. We did not pin down the single node.

## Fix
Each transient case is now a deck of its own, and the trip sweep runs from VDD down to 0 V. The operating point has converged at every corner since. The trip function still refuses a transfer curve that crosses its mid-level more than once, so a false solution fails the bench instead of giving a wrong sigma.
