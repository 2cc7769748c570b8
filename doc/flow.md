# Logic flow

brolane_logic goes through the kit's stock OpenROAD flow (ORFS) on ASAP7, from the RTL in rtl/
to a routed block, and is then timed on its own at the slow and fast Liberty corners. `make flow`
runs it. It is written as a command bench for signoff, but it is not in signoff/brolane.toml yet,
because no run has finished within the 10 minutes it may take (see Run time), so its rows and the
layout fault stand on the pending list and CI does not run it. flow/run.py copies the
RTL and the three files of flow/ into a fresh run folder ($SIGNOFF_DIR/run, or build/flow/run by
hand), runs `make synth floorplan place cts route` with the stock Makefile and two threads, and
then runs flow/report.tcl in the same environment. Every figure it prints is read from that
run's own reports, and a report that is missing or holds no endpoint stops the bench with an
error.

| File | Contents |
|---|---|
| flow/config.mk | the ORFS design configuration |
| flow/brolane.sdc | clocks, crossings and port budgets, in ps and fF as the ASAP7 libraries are |
| flow/post_cts.tcl | timing repair after the clock tree, with the SDC read again |
| flow/report.tcl | RC extraction of the routed block and the timing reports at each corner |
| flow/run.py | the bench: run folder, flow steps, reports, figures and its own run time |

The flow's `make lvs` fails as installed, and the finishing step (fill, GDS) is not run, so
nothing here depends on either.

## Implementation

Synthesis maps to the slow Liberty (CORNER = WC), and placement, clock tree and routing repair
timing at both corners (CORNERS = slow fast). Yosys reads the RTL with read_slang. The settings
that differ from the platform's defaults are below.

| Setting | Value | Why |
|---|---|---|
| SYNTH_HIERARCHICAL | 1 | ABC lets every path of a module grow to the module's longest one. Flat, the 2 GHz logic was stretched to the depth of the pclk training logic. |
| ADDER_MAP_FILE | empty | the platform's map makes every adder a ripple of full-adder cells that ABC cannot restructure |
| ABC_CLOCK_PERIOD_IN_PS | 500 | the word period |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 10 ps, 5 ps | a little margin over what the router's parasitics take back |
| CORE_UTILIZATION, PLACE_DENSITY | 45 %, 0.60 | |
| REMOVE_ABC_BUFFERS | 1 | no timing repair at the floorplan, where the resets and the word strobe still drive thousands of pins unbuffered |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | port budgets count from the built tree, so the repair after the tree reads the SDC again; setup repair stops after 100 iterations |
| TNS_END_PERCENT, SKIP_INCREMENTAL_REPAIR | 5, 1 | run time; repair after the tree did not move the worst slack in 460 iterations |
| SKIP_REPORT_METRICS, SKIP_LAST_GASP | 1 | run time |
| GPL_TIMING_DRIVEN, GPL_ROUTABILITY_DRIVEN | 0 | run time (global placement took 5 minutes with them) |

The ASAP7 flop with an asynchronous reset (DFFASRHQNx1) also has an asynchronous set, so the
flow ties about 6,000 set pins high with tie cells of their own.

## Clocks and constraints

| Clock | Port | Period | Source | Relation |
|---|---|---|---|---|
| tx_clk | tx_clk_i | 500 ps (2 GHz) | TX bench clock | asynchronous to rx_clk |
| rx_clk | rx_clk_i | 500 ps (2 GHz) | ph1 of rx_div4 | asynchronous to tx_clk |
| pclk | pclk_i | 4,000 ps (250 MHz) | system | crossings bounded |

zq_cmp_clk_o is a register output on pclk, not a clock of the logic, and is constrained as a
pclk output.

Every clock has 20 ps of setup and 10 ps of hold uncertainty and a 20 ps transition before the
tree. A derate of 0.95 early and 1.05 late is set on everything, so each slack below already
carries the 5 % derate. tx_clk and rx_clk are one clock group, because no path joins them. Each
crossing between pclk and a word clock goes through a two-flop synchroniser or the handshake of
brolane_sync_bus, so it is bounded by one period of the destination clock (set_max_delay
-ignore_clock_latency) and its hold check is dropped. rst_ni reaches the word clocks only
through the reset synchronisers and is a false path to them. The pclk flops use rst_ni
directly, so its release is timed against pclk.

| Ports | Clock | Input delay (max, min) | Output delay (max, min) |
|---|---|---|---|
| APB, rst_ni, zq_cmp_i | pclk | 1,600 ps, 0 | |
| prdata_o, pready_o, pslverr_o and the analog controls | pclk | | 1,600 ps, 0 |
| tx_word_i | tx_clk | 150 ps, 20 ps | |
| tx_ready_o, tx_data_o, tx_strobe_t_o, tx_strobe_c_o | tx_clk | | 150 ps, 0 |
| rx_data_i | rx_clk | 150 ps, 20 ps | |
| rx_word_o, rx_valid_o | rx_clk | | 150 ps, 0 |

