# rx_delay: floating switched load broke the operating point

The first load cell was an NMOS switch (gate on the enable) in series with an NMOS gate capacitor. With the enable low the node between them has no DC path. In a six-stage characterisation deck at tt (ngspice, 2026-12-19) the operating point went through gmin stepping and ended with that node at about 915 V, followed by "timestep too small" at the first time point.

A PMOS keeper from the middle node to vdd fixed the operating point, but it made each load three devices, and the bench cost then ruled this cell out (see delay-bench-cpu.md). The final load is a PMOS gate whose source and drain sit on the enable itself, so no node floats in either state.
