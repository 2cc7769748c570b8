# Strobe front ends at opposite 3-sigma offsets drift apart under the 1010 pattern

The strobe bench drives both strobe pads with the waveform the first lane showed at ss (0.063 to 0.239 V, above VDDQ/2 for 75.8 to 77 ps of each 125 ps period, scaled with VDDQ) and sets the two rx_frontend instances to opposite 3-sigma trip offsets (the frontend bench's mismatch_sigma() and shift_for(), 28.5 mV at tt). At tt the merge output's high time at trim code 16 ran 74.9, 79.1, 79.7, 80.5 ps and went on rising by about 1 ps a period, reached 104.8 ps after 20 periods, and then the true front end stopped switching.

Saving `buf_in` of both front ends (a design run of the bench's deck at tt, ngspice, 2026-12-20) showed why. On the front end with the higher trip point (472.9 mV) the low and high levels fell together from 0.348 and 0.525 V to 0.277 and 0.460 V over 20 periods, so its output stayed high for less and less of each period until the high level no longer reached the trip point. On the one with the lower trip point (415.8 mV) both levels rose slowly (0.356 to 0.368 V low). The holders act according to the output level, so a front end whose output is high for less than half of a clock pattern is pulled down further, and the difference grows on its own. With both front ends at the nominal trip point the same deck settled within two periods and the merge's duty error was +0.05 ps.

At ss the effect is worse: with the first lane's front end the low level of `buf_in` climbs to 0.38 to 0.395 V within a few periods, against a nominal trip point of 0.410 V (doc/failures/lane-strobe-duty.md).

This is a fault of rx_frontend under a clock pattern with an offset, and the merge cannot correct it, because the front end's edges disappear. It stops the strobe bench at every corner before the trimmed rows are measured (the bench exits with "the high time has not settled" or with missing edges), and path_table() fails in the same way. Both must be rerun when the front end holds a 1010 pattern at a 3-sigma offset of either sign.
