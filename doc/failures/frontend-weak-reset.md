# Front end: reset too weak at the cold corner

## What failed
In the start-high case of the frontend bench at skew_vdd_low (2026-12-19) the reset device (4 lvt fins) pulled buf_in only from 0.535 V to 0.44 V in the 700 ps that rst was asserted. Once rst was released, buf_in sat at 0.38 V, above the level it should have, and `start_high_errors` was 10.

## Cause
The reset NMOS only gets rst minus VDDQ of gate drive, 0.35 V at skew_vdd_low, and at 0 C a 4-fin lvt device then has about 5 kohm against 125 fF at buf_in.

## Fix
The reset device is now 12 slvt fins, a time constant under 100 ps at every corner. Its capacitance adds about 0.2 fF to buf_in. A reset must still be asserted for at least 700 ps, which is what the bench applies.