Inputs are driven by BUFx4 and outputs load 4 fF. The serial bytes go to the 8:4 latch muxes and
come from the 1:4 demux flops a short wire away, so 150 ps of the 500 ps period is left outside.
The blocks on the other side are clocked from the same roots, so once the tree is built every
port budget counts from the mean clock arrival at the registers of its clock (at_mean_arrival
from the sign-off package's SDC helper), and from the clock itself before that. Counted from the
ideal clock, every port path lost the whole insertion delay of the tree.
flow/report.tcl also counts endpoints that no constraint reaches (check_setup), printed as
unconstrained_endpoints.

## RTL changes for 2 GHz

The first pass missed the word clocks by up to 10 ns at the slow corner (doc/failures/flow-word-clock-timing.md).
The logic now differs from that pass in these ways, and the cocotb bench still passes.

| Block | Change | Effect outside |
|---|---|---|
| brolane_dbi_enc | five stages that advance with the word: input, toggle counts of each half byte, votes, Kogge-Stone prefix of the votes as maps of the DBI bit before, output | four more words of TX latency; the first interval of a mission word is voted against the last raw byte sent, not against zero |
| brolane_tx | every word passes the encoder, which inverts only mission words; the DBI lane's word and the mode follow it; the mode and its decodes are registered | one more tx_clk of latency on a mode change |
| brolane_prbs_check | the 16 wrong bits and their count are registered before a saturating add whose carry reaches the upper bits through a prefix of all-ones taken a cycle ahead | the error count lags the stream by two cycles; a clear drops counts in flight |
| brolane_rx | the word counter lags by the same two cycles and increments through a prefix | |
| brolane_strobe_train | the nearest untrimmed run is found by a tree of pairwise choices that keeps the lower run on a tie | none |

## Results

No run of the bench has finished yet. The run of `signoff sim signoff/brolane.toml flow --corner
tt` on 2026-12-20 was stopped in detailed routing, so it printed no figure, and none of the
five flow rows has a figure from the bench. The table below is therefore not a sign-off result.
It comes from the same run's global-routed block (5_1_grt.odb), timed by hand with the bench's
SDC at each Liberty corner after the tree (propagated clocks, global-route parasitics, 5 %
derate), and the same for the planted fault's run. flow/report.tcl, with global-route
parasitics in place of its RC extraction, gave the same clean figures on that block and 0
unconstrained endpoints, and run.py's parsers read them back. Its extraction step has not run
yet, because no run has finished routing.

| Figure | Clean | With the planted fault | Row |
|---|---|---|---|
| worst setup slack, slow | -419 ps | -708 ps | at least 0 |
| worst hold slack, slow | +44 ps | +38 ps | at least 0 |
| worst setup slack, fast | -7 ps | -92 ps | at least 0 |
| worst hold slack, fast | +12 ps | +11 ps | at least 0 |
| route violations | not measured | not measured | 0 |

The worst slow-corner paths of the clean block, one a group:

| Group | Endpoint | Slack |
|---|---|---|
| rx_clk | the all-ones prefix of a PRBS checker's error counter | -419 ps |
| tx_clk | a toggle count of the DBI encoder | -383 ps |
| recovery | the reset of a PRBS checker's register | -381 ps |
| pclk | prdata_o | -323 ps |

After the tree 4,386 endpoints still missed setup at slow. Most of the loss is in nets with
hundreds of loads spread over the block (the TX word strobe before it was copied, the PRBS31
select, the sync bus enable, the resets), which repair_design buffers as a chain along the wire
at 30 to 40 ps a buffer, so the rows are not met (doc/failures/flow-word-clock-timing.md).

## Run time

The flow used two threads (NUM_CORES = 2). On the shared machine of 2026-12-20, at a load of
about 7 on 8 cores, the stages took:

| Stage | Wall |
|---|---|
| synthesis | 3 min 8 s |
| floorplan | 55 s |
| placement | 3 min 37 s |
| clock tree and repair | 2 min 37 s |
| global routing (pin access 12 min 47 s) | 14 min 1 s |
| detailed routing | stopped after about 5 min |

This is far over the 10 minutes the flow may take (doc/failures/flow-run-time.md). The block has
about 52,000 instances, 6,000 of them tie cells for the unused set pins of the reset flops, and
global routing took 1,639 CPU s, about 30 ms an instance, nearly all of it in pin access.

## Planted fault

tests/faults/flow_single_corner.patch leaves the corner settings out of flow/config.mk, a slip
that the platform does not warn about. The flow then synthesises and repairs at the platform's
default corner, the fast Liberty, while flow/report.tcl still times the block at both corners,
whatever the flow did. Its [[fault]] entry names flow_setup_slow. At global routing the slip took
the worst slow-corner setup slack from -419 ps to -708 ps, a figure measured on a run of the
patched copy. While the clean block misses the same row, the fault cannot show that the row
tells the two apart.
