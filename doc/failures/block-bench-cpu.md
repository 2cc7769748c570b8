# Block benches: more CPU time than the plan allows

In the clean CI run of 2026-12-20 (load 5 to 8 on 8 cores) the block benches took about 2,650 CPU s together, against about 1,500 s in the plan. A point of delayline took 98 to 112 s, delaystep 87 to 104 s, driver 72 to 113 s, txmux 92 to 103 s and sampler 105 s. The demux bench printed no CPU figure, but its three decks alone took 153 s of analysis at ss and 169 s at ff. We looked at where each bench spends its time and cut simulated time where the rows do not need it. No limit, check or circuit was changed.

CPU figures from one day are hard to compare, because the machine was shared with other sessions at a load of 5 to 8. The driver's code sweep deck, which we did not touch, took 15.1 s of analysis at tt against 7.1 s in the clean run. Simulated time and copies are therefore given beside every CPU figure. All runs below are `signoff sim signoff/brolane.toml BENCH --corner CORNER`, schematic, on 2026-12-20, and are compared with the values of the clean run.

## Delay line

The stepped deck took 91 of the 110 s at tt. It ran one copy for 11.2 to 13.4 ns, because each of the 79 steps had a strobe edge of its own. A step is measured between the node before its pair of loads and two nodes after it, so steps far apart along the chain do not disturb each other and can share edges. The scheduler now places steps in order of time. Steps whose windows, each widened by one node on either side, overlap are still taken in code order, one after the other, and every other step takes the earliest edge that is free. A later enable then never moves an edge that an earlier step relies on. The bench still checks the schedule on its own model before the run, at the full 25 ps, and checks the run itself with the 8 ps margin as before.

Without the guard node, an enable three nodes before a window switched while the step of that window was taken, and at ss with wires doubled that step moved by 0.27 ps (en65, 2.36 ps against 2.09 ps). With one node no step moved by more than 0.11 ps, and with two nodes by 0.16 ps. We kept one node.

| Point | step max, clean run | step max, now | largest change of one step | stepped run | CPU s, clean run | CPU s, now |
|---|---|---|---|---|---|---|
| tt | 1.8225 | 1.8231 | 0.018 | 11.59 to 4.84 ns | 110.0 | 63.8 |
| ss | 2.2529 | 2.2568 | 0.085 | 12.14 to 6.49 ns | 110.4 | 58.0 |
| ff | 1.6488 | 1.6534 | 0.018 | 11.18 to 4.76 ns | 112.2 | 67.9 |
| skew_vdd_high | 1.8851 | 1.8859 | 0.015 | 11.59 to 4.79 ns | 103.2 | 64.4 |
| skew_vdd_low | 1.8630 | 1.8639 | 0.010 | 11.72 to 5.51 ns | 98.1 | 69.9 |
| ss, wires doubled | 2.2813 | 2.2740 | 0.112 | 13.42 to 7.07 ns | 102.9 | 67.0 |

Steps in ps. The range, insertion, duty, skew and edge figures come from the deck of codes 0 and 79, which was not changed, and they are the same as before. No step came out negative. The smallest step moved most, from 2.167 to 2.100 ps at ss and from 1.976 to 2.022 ps at ss with wires doubled. In the clean run en60 and en61 traded 0.15 ps there, so the windowed measurement is good to about 0.1 ps at that point whichever way the steps are scheduled.

## Demux

The sweep deck ran one receiver for 10.45 ns, two words at each of nine data phases from -20 to +20 ps. In the clean run the edge distance came out the same at every phase within 0.5 ps at ss and 0.9 ps at ff, because the flop inputs follow the strobe and not the data. The data edge comes closest to a strobe edge at the ends of the sweep, so we keep -20, 0 and +20 ps, two words each (4.45 ns, 48 bits instead of 144). The bench now prints its CPU time.

| Point | edge distance | word errors | window before and after rx_clk | CPU s |
|---|---|---|---|---|
| ss, clean run | 52.56 | 0 | 162.72, 269.52 | not printed (153 s of analysis) |
| ss, now | 52.56 | 0 | 162.79, 269.53 | 128.8 |
| ff, clean run | 55.42 | 0 | 175.95, 260.08 | not printed (169 s of analysis) |
| ff, now | 55.42 | 0 | 176.08, 260.11 | 128.9 |

The sweep deck itself went from 11,932 to 5,080 time points at ss. The placement deck and the divider recovery deck (four copies for 11 strobe cycles) were left as they were, and they now take a third of the bench.

