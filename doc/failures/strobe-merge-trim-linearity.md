# rx_strobe_merge: three causes of an uneven trim

Design runs of the merge alone at ss on stand-in inputs (ngspice, 2026-12-20) showed three separate faults in the trim before it reached its present form.

| Seen | Cause | Fix |
|---|---|---|
| With the set and reset stacks driven straight from the last loaded chain node, the high time at code 16 was 77.1 ps instead of 62.5 ps, and the step grew from 0.8 ps at code 0 to 1.3 ps at code 24 | the loaded node's slow edge turned the PMOS stack on slowly against the keeper, so the stack's delay grew with the load | two unloaded inverters between each chain and its stack; code 16 then gave 62.6 ps and the steps 0.90 to 0.97 ps |
| The high time moved by 2.6 ps between codes 0 and 15 although the set path has no trim | with the edge devices next to the held node, the falling pad edges coupled into it through their gate to drain capacitance while the other stack switched | the pulse-ending devices now sit next to the held node, so a far edge only reaches the inner node of a closed stack; the set edge then stayed within 0.1 ps over all codes |
| The step from code 15 to 16 was 0.73 ps against 0.9 ps elsewhere, and odd and even steps alternated by 0.15 ps | the loads pump their channel charge into the enables at the strobe rate, which sagged bit 4 when it was driven through 2 kohm, and the bits sat on different chain nodes | an enable driver for each bit inside the merge, and every bit spread over all four chain nodes with 2^b fins on each |

With these fixes the largest step at ss is 0.95 ps and the smallest 0.79 ps, and the steps shrink smoothly towards code 31 (the delay of a PMOS gate load falls slightly as the node's edges slow).
