# Logic

brolane_logic is the SystemVerilog around the lane, at full width: eight DQ lanes, DBI and the strobe pair. It holds both ends of the link, as a test chip would. The transmit side makes words (PRBS7, PRBS31, the alignment word or user data), encodes them with DBI-AC and serializes each lane 16:8 into bytes for the transistor 8:4 stage. The receive side takes the bytes of the 1:4 demuxes, deserializes them 8:16 with a bit slip, decodes DBI-AC and checks the PRBS. A sequencer on pclk brings the link up: reset, ZQ calibration, strobe training, word alignment and a PRBS check. An APB register block controls it and reports codes, windows, error counts and status.

The RTL is in rtl/, one module a file, with the shared widths and codes in brolane_pkg (LANES = 9, 80 delay codes, 6-bit dtrim, 6-bit ZQ codes, 8-bit comparator trim, which matches zq_comparator). Yosys reads it with `read_slang` and synthesises it without latches (`synth -top brolane_logic` gives 29,818 generic cells and 5,985 flops, every flop with an asynchronous reset). `read_verilog -sv` does not accept the package import in the module headers, so the flow must use `read_slang`.

## Clocks and crossings

| Clock | Rate | Source | Domain |
|---|---|---|---|
| pclk_i | 250 MHz | system | registers, sequencer, ZQ calibration, training |
| tx_clk_i | 2 GHz | TX bench clock | word sources, encoder, serializer, strobe words |
| rx_clk_i | 2 GHz | ph1 of rx_div4 | deserializer, alignment, decoder, checkers, training measurement |

rx_clk is asynchronous to tx_clk and stops whenever the strobe stops, so every crossing is either a two-flop synchroniser or a continuous request and acknowledge handshake (brolane_sync_bus), which never tears a bus. Each fast domain has its own reset synchroniser (asserted asynchronously, released on its own clock). The training fail bits and the aligned mask cross without a synchroniser of their own, because they are stable long before the acknowledge toggle that announces them.

## Ports

| Port | Dir | Width | Clock | Function |
|---|---|---|---|---|
| pclk_i, tx_clk_i, rx_clk_i | in | 1 | | clocks |
| rst_ni | in | 1 | async | reset, active low |
| psel_i, penable_i, pwrite_i, paddr_i, pwdata_i | in | 1, 1, 1, 8, 32 | pclk | APB |
| prdata_o, pready_o, pslverr_o | out | 32, 1, 1 | pclk | APB (pready is always high, pslverr flags an unmapped address) |
| tx_word_i | in | 8 x 16 | tx_clk | user words, lane l in bits 16l to 16l+15, taken while tx_ready_o is high |
| tx_ready_o | out | 1 | tx_clk | high on every other cycle |
| tx_data_o | out | 9 x 8 | tx_clk | serial bytes, lane l (DQ0..DQ7, DBI) in bits 8l to 8l+7, bit 0 sent first |
| tx_strobe_t_o, tx_strobe_c_o | out | 8 | tx_clk | 0x55 and 0xAA once running, so strobe_c rises one UI after strobe_t; 0 while idle |
| rx_data_i | in | 9 x 8 | rx_clk | received bytes, bit 0 first; even bits from the odd (ck_b) sampler, odd bits from the even (ck) sampler |
| rx_word_o, rx_valid_o | out | 8 x 16, 1 | rx_clk | decoded words after the sequence |
| rx_rst_o | out | 1 | pclk | reset of the strobe and data front ends and of rx_div4 |
| delay_code_o, delay_en_o | out | 7, 79 | pclk | strobe delay code and its thermometer (en k is high when the code is above k) |
| dtrim_o | out | 6 | pclk | duty trim of rx_strobe_merge, 32 in the middle |
| drv_pu_code_o, drv_pd_code_o | out | 6 | pclk | driver codes, changed only while the lanes are idle |
| zq_cmp_short_o, zq_cmp_sel_o, zq_cmp_clk_o, zq_cmp_i | | 1 | pclk | ZQ comparator (see below) |
| zq_os_code_o, zq_pu_code_o, zq_pd_code_o | out | 8, 6, 6 | pclk | comparator trim and replica codes |

## Registers

Word addresses on the APB. Every register resets to the value given, and a write to a read-only register is ignored.