We also tried a 2 ps step limit instead of 1 ps in all three decks. At ss it took 70.9 s against 112.1 s for the 1 ps run beside it, with the edge distance 0.22 ps shorter and the stable window 0.2 ps longer. At ff the sweep stopped at 2.14 ns with a time step too small (ngspice named the reset line, but a wire load added there in a scratch copy stopped it at the same instant). The recovery deck alone at 2 ps stopped at ff in the same way. The limit stays at 1 ps.

## Sampler

The coarse deck found the window with points 5 ps apart, and the bracket around each window was 10 ps wide, so the fine deck at 0.5 ps needed 23 copies. The coarse points are now 2.5 ps apart from -5 to +10 ps, still on the fine grid, so the brackets are 5 ps wide and the fine deck needs 13 copies at ss (25 copies in all instead of 34). The aperture moved from 7.869 to 7.880 ps, setup from 0.285 to 0.262 ps and hold from 7.584 to 7.618 ps, because the fine points now fall a few hundredths of a picosecond apart from where they fell before. Clock-to-q (31.50 ps) and the input capacitance (0.323 fF) did not move. CPU went from 105.4 to 86.8 s.

## Driver

Most of the driver bench is comparator bisection, one transient per decision, and each transient starts with an operating point that plain Newton does not find. ngspice then falls back on gmin stepping, which takes about half of each decision. In the driver bench's own comparator decks (the offset sensitivities, the seeded check and the trim tables at +3 and -3 sigma) the operating point is now found by source stepping. Every decision of a trim deck came out the same, and the pin voltages moved by 0.1 uV, while the deck took 6.5 s against 9.4 s. The decks that the model chain runs through zq.measure and zq.calibrate are unchanged.

At tt, ss and ff, and at the crossed points ss at 0 C, ff at 105 C with both supplies low and ff with res_scale and cap_scale at 1.15, every figure the driver bench prints came out as in the clean run, except the input-current offset, which moved by 1 nV. The comparator decks of the tt run, run again one after the other with and without source stepping, took 60.7 s against 78.9 s of CPU, so the bench saves about 18 s a point, a fifth of it. The whole bench took 100 to 119 s a point in these runs against 72 to 113 s in the clean run, because the machine was busier. The predriver transient ran at a 0.2 ps step limit. We ran the clean run's transient decks of all eight points again with only the limit changed to 0.5 ps, one after the other with the original decks. Every one ran, in 7.1 to 10.9 s against 18.8 to 25.5 s. The gate edges came out 0.014 to 0.022 ps longer (predriver_edge 10.327 to 10.342 ps at ss, 7.047 to 7.069 ps at ff with res_scale and cap_scale at 1.15), the input capacitance moved by 0.0001 fF and the pad edges by 0.07 ps at most. The bench now runs at 0.5 ps, and `signoff sim` at ss and ff, with their crossed points, gave the same changes. The time both base-leg gates spend above 30 % of VDD, which the bench prints but no row reads, is summed over time points, so it is now interpolated at the crossings. It still moved by up to 1.25 ps of about 20 ps between the two limits.

The rest of the bench (the replica sweeps, the code sweep, the return loss and the residual runs) is shared with the model chain or was already short, and was left as it was. The code sweep, which we did not touch, took 23 s at ss in the last runs against 5.1 s in the clean run, so CPU figures of whole driver runs from that afternoon say little.

## Left as they were

The delaystep bench runs two copies for 6.4 ns. Each walk makes five steps, 8 strobe cycles apart as the logic allows, and each lands a fifth of a period later than the one before, so the steps alone take 4.1 ns. The first step comes 1.2 ns after the start, when the line at code 79 has filled (ck starts at 591 ps at ss) and the divider has counted for three cycles, and the run ends after the last step has passed the line and one divider period (9 strobe cycles). Moving the start earlier would save under 4 %. We tried a larger step limit instead of the 2 ps one. At 4 ps the run stopped at tt with a time step too small on the reset line (363 ps). At 3 ps it ran at tt in 104.5 s against 136.1 s for the 2 ps run beside it. The worst divider period moved by 0.1 ps and the ck shift over a walk by up to 0.4 ps. It also ran at ss, but at ff it stopped at 290 ps with a time step too small, with or without a wire load on the reset line. The limit stays at 2 ps.

The txmux bench needs 127 bits of PRBS7 for its jitter row. We tried a 16-bit lead in front of it in place of the 40 directed bits, which still covers every case that the pattern check asks for. The skew figure moved from 0.69 to 1.08 ps at ss and from 0.56 to 0.83 ps at ff, because the edges are grouped by the bits before them and the groups changed. We went back to the 40 bits. The frontend bench was not touched.

## Where the total stands

