# Logic flow

brolane_logic goes through the kit's stock OpenROAD flow (ORFS) on ASAP7, from the RTL in rtl/ to a routed block, and is then timed on its own at the slow and fast Liberty corners with a 5 % derate. flow/run.py is a command bench of signoff/brolane.toml (`signoff sim signoff/brolane.toml flow --corner tt`, or `make flow`). It copies the RTL and the files of flow/ into a fresh run folder ($SIGNOFF_DIR/run, or build/flow/run by hand), runs `make synth floorplan place cts grt` with the stock Makefile and six threads, times the globally routed block at both corners, and then runs `make route` and flow/report.tcl in the same environment. Every figure it prints is read from that run's own reports, and a report that is missing, holds no endpoint or has a line it cannot read stops the bench with an error.

| File | Contents |
|---|---|
| flow/config.mk | the ORFS design configuration |
| flow/brolane.sdc | clocks, crossings and port budgets, in ps and fF as the ASAP7 libraries are |
| flow/post_cts.tcl | timing repair after the clock tree, with the SDC read again |
| flow/grt_check.tcl | setup timing of the globally routed block at each corner, with global-route parasitics |
| flow/report.tcl | RC extraction of the routed block, the timing reports at each corner, check_setup and the instance count |
| flow/run.py | the bench: run folder, flow steps, reports, figures and its own run time |

Detailed routing takes most of the flow's time and does not repair timing. A block whose setup estimate after global routing misses by more than 50 ps at either corner is therefore not routed. Routing has moved the slow setup slack 24.5 to 29.2 ps above that estimate (Results), so such a block cannot reach zero. The bench then prints the estimates as grt_setup_slack_slow_ps and grt_setup_slack_fast_ps, and for each corner that missed, setup_slack_slow_ps or setup_slack_fast_ps as the estimate plus 50 ps, which is the best that routing could give. It prints no other figure, so the setup row of a missed corner fails on its value and the other flow rows fail for want of one. The flow's `make lvs` fails as installed, and the finishing step (fill, GDS) is not run, so nothing here depends on either.

## Implementation

Synthesis maps to the slow Liberty (CORNER = WC), and placement, clock tree and routing repair timing at both corners (CORNERS = slow fast). Yosys reads the RTL with read_slang. Repair and placement run in the stock modes. The settings that differ from the platform's defaults are below.

| Setting | Value | Why |
|---|---|---|
| SYNTH_HIERARCHICAL | 1 | ABC lets every path of a module grow to the module's longest one. Flat, the byte stages were stretched to the depth of the pclk training logic. |
| ADDER_MAP_FILE | empty | the platform's map makes every adder a ripple of full-adder cells that ABC cannot restructure |
| ABC_CLOCK_PERIOD_IN_PS | 500 | the byte period |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 10 ps, 5 ps | a little margin over what the router's parasitics take back |
| SKIP_CTS_REPAIR_TIMING, POST_CTS_TCL | 1, flow/post_cts.tcl | port budgets count from the built tree, so the repair after the tree reads the SDC again |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, CELL_PAD_IN_SITES_DETAIL_PLACEMENT | 1, 1 | pin access checks every pair of abutting cells in a row against each candidate access; with one free site beside every cell it took 10 s instead of about 4 minutes, at global and again at detailed routing |
| CORE_UTILIZATION, PLACE_DENSITY | 30 %, 0.45 | room for the padding, which adds about a fifth to the cell area |

Training without pass maps, word logic on the 1 GHz word clocks and reset only on control state brought the block from about 52,000 instances in the first pass to 24,113 after placement (21,382 logic cells, 1,203 tie cells for the set pins of reset flops, 8 tie-low, 1,520 taps and end caps).

## Clocks and constraints

| Clock | Port | Period | Relation |
|---|---|---|---|
| tx_clk | tx_clk_i | 500 ps | byte clock of the transmit side |
| tx_word_clk | tx_word_clk_i | 1,000 ps | rises with tx_clk at time 0, so every path between the two is timed as synchronous at 500 ps |
| rx_clk | rx_clk_i | 500 ps | byte clock of the receive side, from the strobe divider |
| rx_word_clk | rx_word_clk_i | 1,000 ps | rises with rx_clk at time 0, as tx_word_clk does |
| pclk | pclk_i | 4,000 ps | registers and sequencer; crossings bounded |

Each word clock comes from a divider outside the block, so it is a clock of twice the period at its own port with the same origin as its byte clock. A generated clock would say the same, but no path inside the block leads from the byte clock's port to the word clock's, and OpenSTA's check_setup flags such a generated clock. Each word clock gets a tree of its own, so the skew between the two trees lands on the byte-to-word paths, and flow/report.tcl reports those paths at each corner (brolane_pairs_slow.rpt, brolane_pairs_fast.rpt).

Every clock has 20 ps of setup and 10 ps of hold uncertainty and a 20 ps transition before the tree. A derate of 0.95 early and 1.05 late is set on everything, so each slack below already carries the 5 % derate. The transmit pair and the receive pair are asynchronous clock groups, because no path joins them. Each crossing between pclk and a lane clock goes through a two-flop synchroniser or the handshake of brolane_sync_bus, so it is bounded by one period of the destination clock (set_max_delay -ignore_clock_latency) and its hold check is dropped. rst_ni reaches the lane clocks only through the reset synchronisers and is a false path to them.

