# Driver: predriver gates overlapped and the pull-down side was slow

The first predriver fed the pull-down NOR gates straight from an always-on transmission gate, which stood in for the pull-up side's extra inverter. The driver bench at tt (2026-12-19) gave a worst gate edge of 15.3 ps (20 to 80 %), and the two base-leg gates were both above 30 % of VDD for 89.8 ps over the 16-bit pattern, about 10 ps at every data edge. The pull-down gates switched 5 ps after the pull-up gates on both edges, so the pull-up leg turned on before the pull-down leg turned off on a rising edge.

The transmission gate was driving about 9 fF of NOR inputs, so the pull-down data net had a slow edge and a late crossing. Its source, the 2-fin input inverter, was also loaded by both paths.

We added a buffer after the input inverter, moved the transmission gate ahead of a 24-fin inverter on the pull-up side and gave the pull-down side an inverter of its own. Both final data inverters have a strong PMOS, because their rising edge is the one that turns a leg off and must lead. The pull-down NOR gates are larger than the pull-up ones, because the pull-down gate sees the whole gate capacitance while the pull-up gate is partly bootstrapped by its own source. At ss (same date) the worst gate edge is now 10.3 ps, the turn-off gate crosses 50 % 1 to 4 ps ahead of the turn-on gate, and the base gates overlap above 30 % of VDD for 19.8 ps over the pattern, about 2 ps an edge.
