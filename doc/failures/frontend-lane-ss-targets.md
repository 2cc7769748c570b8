# Front end: lane targets at ss

## What failed
The front end's design targets at ss, in the lane with both neighbours switching and the calibrated driver codes, are at least 70 mV on each side of the trip point at BUF_IN and a BUF_OUT eye of at least 0.8 UI. `BROLANE_PU_CODE=57 BROLANE_PD_CODE=53 signoff sim signoff/brolane.toml lane --corner ss` (2026-12-20, this front end, the first lane's TX serializer and single-ended strobe) gave 73.2 mV above and 65.8 mV below the trip point, and 0.47 UI at BUF_OUT. The first lane's front end had given 88.5 and 51.2 mV and 0.19 UI with the same codes.

## Cause
The front end is no longer what closes the eye. In the same run the RX pad eye at VDDQ/2 was 0.52 UI wide, `buf_in` at the trip point 0.53 UI and `buf_out` 0.47 UI, and the delays from the pad to `buf_out` spread over only 3.6 ps (rising, median 35.1 ps) and 1.6 ps (falling, median 37.1 ps). The width lost before the pad is the TX serializer's pattern-dependent jitter (design review, finding L12), which is mended in the serializer and not here. The two BUF_IN sides add up to 139 mV with k at 0.977, so moving the trip point by the 3.7 mV it sits above the lane's eye middle would give 69.5 mV on each side, still short of 70.

## Fix
None in the front end. The lane was run once with this circuit. Rerunning it with the trip point moved would trade the block bench's centring at ss and skew_vdd_low for 3.7 mV in the lane, so we did not. The ss targets should be checked again in the lane once the serializer and the complementary strobe are in.