| Address | Name | Access | Fields | Reset |
|---|---|---|---|---|
| 0x00 | CTRL | RW | 0 start (self-clearing), 1 ZQ override, 2 delay override, 3 DBI enable, 4 PRBS31, 5 trim the even sampler (0: the odd one), 6 clear counters (self-clearing), 7 user data after the sequence | 0x08 |
| 0x04 | STATUS | RO | 1:0 state (0 idle, 1 busy, 2 done, 3 error), 4:2 step, 7:5 cause, 10:8 ZQ error bits | 0 |
| 0x08 | ZQ | RO | 5:0 driver pull-up code, 13:8 driver pull-down code, 23:16 comparator trim | 0x00802020 |
| 0x0C | ZQ_OVERRIDE | RW | 5:0 pull-up code, 13:8 pull-down code | 0x2020 |
| 0x10 | DELAY | RO | 6:0 delay code, 13:8 dtrim | 0x2000 |
| 0x14 | DELAY_OVERRIDE | RW | 6:0 delay code, 13:8 dtrim | 0x2000 |
| 0x18 | LANES | RO | 8:0 lanes flagged for want of a window, 24:16 lanes aligned | 0 |
| 0x1C | OFFSETS | RO | 15:0 and 31:16, trimmed minus untrimmed window centre in half codes before and after the trim (signed) | 0 |
| 0x20 | WORDS | RO | words checked since the last clear | 0 |
| 0x24 to 0x3C | TIMEOUT0..6 | RW | 15:0 time-out of each step in units of 16 pclk cycles | 64, 32, 32, 32, 1024, 64, 128 |
| 0x40 to 0x60 | WINDOW0..8 | RO | 6:0 even first code, 7 even valid, 14:8 even last code, 22:16 odd first code, 23 odd valid, 30:24 odd last code | 0 |
| 0x80 to 0x9C | ERRORS0..7 | RO | PRBS errors of DQ0..DQ7 since the last clear, saturating | 0 |

Steps are numbered 0 reset, 1 auto-zero, 2 pull-up search, 3 pull-down search, 4 training, 5 alignment and 6 PRBS check. Causes are 0 none, 1 time-out, 2 calibration (a search ended at an end of its range), 3 a lane flagged, 4 no common window, 5 PRBS errors.

## Sequence

Writing start to CTRL runs the steps below in order. Each step has its own time-out, counted in pclk cycles from the step's first cycle, and a step that overruns ends the sequence with cause 1 and its own step number. The lanes stay idle (all zeros) until training starts, so the driver codes only change while nothing is sent, and every change restarts the PRBS checkers, which then ignore 32 words.

| Step | What happens | Ends when |
|---|---|---|
| reset | rx_rst_o high and the strobe off for 16 cycles, then rx_rst_o low and the strobe on after 8 tx_clk cycles (64 UI) of zeros | rx_clk has been seen running |
| auto-zero, pull-up, pull-down | brolane_zq_cal, or the override codes when ZQ override is set | the searches end; an end of range stops the sequence with cause 2 |
| training | brolane_strobe_train on PRBS7 in every lane, or a walk to the override code and dtrim when delay override is set | the code sits at the centre of the common window |
| alignment | every unflagged lane slips until it has seen the alignment word (0x0F35) four times in a row | all unflagged lanes lock |
| PRBS check | PRBS7 (or PRBS31) through DBI-AC (unless the DBI lane is flagged), checked after the 32-word hold-off | 256 words are checked; any error gives cause 5 |

A flagged lane does not stop the sequence. The other lanes are trained, aligned and checked, and the sequence then ends in the error state with cause 3 and step 4.

## ZQ calibration

brolane_zq_cal first shorts the comparator inputs at VDDQ/2 (cmp_short_o) and searches the trim code os_code, then searches pu_code with the comparator on the RZQ node (cmp_sel_o low), then pd_code on the replica midpoint (cmp_sel_o high) with pu_code held at its result. Each search probes code 0 and then runs a successive approximation for the first code at which the comparator turns, from 0 to 1 for os_code and pu_code, and from 1 to 0 for pd_code. A turn already at code 0, a turn only at the last code or no turn at all is an end of the range: the search sets its error bit, stops the calibration, and the driver codes keep their old values. RZQ open pins the RZQ node at VDDQ and RZQ shorted pins it at ground, so both end the pull-up search with error bit 1.

Every decision settles the codes for SETTLE_CYCLES (16) cycles, gives one pulse on cmp_clk_o and reads cmp_i through a two-flop synchroniser two cycles after the pulse, so the comparator has 8 ns to resolve. A calibration takes 23 decisions of 22 cycles each, about 2 us.

## Training

