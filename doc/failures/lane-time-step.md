# Lane: a larger time step stops the deck or moves the strobe

The lane deck costs 20 to 25 CPU minutes a point on the shared machine, almost all of it in the transient, which is held to a maximum step of 1 ps over the whole 216 UI (about 15,700 time points at tt). We tried to let the step grow, on the tt deck with the model chain's codes (pu 32, pd 33, delay 25, dtrim 0), every other line of the deck unchanged, on 2026-12-20:

| Method, maximum step | Result |
|---|---|
| gear, order 2, 3 ps | time step too small at 5.008 ns (node pd1) |
| gear, order 2, 2 ps | time step too small at 6.316 ns (node pu0) |
| trapezoidal, 3 ps | time step too small at 5.005 ns (node pu0), after 269 CPU s |
| gear, order 2, 1.5 ps, KLU | ran in 899 CPU s against 1244 s at 1 ps with KLU, but ck and ck_b moved 1.0 to 1.1 ps in the BUF_OUT eye |
| trapezoidal, 1.5 ps, KLU | ran in 758 CPU s (ss 830 s, against 1180 s at 1 ps); ck and ck_b moved 0.41 to 0.50 ps in the BUF_OUT eye, BUF_IN edges 0.16 mV at most |

The three runs that stopped did so while a clock edge was in flight (5.0 ns and 6.3 ns both fall on a 4 GHz bench clock edge, and ph1 was rising at 5.0 ns), and ngspice named a driver code node each time. The step was cut to below 1e-23 s, so the Newton iteration failed even at a vanishing step. A deck that stops is a failed point. The model chain's edge and strobe decks run at 3 ps and fall back on 2 ps when this happens, but on the lane deck a stop followed by a 1 ps retry would cost more than the 1 ps run alone, and at tt the 3 ps run did stop.

At 1.5 ps the deck ran. The BUF_IN edges (+0.16 and -0.08 mV), the BUF_OUT width (-0.05 ps), the errors (0) and the energy (+0.11 %) stayed close, but the ck and ck_b crossings in the compared bits came 1.25 ps later on average (1.48 ps at most), and the four placements in the eye moved by 1.0 to 1.1 ps, twice what the bench may move. BUF_OUT's crossings moved by 0.2 to 0.3 ps only, so the shift comes from the strobe path.

The trapezoidal method at 1.5 ps came closer. At tt it took 758 CPU s, against 1073 to 1244 s at 1 ps with KLU, and the BUF_IN edges moved by -0.08 and +0.16 mV, the BUF_OUT width by less than 0.01 ps and the energy by -0.02 %, with 0 errors. The ck and ck_b crossings came 0.50 ps earlier on average (0.61 ps at most), which moved the four placements by 0.41 to 0.50 ps, at the edge of what the bench may move. At ss (pu 55, pd 53, delay 41, dtrim 0) it took 830 CPU s against 1180 s, the BUF_IN edges moved by 0.11 mV, the BUF_OUT width by -0.04 ps, the placements by 0.29 to 0.44 ps and the energy by -0.02 %, with 0 errors. It is not used, because the trapezoidal method stopped at 3 ps and the ff and skew corners have not been run at 1.5 ps. The 1 ps cap stays.

Status: open. The cause has not been found. At 2 and 3 ps it is a convergence failure. A deck that saves every node around 5.0 ns at 3 ps would be the next step. The trapezoidal method at 1.5 ps is the candidate once it has run at ff and at both skew corners.
