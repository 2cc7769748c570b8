# TX 4:1 mux: pattern-dependent delay taken for skew

The first txmux run at tt printed skew_ps = 3.0, against the 2 ps budget of tx_mux4to1 (development run, ck2g_in at 140 ps, tt, 2026-12-19). The clock phases were within 0.43 ps of each other, so the buffers were not the cause.

Sorting the edges at out by their history showed the cause. The delay of an edge depends on the three bits before the transition by up to 6 ps (rising 28.7 to 33.9 ps, falling 33.7 to 39.6 ps), and edges with the same three bits agree within 0.7 ps whatever input they come from. The pattern gave each input a different mix of histories, so plain per-input means differed by 3 ps. The history comes from the internal nodes of each leg's three-device stacks. A leg whose data device is off leaves its two stack nodes floating at levels set by its previous window, and they share charge with the shared node when the leg opens.

We changed the measurement, not the circuit. The testbench now compares the inputs only on edges of the same sense and the same three preceding bits, and the directed pattern gives every input a rise after four 0s and a fall after four 1s, so that at least one such group exists for each sense. The same run then gives skew_ps = 0.87. The pattern-dependent delay itself is still there (about 5 ps peak to peak at tt) and is seen by the lane as data-dependent jitter at the driver input.
