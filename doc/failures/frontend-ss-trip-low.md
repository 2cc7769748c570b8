# Front end: run test failed at ss with the trip point too low

## What failed
With a first stage of 4 and 64 fins (a ratio of 16), the frontend bench at ss (2026-12-19) gave `run_errors = 3`, all in the -3 sigma case at isolated zeros after runs of ones (bits 170, 176 and 186). The trip point was 402 mV, 117 mV above VDDQ, while the isolated zeros only came down to about 340 mV at buf_in.

## Cause
The trip point is a weak-inversion gate drive above VDDQ, and at ss the 105 C temperature lowers it more than the slow process raises it. The step at buf_in shrinks less, so the trip point sat about 20 mV below the middle of the eye, and a -30 mV offset left the isolated zeros barely below it.

## Fix
The first stage is now 6 and 72 fins (a ratio of 12), which raises the trip point by about 8 mV at every corner (410 mV at ss), and the bench samples at the middle of the output eye. The ss run then gave `run_errors = 0`.
