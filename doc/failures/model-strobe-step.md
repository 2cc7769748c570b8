# Model chain: the strobe deck's time step moved the clocks by 7 ps

The model chain takes the sampling instants at delay code 0 from one strobe deck: both strobe TX paths and lines, the two strobe front ends at opposite 3-sigma trip offsets, the merge, rx_delay, rx_clkbuf and rx_div4, run for 48 strobe periods so that the front ends' duty loops settle. Until now it ran at a largest step of 3 ps, while the lane deck runs at 1 ps. The step had been judged on the pad crossings, which moved by 0.6 ps. The clocks, which pass about a hundred stages, moved far more. At tt (ngspice on the clean run's deck, 2026-12-20; phases of the last periods folded into one UI):

| Deck, largest step | ck (even) | ck_b (odd) |
|---|---|---|
| whole strobe deck, 3 ps (clean run of d516b64) | -15.95 ps | -11.85 ps |
| whole strobe deck, 1 ps | -23.56 ps | -18.72 ps |
| the same path split into three decks, 1 ps | -23.55 ps | -18.80 ps |
| the same path split into three decks, 0.5 ps | -24.86 ps | -20.13 ps |

So the model placed the clocks about 7 ps away from where the lane deck, at its own step, puts them, and training centred a clock that the lane then saw off centre (the clean run's lane sampled 12 to 19 ps after the early edge of a BUF_OUT eye of about 50 ps). 1 ps is not converged either (0.5 ps moves the clocks by another 1.3 ps), but it is the lane's step, so the model and the lane now agree.

## Fix

The strobe deck runs at a largest step of 1 ps, with a retry at 0.5 ps. It costs about 220 CPU s a corner against about 100 s at 3 ps. The trained codes moved at every corner, for example ss from delay 24 and dtrim 26 to 26 and 26, and skew_vdd_high from 51 and 25 to 21 and 27 (a UI earlier, in the next eye). The model's data path, and so its eye against the transistor lane, is unchanged.

A split of the path into three decks, each replaying the recorded output of the one before, agreed with the whole deck within 0.08 ps and cost less (78 against 128 CPU s at tt). It was not taken, because the replayed waveforms drive the merge and delay-line inputs through behavioural sources, which the project does not place between blocks. The strobe bench's path decks would have been cut the same way (551 to 319 CPU s at tt) and stay as they are for the same reason.

The delay table and the edge deck still run at 3 ps. The delay table is a difference within one deck (its range moved from 140.92 to 141.72 ps at 1 ps, 0.01 ps a code), and the edge deck puts the model's data edges about 0.6 ps later than the lane's.
