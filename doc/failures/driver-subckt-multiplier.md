# Driver: multiplier on a subcircuit call does not scale the transistors

We first wrote the 24 unit cells as one call with `m=24`. In ngspice 45 that multiplier reached the resistor inside the subcircuit but not the BSIM-CMG (OSDI) transistor: one leg of a 1-fin slvt NMOS with 1 kohm gave 22.3 uA alone and 25.6 uA with `m=24`, where 535 uA was expected. The same transistor with `m=24` on its own instance line gave 535.0 uA.

The unit cell therefore takes a parameter `cells`. Every transistor gets `m={cells}`, every resistor is divided by it, and every wire load is multiplied by it. This is exact because the merged cells share all their nodes, and the driver is one call with `cells=24`.