brolane_strobe_train sweeps the delay code over all 80 codes three times. At each code it waits 4 pclk cycles and asks the receive side for a measurement: every sampler's stream is checked on its own as PRBS7 over 16 rx_clk cycles (64 bits a sampler). This needs no word alignment, because every other bit of an m-sequence is the same m-sequence. A sampler passes a code when it sees no error. The code and the trim move one step at a time, at least 2 pclk cycles (64 strobe cycles) apart, and the sweeps run up, down and up again, so the code never jumps.

After each sweep the windows are analysed. A window is a run of passing codes, and a run that touches code 0 or code 79 is never used, because its centre is unknown. For every lane and sampler the widest run is kept, and a lane without one on either sampler is flagged and left out. Then we look for the run of the trimmed sampler, common to the unflagged lanes, that lies nearest to a common run of the untrimmed sampler. The duty error is well under half a UI, so that pair is one eye seen by both samplers, and the distance between their centres is the duty error in delay codes.

The first sweep runs at dtrim 32 and the second at dtrim 48 or 16, moving the trimmed sampler towards the other. From the two distances the logic takes the slope of the distance against dtrim and picks the dtrim from 0 to 63 that brings it closest to zero. The third sweep runs at that dtrim and gives the reported windows, and the code then walks to the centre of the widest run that every unflagged lane passes on both samplers (the lower code of the two when the run has an even length).

For example at ss in the bench the centres started 10 half codes apart (about 17 ps), the trim went from 32 to 12, the distance after the trim was 0, and the code walked to 60, the centre of the common window from 57 to 63.

## Words, DBI-AC and PRBS

The transmit side advances a word on every other tx_clk edge and sends its low byte first. DBI-AC is applied per unit interval across DQ0..DQ7: a byte that would toggle more than four DQ lines against the byte sent before it is sent inverted, with DBI high. The decoder inverts every unit interval received with DBI high. Training and alignment words bypass the encoder, and the DBI lane then carries its own PRBS7 or the alignment word.

The deserializer keeps the last six bytes of every lane and takes a word at a bit offset from 0 to 31. Alignment slips the offset one bit at a time within 0 to 15. A lane that locks near offset 0 while another locks near 15 is moved up by one word (16 bits), so every lane delivers the same word when the lane skew is under four bits.

The PRBS checkers load their state from the received stream during the hold-off and then run their own generator, so every wrong bit is counted once. PRBS7 is x^7 + x^6 + 1 and PRBS31 is x^31 + x^28 + 1.

## Bench

tb/run.py is the logic bench (`signoff sim signoff/brolane.toml logic --corner tt`, or `make logic`). It runs the cocotb tests in tb/test_logic.py and tb/test_dbi.py in Icarus and the reset test tb/reset_test.sv, and prints `failures`, `tests_run` and `reset_unknown_outputs`. A build that fails, a simulation that stops without its results file or a reset test that does not finish ends the bench with exit 1.

tb/tb_brolane.sv wraps brolane_logic with its three clocks and a lane model. TX bytes are looped back to the receive side with a lane delay of 0 to 2 bits, and rx_clk keeps a fixed phase to tx_clk and only runs while the strobe runs and rx_rst_o is low. A pass table, written by the cocotb bench from the corner's parameter file, says for every delay code and dtrim which samplers pass, and a failing sampler returns every one of its bits inverted. The comparator is answered in Python from the replica tables, VDDQ, RZQ, the comparator offset and its trim table. Until the model bench writes corner files from block simulations, the bench reads the hand-written test inputs in tests/cases/ (written by tests/cases/make_corners.py), which say so in their source field.

| Test | Checks |
|---|---|
| corner_tt, _ss, _ff, _skew_vdd_high, _skew_vdd_low | the whole sequence ends done; ZQ codes equal the model's search; every window equals the model's at the trained dtrim; the code is the centre of the model's common window; the trained dtrim leaves the even and odd centres within one delay step of the best dtrim |
| rzq_open, rzq_shorted | error, cause calibration, step pull-up, ZQ error bit 1, driver codes unchanged |
| comparator_offset_plus_3sigma, _minus_3sigma | offset of +64 and -64 mV: codes equal the model's, residual offset within 1.5 mV |
| lane_without_eye | DQ5 has eye width 0: it is flagged, the other lanes are trained and aligned, the status is error with cause lane flagged |
| timeout_reset ... timeout_check | the time-out of one step set to 1 (16 pclk cycles, shorter than the step) ends the sequence in that step with cause time-out |
| timeout_strobe_lost | rx_clk stopped: the reset step times out at its default limit |
| prbs7_counts_injected_errors, prbs31_counts_injected_errors | 60 single-bit errors injected on random DQ lanes after DBI-AC: each lane counts exactly its own |
| delay_override_walk | the code walks to 79 and back to 3 in 155 steps |
| register_reset_and_access | reset value of every register, read and write of every RW field, read-only registers, pslverr on unmapped addresses |
| dbi_encoder_random_words, dbi_decoder_random_words | 400 random words of mixed density each way: the encoder equals a reference and never toggles more than four DQ lines, the decoder restores every word |

