# TX 4:1 mux: pattern-dependent delay taken for skew

The first txmux run at tt printed skew_ps = 3.0, against the 2 ps budget of tx_mux4to1 (development run, ck2g_in at 140 ps, tt, 2026-12-19). The clock phases were within 0.43 ps of each other, so the buffers were not the cause.

Sorting the edges at out by their history showed the cause. The delay of an edge depends on the three bits before the transition by up to 6 ps (rising 28.7 to 33.9 ps, falling 33.7 to 39.6 ps), and edges with the same three bits agree within 0.7 ps whatever input they come from. The pattern gave each input a different mix of histories, so plain per-input means differed by 3 ps. The history comes from the internal nodes of each leg's three-device stacks. A leg whose data device is off leaves its two stack nodes floating at levels set by its previous window, and they share charge with the shared node when the leg opens.

We changed the measurement, not the circuit. The testbench now compares the inputs only on edges of the same sense and the same three preceding bits, and the directed pattern gives every input a rise after four 0s and a fall after four 1s, so that at least one such group exists for each sense. The same run then gives skew_ps = 0.87. The pattern-dependent delay itself is still there (about 5 ps peak to peak at tt) and is seen by the lane as data-dependent jitter at the driver input.

## The jitter stayed, and the circuit was changed

The lane at ss later showed what the measurement change had set aside. Its RX pad crossings spread 36.2 ps peak to peak with rise minus fall at -9.8 ps, against 13.9 ps and +1.5 ps when a 100 ohm serial source drove the same predriver, driver and line. The txmux testbench now measures this at the 4:1 output under 127 bits of PRBS7. With the old tx_mux4to1 it printed ddj_pp_ps = 20.71 (rising edges 9.45 ps, falling 9.90 ps) and rise_minus_fall_ps = -11.16 (`signoff sim signoff/brolane.toml txmux --corner ss`, 2026-12-20, 1 ps step limit).

The three-device stacks were the cause in two ways. The window device sits at x and stays on through the next leg's window, so each leg's top stack node hung on x for one more UI at whatever level the last bit left it. The nodes on the side of the stack that the data turned off also floated between windows and carried the leg's previous bit into its next edge.

We rebuilt the mux around window pulses. Each window is a NAND and a NOR of the clock phases, so its edges are the same in every cycle. A leg is a clocked inverter of two devices on each side, with the window devices at x, and two one-fin devices hold both stack nodes at their rails while the leg is closed. Every edge therefore starts from the same state, and only the two bits at the boundary set it. The new block has 58 devices against 26.

| Run, 2026-12-20 | ddj_pp_ps | rise_minus_fall_ps | skew_ps |
|---|---|---|---|
| ss, old mux, 1 ps step limit | 20.71 | -11.16 | 0.72 |
| ss, new mux, 1 ps step limit | 1.37 | -0.36 | 0.65 |
| ss, new mux, 2 ps step limit (the testbench as committed) | 1.46 | -0.40 | 0.69 |
| ff, new mux, 2 ps step limit | 0.85 | +0.27 | 0.56 |

Each row is `signoff sim signoff/brolane.toml txmux --corner CORNER`. The rows l12_serializer_ddj and l12_serializer_rise_fall hold the 4 ps and 2 ps limits at ss and ff.

The ss lane deck was rerun with the new mux (`signoff sim -j 1 signoff/brolane.toml lane --corner ss --at rate_gbps=16 --at wire_scale=1.0`, 2026-12-20, driver code 32, both neighbours switching). The bench itself stopped with "an eye width needs at least two crossings", because the ss front end and strobe path are still those of the first lane. Read from its raw file outside the bench, the 127 compared bits crossed VDDQ/2 at the RX pad with a spread of 16.4 ps peak to peak against the best-fitting UI grid, and rise minus fall was +2.7 ps. That is close to the 13.3 to 13.9 ps that the ideal serial source gave, against 36.2 ps before.
