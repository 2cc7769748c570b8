# rx_delay: one load on one node skews the duty cycle

A MOS gate load does not slow a rising and a falling edge equally. With one 10-fin PMOS gate capacitor on a node of a 2-fin inverter chain at ss (characterisation deck, 2026-12-19), the edge through the falling node got 1.26 ps later and the edge through the rising node 3.24 ps later. Any code that leaves one more load on one polarity of node than on the other would have moved the high time of the strobe by about 2 ps, half of the budget for duty-cycle error and skew.

Each enable now drives two half loads on adjacent nodes, one of each polarity. A residue of about 0.2 ps a step remained when every pair had the same order (odd node first), so the pair moves by one node from one round of fifteen enables to the next and the residue alternates in sign.
