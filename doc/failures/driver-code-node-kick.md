# Driver: code complement kicked by the leg gate edge

With every leg enabled, the driver bench at ss (2026-12-19) showed the weight-32 pull-down gate (pd_g5) rising in 15.2 to 17.7 ps, against 9.9 ps for the base-leg gate, which has twice the load. The other trim legs were slow in the same way, by less.

In the leg NOR gate the PMOS on the static code input sat next to the output. Its gate-drain capacitance coupled every output edge onto the code complement net, which was held only by a 1-fin inverter, so the code PMOS partly turned off during the rise. The base leg ties that input to vss and did not see it.

We put the code PMOS on the supply side of the series pair, where its drain only moves with the internal node, and raised the code inverters to 2 fins. The same gate now rises in 7.5 ps at ss.
