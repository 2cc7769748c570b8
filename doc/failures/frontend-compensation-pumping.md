# Front end: compensation current pumped the low level up

## What failed
With Ccomp at 2 fF and the feedback taken from buf_out, the low level of buf_in rose from 0.300 V to 0.33 to 0.345 V during the first block of isolated bits in the frontend bench at tt (2026-12-19). The isolated zeros then sat at 0.37 to 0.40 V, close to the -3 sigma trip point.

## Cause
After each falling edge the feedback stays high for the buffer delay (about 60 ps then), so the NMOS holder pair and Ccomp push charge into buf_in. We estimated about 0.9 fC a falling edge, or 16 mV on the 55 fF node of that version. The weak PMOS holder removes it only over several nanoseconds, so a dense pattern pumps the level up.

## Fix
The feedback now comes from stage 2, which halves the time the pair stays on, Ccomp is 0.5 fF and the pair has 2 fins each. Ctran went from 50 fF to 120 fF, which lowers the step a given charge makes. The baseline then stayed within a few millivolts of VDDQ through the same pattern.
