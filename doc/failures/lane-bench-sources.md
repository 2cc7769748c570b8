# Lane: the first B-source deck left the TX clocks floating

## What failed
The lane deck's bench sources were changed from V sources (PULSE and PWL) to B sources of time, so that ngspice would set no breakpoints for them. The first deck with the new sources (`signoff sim signoff/brolane.toml lane --corner tt --at rate_gbps=16 --at wire_scale=1.0` with BROLANE_LANE_CODES=32,33,11,24, 2026-12-21) drove the four 4 GHz clocks onto nodes named ck4g0_src to ck4g3_src, while the series resistors to the TX lanes hang on ck4g_src0 to ck4g_src3. The TX clock inputs floated, no pad switched after 211 ps and ck rose once. The difference showed when the first 1.7 ns of the raw file were set beside the unchanged deck's, and the run was stopped there.

## Fix
The sources drive the resistors' nodes again. The clock test in tests/test_lane.py checks the node of a 4 GHz source as well as its waveform against the old PULSE timing. The corrected deck gave the same figures as the unchanged one at tt within 0.34 ps and 0.03 mV.

## Figures the change moved
A B source's corners fall on the 1 ps time grid rather than on breakpoints, and the steps after each breakpoint were taken at first order. At tt the TX and RX pad crossings came 0.05 to 0.09 ps later than in the unchanged deck, and the ck and ck_b edges 0.16 ps later on average and 0.42 ps at most. The sampler distances from the BUF_OUT eye edges moved by -0.07 to +0.34 ps, the BUF_OUT eye width by +0.0013 UI, the BUF_IN edges by 0.02 mV and the energy by 0.02 %, all inside the bench's tolerance of 1 ps, 0.01 UI, 1 mV and 2 %.
