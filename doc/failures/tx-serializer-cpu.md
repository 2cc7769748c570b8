# TX serializer: first cut too slow to simulate

The first tx_mux8to4 used static latches (pass gate, inverter and a clocked keeper, eight devices) and balanced the clock load of the four common flops with four dummy flops. With the whole chain in the txmux testbench at tt, a 1 ns transient of tx_mux8to4 alone took 17.9 s of CPU (1111 time points, 2972 Newton iterations, about 10 us per BSIM-CMG device evaluation). A 15 ns deck would have taken about four minutes, and the same blocks sit in every lane run. These figures come from development runs of the txmux decks at tt on 2026-12-19, outside signoff.

The cost is set by the device count, because the 1 ps step fixes the number of time points. We removed the keepers, since every clock runs without a stop and no node holds longer than a 2 GHz half period (250 ps), and replaced the dummy flops by one NMOS and one PMOS gate load on each of ck4g0 and ck4g2. The serializer went from about 400 devices to about 200, and the whole chain then took 8.4 s per simulated nanosecond at tt. The testbench pattern was also cut to 88 checked bits a deck (a 40-bit directed pattern and half of a 96-bit PRBS7 stretch).
