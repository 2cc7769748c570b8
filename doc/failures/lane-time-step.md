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

The trapezoidal method at 1.5 ps came closer. At tt it took 758 CPU s, against 1073 to 1244 s at 1 ps with KLU, and the BUF_IN edges moved by -0.08 and +0.16 mV, the BUF_OUT width by less than 0.01 ps and the energy by -0.02 %, with 0 errors. The ck and ck_b crossings came 0.50 ps earlier on average (0.61 ps at most), which moved the four placements by 0.41 to 0.50 ps, at the edge of what the bench may move. At ss (pu 55, pd 53, delay 41, dtrim 0) it took 830 CPU s against 1180 s, the BUF_IN edges moved by 0.11 mV, the BUF_OUT width by -0.04 ps, the placements by 0.29 to 0.44 ps and the energy by -0.02 %, with 0 errors. These two corners were not enough to adopt it, because the trapezoidal method had stopped at 3 ps and the tt placements were already at the edge of the tolerance.

The trapezoidal method at 1.5 ps was then run on the ff, skew_vdd_high and skew_vdd_low lane decks of the clean CI run on commit 092e800, with only the `.options` and `.tran` lines changed, directly in ngspice on 2026-12-20 (load 2 to 5 on 8 cores). Each was compared with the clean run's raw file of the same corner through the lane bench's own analysis. The codes are the clean run's.

| Figure, change against the clean run | ff (16, 18, 30, 28) | skew_vdd_high (34, 36, 51, 25) | skew_vdd_low (34, 33, 26, 19) |
|---|---|---|---|
| result | time step too small at 11.72 ns (node pu0) | ran | ran |
| lane deck CPU (s), clean run in brackets | 687 to the stop (1328) | 760 (1241) | 761 (1294) |
| BUF_IN above and below the trip point (mV) | | +0.07, +0.17 | +0.07, +0.27 |
| BUF_OUT eye width (ps) | | -0.05 | -0.001 |
| ck and ck_b crossings in the compared bits, mean (largest) (ps) | | -0.60, -0.61 (0.67) | -0.54, -0.55 (0.66) |
| ck and ck_b placements in the BUF_OUT eye (ps) | | 0.44 to 0.57 | 0.37 to 0.54 |
| errors | | 0, as before | 0, as before |
| energy | | -0.06 % | -0.03 % |

The codes are given as pu, pd, delay and dtrim. At ff the deck stopped inside the compared bits, where no bench clock has an edge, after ngspice had warned six times of a singular matrix at an internal node of the delay line (nc31a in xrxs.xdelay). The clean run's ff deck at 1 ps printed no such warning. At both skew corners the BUF_IN edges, the BUF_OUT width, the errors and the energy stayed well inside the tolerances, but ck and ck_b came about 0.55 to 0.6 ps earlier, as at tt, and the placements moved by up to 0.57 ps (skew_vdd_high, odd early edge) and 0.54 ps (skew_vdd_low, even early edge) against the 0.5 ps the bench may move. The setting therefore fails at three of the five corners.

A third round looked for the cause of the stops on the tt deck of the clean run on d516b64 (codes 32, 33, 10, 26), with the step capped at 4 ps and `rusage all` after the run, on 2026-12-20. In the first 3 ns, which hold the supply ramp, the reset and the idle lines, the 4 ps cap needed 1098 time points and 4144 Newton iterations against 3301 and 10432 at 1 ps (116 against 251 CPU s), so a free step would pay mainly in the preamble. Device evaluation took 87 % of the time at 1 ps, about 3.2 iterations a point over 2180 BSIM-CMG instances, and the matrix (8201 equations) less than 6 %. Every variant then stopped once the strobe was running:

| Change against the 4 ps run | Result |
|---|---|
| none | time step too small at 4.171 ns (node pu0), after singular-matrix warnings at the internal drain node of a delay-line load (nc44a, enable low) |
| itl4 = 100 | the same stop at 4.171 ns |
| gmin = 1e-10 | the same stop at 4.171 ns |
| vntol = 1e-5 | stop at 4.171 ns (node pu4), singular warnings at an internal node of the demux |
| vntol = 1e-5, abstol = 1e-10 | stop at 4.171 ns |
| code sources of 100 ohm in place of 1 kohm | stop at 4.171 ns (node en12) |
| code and enable sources of 100 ohm | stop at 4.012 ns (node pu0), singular warnings in the true strobe front end's NMOS holder |

The node that ngspice names is always a static code or enable net, while the singular-matrix warnings move between internal nodes of devices that are off (a delay-line load with its enable low, a demux latch, a front-end holder). A stiffer code source, a larger gmin and looser Newton tolerances do not move the stop, so it is not the code nets themselves. The likely cause is an internal node of the OSDI transistor model with almost no conductance once the capacitive term C/dt falls at a larger step, which a shunt on the circuit's own nodes (rshunt) does not reach.

At the 1 ps cap, vntol = 1e-5 and abstol = 1e-10 took the first 3 ns at tt from 10432 to 9574 Newton iterations (8 %) on the same 3301 time points. The whole tt deck with them moved every lane figure by at most 0.002 ps and 0.001 mV against the clean run, and the ff deck (with the wire loads since added on the logic's stand-in flops) by at most 0.03 ps, 0.0004 mV and 0.025 fJ/bit in the RX data energy, with 0 errors. The lane deck keeps them.

Status: open. The 1 ps cap with Gear and KLU stays. The trapezoidal method at 1.5 ps is no longer the candidate, because it stopped at ff and moved the strobe by more than 0.5 ps at both skew corners. The cause of the stops has not been found. Every stop so far named a driver code node (pu0 or pd1), and the ff stop followed singular-matrix warnings in the delay line, so a deck that saves every node around the stop would be the next step.
