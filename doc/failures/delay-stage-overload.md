# rx_delay: too few loaded stages for code 79 at ss

The first PMOS-capacitor line spread the 158 half loads (4 fins each, slvt) over 21 stages of 2-fin inverters. In a single-copy run at ss, code 79 (2026-12-19), each loaded stage took about 31 ps, the chain nodes reached only 0.62 V of 0.665 V, and no edge came out at ck within 1.2 ns.

The load per stage is fixed by the step and the off-state capacitance, not by the inverter size, because a stronger inverter needs proportionally larger loads for the same step. The fix was more stages and smaller halves: 31 loaded stages with 3-fin halves. At ss and code 79 that gives about 14 ps a stage, and the slowest 20 to 80 % edge on a chain node is 19 ps (delayline bench, ss, 2026-12-19).