Scaled to the clean run's load by the analysis times of the decks that were not changed, a point of delayline should now take 55 to 62 s, demux 80 to 95 s, sampler about 75 s and driver about 20 s less than before. That saves about 620 CPU s of the 2,650, so the block benches still take about 2,030 s against the 1,500 planned. The remaining excess is mostly delaystep (five points of about 90 s), txmux (two of about 100 s) and the driver (eight of 70 to 100 s).

## Strobe

The strobe bench took 327 to 375 CPU s a corner in the clean CI run of 9ef57e1, against 180. Run again unchanged at ss on a quiet machine (`signoff sim signoff/brolane.toml strobe --corner ss`, 2026-12-21, load 0.3), it took 292.9 CPU s. Of that, ngspice spent 73.9 s on the trim table, 66.2 s on the deck at the middle trim code and 150.0 s on the trimmed deck, which settled the front ends for another 40 periods before the delay line stepped through its codes.

Three changes cut it. The merge itself went from 148 to 80 devices (failure note "rx_strobe_merge: the merge took 142 ps of the strobe path"), which roughly halves the trim table. The trimmed deck no longer settles the front ends again. It goes on from the state of the middle-code deck, as the strobe document describes, and runs 3.4 ns instead of 9.5 ns. And each spacing window is two clock periods instead of four, because the pads' waveform repeats every two periods. In the first corner runs with the new merge, which still had four-period windows, the spacing over their first two periods differed from that over all four by 0.02 ps at most at ss, tt and ff.

The trimmed deck was checked against one that settles the whole path for 40 periods as before, both with the new merge at ss and with four-period spacing windows (a design run of the old trimmed deck and `signoff sim signoff/brolane.toml strobe --corner ss`, 2026-12-21):

| Figure at ss | Settled again for 40 periods | Going on from the middle-code deck |
|---|---|---|
| duty after trim, plus (code 22) | +0.02 ps | -0.21 ps |
| duty after trim, minus (code 36) | -0.17 ps | -0.14 ps |
| ck to ck_b at delay codes 0, 40, 79 | 63.09, 62.62, 62.61 ps | 62.82, 62.66, 62.66 ps |
| trimmed deck, simulated time and CPU s of analysis | 9.5 ns, 115.4 s | 4.2 ns, 56.3 s, and 3.9 s for the delay line's rest state |

The plus copy differs by 0.23 ps because the two decks measure at different times. The settled deck measures periods 40 to 48, the same periods from which the trim code was chosen, so it lands on the predicted +0.02 ps. The other deck measures about ten periods later, and by then the plus copy's untrimmed error has drifted down by about 0.2 ps (it moved from +6.7 to +6.4 ps over periods 40 to 48 in the middle-code deck). At ss the front ends do not settle much sooner than 40 periods, so the settling stays at 40. In the middle-code deck the minus copy still moved by 0.6 ps between periods 30 and 47.

With all three, `signoff sim signoff/brolane.toml strobe --corner CORNER` (schematic, 2026-12-21, one corner after the other, load about 3 to 5) took:

| Corner | trim table, s of analysis | middle-code deck | delay line's rest state and trimmed deck | whole bench, CPU s |
|---|---|---|---|---|
| ss | 31.7 | 46.9 | 2.9 and 39.1 | 123.2 |
| tt | 40.2 | 39.3 | 0.6 and 39.7 | 122.9 |
| ff | 30.9 | 39.7 | 2.2 and 46.9 | 124.8 |
| skew_vdd_high | 28.3 | 37.5 | 0.4 and 35.1 | 103.6 |
| skew_vdd_low | 27.3 | 37.5 | 2.1 and 44.9 | 116.4 |

Every strobe row was met at all five corners in these runs (the strobe document gives the figures). The largest, 124.8 s, leaves 55 s to the limit, which a busier machine can take: the clean CI run took 1.1 to 1.3 times what the unchanged bench took at ss on a quiet machine.

Two other cuts were tried and not kept:

- Each trim code held for one period instead of two. The table came out with a 12.86 ps step and three steps back at ss, because the next code then changes while the measured edge is still rising on the loaded node.
- The trimmed merges driven by the recorded outputs of the settled front ends, replayed through behavioural sources. It took 37.9 s of analysis at ss and gave figures within 0.16 ps (duty) and 0.18 ps (spacing) of the settled deck. It was not taken, because such a source would stand between two analog blocks, which the project does not allow (the failure note "Model chain: the strobe deck's time step moved the clocks by 7 ps" turned down the same split). A PWL form of it was also several times slower, because ngspice puts a breakpoint on every corner of the waveform.

The time step stays at 1 ps, and the trim table still measures all 64 codes.