Every test on tb_brolane also watches the delay code and dtrim: a code or trim change larger than one step, or two code steps less than 8 strobe cycles (1 ns) apart, fails the test. Seeds are fixed (cocotb seed 1, and seeds 7, 11 and 13 for the injected errors and the DBI words).

The model bench calls tb/train.py. `train(params_path, pu_code, pd_code, workdir)` runs the sequence with the ZQ codes loaded through ZQ_OVERRIDE and returns the trained code, dtrim, the windows of both samplers and the status, in about 12 CPU s. `calibrate(params_path, workdir)` runs the ZQ calibration alone on the file's replica and comparator tables, in about 2 CPU s.

## Results

From `signoff sim signoff/brolane.toml logic --corner tt` on 2026-12-20 at 10:05 UTC, after the change to a 6-bit dtrim: 24 tests run, 0 failures, 0 unknown outputs after reset, 90.0 CPU s on a shared machine. The corner cases, on the hand-written corner files, are below. The centre gap is the distance between the even and odd sampling instants, each against its own eye centre, at the trained code and dtrim, computed from the corner file, beside the smallest gap any dtrim could give. Every code step in these runs came at least 8 ns (64 strobe cycles) after the one before. The files put the odd sampler 18 ps late at ss and 15 ps early at skew_vdd_low, which a 5-bit trim could not have taken back.

The logic was later pipelined for 2 GHz (note "Logic flow"), and the same bench then took 500 CPU s in the clean CI run on 998e38b, with each corner case at 62 to 79 s against 10 to 15 s before, and still 0 failures. Run again with the training's nearest-run search put back as the scan it replaced, it took 474 CPU s, so the cost comes from the other pipelined blocks. Timing tb/train.py's training on tests/cases/corner_tt.json with one block at a time put back (2026-12-20) gave 61.5 CPU s for the present logic, 28.0 s with the old brolane_tx and 48.3 s with the old PRBS checker. The TX now passes every word through the five-stage DBI-AC encoder, training words included, where the old TX bypassed it outside mission modes, so the encoder toggles all through training. The training in the model chain took 53 to 67 CPU s a corner in the clean run, against about 10 s before. Bypassing the encoder again outside mission modes, with its own five-stage delay for the raw words, is the next step; it is not built.

| Corner | os, pu, pd | centre distance before and after trim (half codes) | dtrim | centre gap, best (ps) | common window | delay code |
|---|---|---|---|---|---|---|
| tt | 129, 32, 34 | -3, 0 | 28 | 0.20, 0.20 | 1 to 14 | 7 |
| ss | 129, 56, 59 | -10, 0 | 12 | 0.00, 0.00 | 57 to 63 | 60 |
| ff | 129, 16, 16 | 4, 0 | 37 | 0.60, 0.08 | 39 to 62 | 50 |
| skew_vdd_high | 129, 28, 30 | -4, 0 | 24 | 0.56, 0.26 | 3 to 12 | 7 |
| skew_vdd_low | 129, 36, 35 | 14, 1 | 49 | 0.55, 0.30 | 30 to 42 | 36 |

With the comparator offset at +64 and -64 mV the trim code was 12 and 245, with residuals of 0.20 and 0.35 mV, and the driver codes were those of the zero-offset case. The planted fault tests/faults/train_code_jump.patch (the trained code written in one step), applied to a copy of the tree and run with `python3 tb/run.py` on 2026-12-20, fails 6 of the 24 tests: the five corner cases and the lane without an eye.

## Caveats

The corner files are hand-written test inputs with plausible figures, not block simulations, so the codes above say nothing about the transistors. The time-out tests shorten one limit at a time, so they show that each step's own counter and limit are wired to it, but they do not exercise the default limits, except for the reset step with rx_clk stopped. A measurement of 64 bits per sampler is enough against the bench's lane, where a failing sampler is wrong on every bit; on silicon the window edges would need a longer count. The reported window of a lane is its widest run, so two lanes with eyes of equal width may report runs one UI apart, while the common window is always taken from the pass maps.
