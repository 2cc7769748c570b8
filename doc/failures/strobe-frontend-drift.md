# Strobe front ends at opposite 3-sigma offsets: a duty error beyond the trim, and drift

The strobe bench drives both strobe pads with the waveform the first lane showed at ss (0.063 to 0.239 V, above VDDQ/2 for 75.8 to 77 ps of each 125 ps period, scaled with VDDQ) and sets the two rx_frontend instances to opposite 3-sigma trip offsets (the frontend bench's mismatch_sigma() and shift_for(), about 28 mV). With both front ends at their nominal trip point the merge output settles within two periods, at 62.5 ps high at ss. With the offsets it neither stays within the trim's reach nor settles.

## What the runs showed

Design runs of the bench's deck (both front ends, pads and the merge at trim code 16, ngspice, 2026-12-20), high time at the merge output:

| Front end | Corner | t +3 sigma, c -3 sigma | t -3 sigma, c +3 sigma |
|---|---|---|---|
| first lane's | tt | 79.1 ps after 2 periods, 104.8 ps after 20, then the true front end stopped switching | not run |
| reworked against 1010 pumping | tt | 79.2 ps after 2 periods, 91.2 ps after 36, still rising | 45.8 ps after 2 periods, 38.4 ps after 26, still falling |
| reworked against 1010 pumping | ss | 85.3 ps after 2 periods, 91.5 ps after 26, still rising | 39.4 ps after 2 periods, 33.4 ps after 26, still falling |

The trim reaches 10.7 to 14.4 ps on either side of code 16 (doc/strobe.md), so even the first periods, 17 ps off at tt and 23 ps off at ss, lie outside it. The strobe bench at every corner stops with "the high time has not settled" (`signoff sim signoff/brolane.toml strobe --corner CORNER`, 2026-12-20, before and after the front-end rework).

## Cause

The 1010 pattern at the pad has slow, rounded edges, and at `buf_in` it swings only about 170 mV (0.314 to 0.484 V at ss with the reworked front end). A trip point 3 sigma high sits about 45 mV below the top, where the rising edge is already rounding off, so it crosses late by far more than the plan's 28 mV over the mid-swing slope. Both front ends push the merged high time the same way, because their offsets are opposite.

The levels then drift. On the front end whose trip is high the output is high for less than half the period, and its holders pull `buf_in` down a little each period (0.352 to 0.332 V low and 0.530 to 0.514 V high over 36 periods at tt), which delays its crossing further. On the other front end the levels rise. The holders act according to the output level, so under a clock pattern the imbalance grows on its own.

Centring alone does not help. With both trip points moved 23 mV down, so that the pair sits 3 sigma either side of the middle of the 1010 levels at ss (0.315 to 0.485 V), the high time was 81.6 to 83.1 ps over four periods and the complement front end stopped switching after 1.9 ns, its low level rising towards its lowered trip point (a design run at ss, 2026-12-20). The edges at `buf_in` are too slow for 3 sigma of offset, not only off centre.

## What is needed

This is a fault of the strobe path, not of the merge. It needs one or more of: a steeper and larger strobe swing at the pad, a strobe front end with a faster edge at `buf_in` and holders that do not respond to the output's duty cycle, and a wider trim (a 6-bit trim with the present step would reach about 28 ps a side). Until then the rows l8_strobe_duty_trimmed and l1_strobe_clock_spacing have no figure, and path_table() fails at the offsets it is asked for.
