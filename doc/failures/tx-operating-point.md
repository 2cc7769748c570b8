# TX serializer: operating point fails with dynamic latches

With the keeperless latches in tx_mux8to4, ngspice could not find the operating point of the txmux deck at tt: dynamic gmin stepping, true gmin stepping and source stepping all failed, every node voltage went to NaN, and the run ended with "Transient op failed, timestep too small". Removing tx_mux8to4 from the deck, or tying q[3:0] to ground, made the operating point converge (development runs, tt, 2026-12-19).

The cause is the storage node of each latch whose pass gate is off at time zero. It connects only to gates and to an off pass gate, so it has no DC path, and the BSIM-CMG model returns NaN on the way to a solution. A shunt of 1e12 ohm on every node still failed, and 1e10 ohm converged.

The fix is in the testbench: `.options rshunt=1e10`. It leaks 70 pA at 0.7 V, which moves a stored level by well under 1 mV in a 250 ps hold. Starting every clock source at the level it would have had while running (`clock_source` in benches/txmux.py) keeps the start-up close to normal operation. Any deck that includes tx_mux8to4, the lane among them, needs the same option or `uic`.
