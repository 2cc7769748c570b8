# Delay and strobe benches: still over 180 CPU s a corner under load

In the clean CI run of 15f09f0 the delayline bench took 145 to 170 CPU s a corner, delaystep 166 to 184 s and the strobe bench 162 to 190 s, against the 180 s that the plan gives a block bench, and in the more loaded CI run of 0c11d0b 221 to 279 s. Run one or two at a time on this machine (`signoff sim signoff/brolane.toml BENCH --corner CORNER`, 2026-12-21) the same benches took 79 to 105 s, so most of the excess is the load of a whole run. Since rx_delay got its enable drivers, device evaluation is about 92 % of every deck's analysis (ngspice `acct`, the running line at tt: 55.3 of 60.0 s). Matrix factor and solve take about 5 %, so KLU alone cannot save much, and `.options bypass=1` made no difference, since the kit's devices are evaluated through OSDI.

## What was kept

- The running line's enables and the delaystep strobe are B sources, which place no breakpoints. After each breakpoint ngspice restarts at a tenth of its step, so every corner of a pulse or PWL source cost about four extra time points.
- vntol=1e-5, abstol=1e-10 and KLU in the running line, the delaystep deck and the strobe bench's trimmed deck, as in the lane deck. On their own they saved 4 to 6 % of the Newton iterations and moved no step of the running line by more than 0.002 ps at tt and skew_vdd_low.
- Shorter waits in the strobe bench's trimmed deck, 250 ps plus 3.5 ps a code instead of 500 ps plus 3.5 ps a code, a bound set for the old rx_delay. The first window still opens where it did.

The two document pages give the figures and CPU times before and after at every corner. Every corner is now under 90 s on this machine, but scaled by the load of the two CI runs, delayline and delaystep would take about 180 to 240 s and the strobe bench about 170 to 215 s in a run as loaded as that of 0c11d0b.

## What was tried and not kept

- The running line at a 2 ps step limit instead of 1.5 ps. The largest step at tt moved from 1.7686 to 1.8671 ps (`signoff sim signoff/brolane.toml delayline --corner tt`).
- A 15 ps scheduling margin instead of 25 ps in the running line. It needed 55 strobe edges instead of 62 (7.39 ns instead of 8.28 ns at tt), but en19 moved by 0.34 ps, because its after edge then met a gate that had not settled.
- The running line's strobe as a B source too. Single steps moved by up to 0.25 ps and the smallest step at skew_vdd_low from 1.5065 to 1.6344 ps, because without the pulse's breakpoints the strobe edges no longer fall on the same grid of time points, so the before and after edges of a step are computed differently. The strobe keeps its pulse source.
- The pads of the trimmed strobe deck as B sources. The path at code 0 moved from 152.91 to 153.19 ps at skew_vdd_low, a single edge measured on a different grid of time points. The pads keep their PWL sources.
- B sources and the looser tolerances in the trim table and the middle-code deck as well. At ff the trim table moved by up to 0.15 ps at codes 0 to 12 and by 0.02 ps near code 60, and the minus copy took code 59 instead of 60 (predicted -0.113 against +0.147 ps, before -0.143 against +0.117 ps). The duty after trim moved from +0.08 to -0.14 ps and the spacing by up to 0.23 ps. Both decks are back as they were, so the codes chosen cannot move.
- Waits of 200 ps plus 2.5 ps a code in the trimmed strobe deck. At tt the path at code 79 moved by 0.11 ps on its own, because the measured edge then fell on the other pad period, whose edges are 0.3 ps apart from the first one's. The waits now shorten by whole two-period cycles.
- An earlier first step in the delaystep deck, four strobe periods sooner, which keeps every step at its phase of the strobe and of the divider. At ss the copy at code 79 makes its first divider period after reset 481.4 ps long, which the check would then have counted as a wrong period.

These runs were `signoff sim signoff/brolane.toml BENCH --corner CORNER --at wire_scale=1.0` on 2026-12-21 between 19:45 and 20:50 UTC.
