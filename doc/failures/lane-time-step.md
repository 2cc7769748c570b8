# Lane: a larger time step stops the deck

The lane deck costs 20 to 25 CPU minutes a point on the shared machine, almost all of it in the transient, which is held to a maximum step of 1 ps over the whole 216 UI (about 15,700 time points at tt). We tried to let the step grow, on the tt deck with the model chain's codes (pu 32, pd 33, delay 25, dtrim 0), every other line of the deck unchanged, on 2026-12-20:

| Method, maximum step | Result |
|---|---|
| gear, order 2, 3 ps | time step too small at 5.008 ns (node pd1) |
| gear, order 2, 2 ps | time step too small at 6.316 ns (node pu0) |
| trapezoidal, 3 ps | time step too small at 5.005 ns (node pu0), after 269 CPU s |

Each run stopped while a clock edge was in flight (5.0 ns and 6.3 ns are both on a 4 GHz bench clock edge, and ph1 was rising at 5.0 ns), and ngspice named a driver code node in every case. The step was cut to below 1e-23 s, so the Newton iteration failed even at a vanishing step. A deck that stops is a failed point, so the 1 ps cap stays. The model chain's edge and strobe decks, which run at 3 ps, already fall back on 2 ps when this happens, On the lane deck a stop at 3 ps followed by a 1 ps retry would cost more than the 1 ps run alone, and at tt the 3 ps run did stop.

Status: open. The cause has not been found. It is a convergence failure rather than an accuracy limit, so a deck saved with every node around 5.0 ns at 3 ps would be the next step.