| Ports | Clock | Input delay (max, min) | Output delay (max, min) |
|---|---|---|---|
| APB, rst_ni, zq_cmp_i | pclk | 1,600 ps, 0 | |
| prdata_o, pready_o, pslverr_o and the analog controls | pclk | | 1,600 ps, 0 |
| tx_word_i | tx_word_clk | 300 ps, 20 ps | |
| tx_ready_o | tx_word_clk | | 300 ps, 0 |
| tx_data_o, tx_strobe_t_o, tx_strobe_c_o | tx_clk | | 150 ps, 0 |
| rx_data_i | rx_clk | 150 ps, 20 ps | |
| rx_word_o, rx_valid_o | rx_word_clk | | 300 ps, 0 |

The serial bytes go to the 8:4 latch muxes and come from the 1:4 demux flops a short wire away, so 150 ps of the 500 ps byte period is left outside, and the words leave the same 30 % of the word period to the core. Inputs are driven by BUFx4 and outputs load 4 fF. Once the tree is built every port budget counts from the mean clock arrival at the registers of its clock (at_mean_arrival from the sign-off package's SDC helper), and from the clock itself before that. flow/report.tcl runs check_setup, and any finding other than unconstrained endpoints (an unclocked register, a missing input delay, a loop) stops the bench. The count of unconstrained endpoints is printed.

## Results

In the clean CI run of 9ef57e1 (2026-12-21) the flow bench printed a setup slack of +55.6 ps at slow and +243.1 ps at fast, a hold slack of +17.3 ps at slow and +9.8 ps at fast, 0 route violations, 0 unconstrained endpoints and 24,113 instances after placement. Its setup estimates after global routing were +26.4 ps at slow and +235.5 ps at fast. It took 1,642 s wall and 5,248 CPU s on six threads: synthesis 57 s, floorplan 50 s, placement 306 s, clock tree 72 s, global routing 96 s, its check 22 s, detailed routing 1,015 s and the report 25 s. Signoff started it 11 minutes into the run, and the other benches had all ended 34 minutes in, so its routing had most of the machine from then on. On two threads in the clean CI run of ecca9b8 the same block, with the same figures, took 3,373 s wall and 5,526 CPU s. Before it, the settings were measured in whole runs outside the bench, on a shared machine at a load of about 3 to 4, with two threads:

| Figure | Unpadded (run of d9a791e) | Padded (the committed settings) | With the planted fault, unpadded | Row |
|---|---|---|---|---|
| worst setup slack, slow | +52.1 ps | +55.6 ps | -125.3 ps | at least 0 |
| worst hold slack, slow | +21.1 ps | +17.3 ps | +20.0 ps | at least 0 |
| worst setup slack, fast | +243.7 ps | +243.1 ps | +241.6 ps | at least 0 |
| worst hold slack, fast | +10.4 ps | +9.9 ps | +11.6 ps | at least 0 |
| route violations | 0 | 0 | 0 | 0 |
| unconstrained endpoints | 0 | 0 | 0 | |
| instances after placement | 23,596 | 24,113 | 23,372 | |
| wall, CPU | 55 min, 103 CPU min | about 37 min | 48 min, 91 CPU min | |

With the padded settings, detailed routing left 4,346, 257, 76, 1, 1 and 0 violations after its six passes. The first two passes route every net at 24 to 29 CPU minutes each, which is in line with the stock flow's own ASAP7 reference design of our size, so the bench takes more than the 15 minutes it may take (signoff/pending). A higher utilization, a larger global-routing layer adjustment on M2 and M3 and more threads were measured on 2026-12-21 (doc/failures/flow-run-time.md). Only the threads saved wall time (four of them a third, for a quarter more CPU), and the bench now runs on six, because in CI it starts late and ends last.

Setup estimates after global routing and the slack after routing, slow corner: +26.4 and +55.6 ps for the committed settings (clean CI run of ecca9b8, and the same again in a rerun of its flow files on 2026-12-21), +44.9 and +69.4 ps at 50 % utilization (same day). Routing thus gave back 24.5 to 29.2 ps, and the bench allows 50.

## Planted fault

tests/faults/flow_single_corner.patch leaves the corner settings out of flow/config.mk, a slip that the platform does not warn about. The flow then synthesises and repairs at the platform's default corner, the fast Liberty, while flow/grt_check.tcl and flow/report.tcl still time the block at both corners. Its [[fault]] entry names flow_setup_slow. The patched copy of the flow files of b73b718, with the bound above, stopped after global routing on 2026-12-21 with a slow setup estimate of -140.7 ps (+238.7 ps fast) and printed setup_slack_slow_ps = -90.7, in 371 s wall and 578 CPU s on four threads, against +26.4 ps for the clean block. In the clean CI run of 9ef57e1 the fault's run printed the same -90.7 ps, in 550 CPU s, and signoff counted the fault as caught. Routed to the end (d9a791e, unpadded) the same slip gave -125.3 ps against +52.1 ps for the clean flow.
