# RX samplers, divider and demux

Data leaves the front end at BUF_OUT as a full-swing 16 Gb/s signal and is captured at half
rate by two sense-amplifier flip-flops, the even one on the rising edge of ck and the odd one on
the rising edge of ck_b. Each sampler output carries a new bit every 125 ps. A divide-by-4 of the
strobe gives four 2 GHz phases, and two 1:4 demuxes turn the two 8 Gb/s streams into eight bits
every 500 ps, which the logic reads on rx_clk.

## Blocks

| Block | Ports |
|---|---|
| rx_sampler | `d ck q vdd vss` |
| rx_div4 | `ck ck_b rst ph0 ph1 ph2 ph3 phl0 phl1 phl2 phl3 vdd vss` |
| rx_demux1to4 | `d ph0 ph1 ph2 ph3 q0 q1 q2 q3 vdd vss` |

**rx_sampler** is a StrongARM latch that compares d with its own complement (one small inverter
inside the block), followed by a NAND set-reset latch and an output inverter. It evaluates while
ck is high and precharges while ck is low, and the set-reset latch holds q for the whole strobe
period. The data devices are slvt. With rvt gates in the latch the clock-to-q was 47 ps at ss
(see doc/failures/rx-sampler-clock-to-q.md). The input sees two fins of inverter and three fins
of input device, so the front end drives two samplers at well under 1 fF.

**rx_div4** is a two-flop Johnson counter on ck (states 00, 10, 11, 01). The flops have a
differential slave, so each flop gives a phase and its complement at the same instant: ph0 and
ph2 come from the first flop, ph1 and ph3 from the second. Every state of a two-flop Johnson
counter is in the count, so there is no lock-up state to escape. Reset (rst high, at vdd level)
is asynchronous and clears both the master and the slave in either clock phase. Two latches
open while ck_b is high copy the count half a strobe period later onto phl0 to phl3.

**rx_demux1to4** captures d on the rising edge of each of its four phases, using the opposite
phase as the clock complement (ph2 for ph0, and so on). The first three captured bits are
retimed by flops on ph3, and the fourth capture flop is itself on ph3, so q0 to q3 all change
about 12 to 27 ps after ph3 rises. A fourth retiming flop would have seen its data change right
after its own clock edge, while this arrangement keeps every retiming edge about 95 ps from its
data edge.

## Why the even demux takes the late phases

The counter and the even sampler both switch on the rising edge of ck. If the even demux were
clocked by ph0 to ph3, its capture edges and its data edges would be only the difference of
two clock-to-q delays apart. The odd sampler switches half a strobe period after them, so the
odd demux sits in the middle of its data on ph0 to ph3. The even demux takes phl0 to phl3, which
rise half a strobe period later, and ends up in the same position against its own data.

We first built the late copy as flops on ck_b. At ss they missed the count by one whole cycle,
because the master's NOR had not settled 62.5 ps after ck. The latches pass the settled count
instead, and their hold margin is the counter's own clock-to-q (13 ps at ff).

## Word timing

The lane must connect the odd demux to ph0 to ph3 and the even demux to phl0 to phl3.

| Item | Value |
|---|---|
| rx_clk | ph1 of rx_div4, rising edge |
| Serial order of a word, earliest first | odd q0, even q0, odd q1, even q1, odd q2, even q2, odd q3, even q3 |
| q0 to q3 of both demuxes stable before rx_clk | 164.7 ps (ss), 178.0 ps (ff) |
| q0 to q3 of both demuxes stable after rx_clk | 269.5 ps (ss), 260.1 ps (ff) |
| ph0 to ph3 after ck rising, ff | 13 to 16.5 ps (ph1 carries the rx_clk load) |
| phl0 to phl3 after ck_b rising, ff | 11 to 13 ps |

Here "odd" is the demux on the sampler clocked by ck_b and "even" the one on ck. The order was
confirmed by the demux bench, which found the PRBS7 in the words read at rx_clk with no errors.

## Timing a user must meet

| Block | Relation | ss | ff |
|---|---|---|---|
| rx_sampler | data edge outside this window around the ck edge at the pin | -0.3 to +7.6 ps | +0.7 to +4.1 ps |
| rx_sampler | clock-to-q, early data | 31.5 ps | 19.2 ps |
| rx_demux1to4 | data edge away from every capturing phase edge | at least 40 ps (budget) | same |
| rx_div4 | ck and ck_b complementary, the ck_b fall no later than the ck rise by more than the counter's clock-to-q | | 13 ps |

## Results

Schematic figures from `signoff sim signoff/brolane.toml sampler --corner C` and
`signoff sim signoff/brolane.toml demux --corner C`, run on 2026-12-19, before the sweeps were
shortened (the clean CI run of the README gives the figures of the present benches).

| Figure | tt | ss | ff |
|---|---|---|---|
| aperture_ps | not run | 7.87 | 3.37 |
| setup_ps | not run | 0.29 | -0.71 |
| hold_ps | not run | 7.58 | 4.07 |
| clk_to_q_ps | not run | 31.5 | 19.2 |
| d_cap_ff | not run | 0.32 | 0.44 |
| min_edge_distance_ps | not run | 50.5 | 53.4 |
| word_errors (in bits_checked) | not run | 0 (144) | 0 (144) |
| window_ps | not run | 434.3 | 438.0 |
| div_recovery_cycles | not run | 0 | 0 |

The sampler bench sweeps the data edge against the ck edge at the sampler pins, first in 2.5 ps
steps from -5 to +10 ps and then in 0.5 ps steps across the window, for rising and falling data. A capture counts
as clean when q reaches the new level within 40 ps of the ck edge, or stays at the old level
until the next edge. The rising and falling windows are each about 2.5 to 3.5 ps wide at ss, but
they sit about 4 ps apart, so the aperture is taken over both together, since a data stream has
both kinds of edge. The clock reaches the sampler through rx_clkbuf from a 15 ps edge source,
the data through 200 ohm from a ramp of 15 ps (10 to 90 %), and the odd sampler and four demux
inputs load d and q. The resolution of the window edges is the 0.5 ps step.

The demux bench runs one receiver from reset with PRBS7 data at 16 Gb/s. The data phase is set
to -20, 0 and +20 ps about the eye centre, two words at each, so the run checks 48 bits. In a
sweep of nine phases 5 ps apart the edge distance came out within 0.9 ps at every phase, and the
data edge comes closest to a strobe edge at the ends of the sweep. The edge distance is measured at every capture and retiming flop of both
demuxes. The divider check forces four wrong internal states (late copies against the count,
both slave sides equal, masters against slaves) with rst low. In every case the phases were in
the count before the first ck edge after the start, which is why the figure is 0.

## Caveats

No mismatch was run. The aperture comes from the kit's nominal devices only. A bench that starts
rx_div4 in reset at time zero needs uic, because ngspice does not find the operating point of
the whole receiver with rst high (doc/failures/rx-div4-reset-operating-point.md). Each bench
takes about 3 to 5 CPU minutes a corner (doc/failures/rx-demux-bench-cpu.md).
