# rx_strobe_merge: a C-element with a trimmed gate input ran out of window

The first merge was the Muller C-element of the plan, on the inverted true output and the complement output. To trim one edge only, each input drove the two stacks through separate gates, and the trim loads sat on the chain that fed one PMOS gate. With the stacks sharing no gate signal, the NMOS stack only conducts while its late input is high and its early input has not yet fallen, so the slow gate must arrive within half a period of the fast one, less the pulse stretch.

In design runs of the merge alone at ss (inputs from an inverter behind 100 ohm, 77 ps high in each 125 ps period, ngspice, 2026-12-20), a ten-stage trim chain put the slow gate 88 ps behind the fast one and the output never rose. Shortening the chain to four stages brought it to 34 to 50 ps, but the output still stopped at code 31, where the trimmed gate landed 62.5 ps after its partner.

The window is the pulse stretch plus the trim range, so it cannot hold a 32 ps trim with the stretch the lane showed at every corner. The merge now sets its output on the rising edge of the complement line and resets it on the rising edge of the true line, each through a short pulse into a held node (the set and reset form in the plan). Only the spacing of the two rising pad edges sets the high time, and the trim delays the reset path alone, with no window to keep.
