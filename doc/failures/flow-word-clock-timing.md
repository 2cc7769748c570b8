# Logic flow: word-clock paths far too long at slow Liberty

## What failed

The first pass of brolane_logic through the stock flow (hand run, 2026-12-20, CORNERS = slow
fast, 5% derate, placement parasitics after the placer's buffering) left three clocks failing
at the slow corner:

| Path | Clock | Arrival | Required | Slack |
|---|---|---|---|---|
| DBI-AC encoder, mode register to a coded data bit | tx_clk | 10,547 ps | 454 ps | -10,093 ps |
| PRBS checker, hold-off count to the 32-bit error counter | rx_clk | 2,822 ps | 475 ps | -2,347 ps |
| strobe training, closing trimmed run to the nearest untrimmed run | pclk | 4,075 ps | 3,954 ps | -120 ps |

The flow also spent 107 s in timing repair at the floorplan and 5 minutes in timing-driven
global placement on these paths, so it could not have met its 10-minute budget either.

## Cause

The encoder voted the 16 unit intervals of a word one after another, each vote a popcount of
eight toggles that waited for the vote before it. The checker counted 16 wrong bits with a chain
of adders and added them to a 32-bit counter in the same cycle, and the platform's adder map
turned every adder into a ripple of full-adder cells that ABC cannot restructure. The training
logic compared a closing run with up to eight earlier runs in a chain of compare-and-select
stages.

## Attempts and fix

1. Encoder votes recast as maps from the DBI bit before to the bit after, composed by a
   Kogge-Stone prefix in one cycle. An earlier version of this note called it proven equivalent
   to the old encoder by a Yosys induction proof, but no script, log or run of such a proof was
   kept, so that claim is withdrawn; what was run is the cocotb encoder test against its Python
   reference on 400 random words. Still 1,994 ps against 454 ps at synthesis with buffering, and 1,051 ps for the
   encoder alone, because a popcount, a threshold and four prefix levels are about 20 gates at
   about 45 ps each at slow Liberty.
2. Encoder pipelined into five stages that advance with the word (input, toggle counts of each
   half byte, votes, prefix, output). The first interval's vote now looks at the previous word's
   last raw byte, and the output stage picks each interval's vote with the DBI bit last sent,
   so every stage is a few gates. The DBI lane's raw word and the mode follow the encoder, and
   the cocotb encoder test waits out the four extra words.
3. Checker count in two stages (wrong bits, then a balanced popcount) before a saturating add
   whose carry only reaches the upper bits through a Kogge-Stone prefix of all-ones. An earlier
   version called it equal to the plain saturating add by a SAT proof, which has no script, log
   or run either and is withdrawn; the injected-error cases of the logic bench, which count
   every error exactly, are what was run. The word counter is delayed by the same
   two cycles and uses the same increment.
4. The nearest-run search became a tree of pairwise choices that keeps the lower run on a tie,
   as the chained scan did.
5. The TX mode is registered with its decodes before the word sources.
6. Flow settings: no adder map, ABC given the word period, no timing repair at the floorplan,
   no metrics reports, and global placement without its timing and routability modes.
7. The synthesised netlist still held chains. ABC maps the flat design as one network, lets
   every path grow to the depth of the longest one (the pclk training logic) and folded the
   prefix trees back into chains: with its area script the word counter's increment became 15
   AND3 gates in a row (1,133 ps), and with its speed script the error counter's carry still
   took 1,279 ps. Synthesis is now hierarchical, so each large module is mapped on its own.
   Estimated at synthesis with buffering but no placement, the worst rx_clk path went from
   -824 ps to -273 ps, and the worst tx_clk path (-156 ps) became the word strobe's fanout.
8. After placement the word strobe of the TX side drove about 1,500 enables through a chain of
   16 buffers (1,098 ps). It now has eight copies, one for each group of registers, and the
   encoder takes five of them. The error counter's all-ones prefix is taken a cycle ahead.
9. After the clock tree every port path lost the tree's insertion delay, because the port
   budgets counted from the ideal clock. They now count from the registers' mean clock arrival
   (at_mean_arrival of the sign-off package's SDC helper), and the SDC is read again after the
   tree.
10. Repair after the tree then worked on 4,561 failing endpoints, with the worst at -401 ps
    (an error counter's all-ones prefix, whose register drives are spread over the block), and
    did not move it in 460 iterations, so its effort is now bounded (TNS_END_PERCENT = 5, no
    incremental repair after global routing).

## Status

Not met. The figures of the last run are in doc/flow.md. What remains is placement of high
fanout nets: repair_design buffers a net whose loads are spread over the block as a chain along
the wire, which costs 30 to 40 ps a buffer at slow Liberty. Next steps are timing-driven global
placement, a higher utilization to shorten those nets, and register copies for the other wide
fanouts (prbs31 select, reset synchronisers).
