# Logic

brolane_logic is the SystemVerilog around the lane, at full width: eight DQ lanes, DBI and the strobe pair. It holds both ends of the link, as a test chip would. The transmit side makes words (PRBS7, PRBS31, the alignment word or user data), encodes them with DBI-AC and serializes each lane 16:8 into bytes for the transistor 8:4 stage. The receive side takes the bytes of the 1:4 demuxes, deserializes them 8:16 with a bit slip, decodes DBI-AC and checks the PRBS. A sequencer on pclk brings the link up: reset, ZQ calibration, strobe training, word alignment and a PRBS check. Once the link is up, a retrain timer can keep the strobe centred as the supply and temperature drift. An APB register block controls it and reports codes, windows, error counts and status.

The RTL is in rtl/, one module a file, with the shared widths and codes in brolane_pkg (LANES = 9, 80 delay codes, 6-bit dtrim with 32 for no trim, 6-bit ZQ codes, 8-bit comparator trim, which matches zq_comparator). Yosys reads it with `read_slang` (`read_verilog -sv` does not accept the package import in the module headers). `synth -top brolane_logic` gives 15,962 generic cells and 3,820 flops, 1,199 of them with an asynchronous reset, and no latches (Yosys on commit 664384a).

## Clocks and crossings

| Clock | Rate | Source | Domain |
|---|---|---|---|
| pclk_i | 250 MHz | system | registers, sequencer, ZQ calibration, training |
| tx_word_clk_i | 1 GHz | TX clock source, rising with every other rising edge of tx_clk_i | word sources, DBI-AC encoder, word register |
| tx_clk_i | 2 GHz | TX clock source | byte select and byte register, strobe bytes |
| rx_word_clk_i | 1 GHz | strobe divider, rising with every other rising edge of rx_clk_i | deserializer history and bit slip, alignment, decoder, checkers and counters, training measurement |
| rx_clk_i | 2 GHz | ph1 of rx_div4 | byte register and the byte before it |

Everything that handles whole words runs on the 1 GHz word clocks. Only the byte stages run at 2 GHz, and the paths between a byte clock and its word clock are ordinary synchronous paths of 500 ps. The TX byte select needs to know which half of the word period it is in. It takes that from three toggle flops on the word clock, each sampled by a tx_clk flop and compared with it, so no clock is used as data and no register with hundreds of loads toggles at 2 GHz. On the receive side every rx_word_clk edge takes the byte register and the byte before it into the word history.

The receive pair is asynchronous to the transmit pair and stops whenever the strobe stops, so every crossing to or from pclk is either a two-flop synchroniser or a continuous request and acknowledge handshake (brolane_sync_bus), which never tears a bus. Each of the four fast domains has its own reset synchroniser (asserted asynchronously, released on its own clock). The training fail bits and the aligned mask cross without a synchroniser of their own, because they are stable long before the acknowledge toggle that announces them.

Asynchronous reset is kept on control state, codes and the flops that drive outputs. Data pipelines (encoder stages, byte and word registers, the RX history, checker state) have none and are loaded, flushed or gated by a valid bit before they are read, so every output is still defined after reset. On ASAP7 a reset flop also costs a tie cell for its set pin, which is why the first pass, with all 7,014 flops reset, needed about 6,000 tie cells.

## Ports

| Port | Dir | Width | Clock | Function |
|---|---|---|---|---|
| pclk_i, tx_clk_i, tx_word_clk_i, rx_clk_i, rx_word_clk_i | in | 1 | | clocks |
| rst_ni | in | 1 | async | reset, active low |
| psel_i, penable_i, pwrite_i, paddr_i, pwdata_i | in | 1, 1, 1, 8, 32 | pclk | APB |
| prdata_o, pready_o, pslverr_o | out | 32, 1, 1 | pclk | APB (pready is always high, pslverr flags an unmapped address) |
| tx_word_i | in | 8 x 16 | tx_word_clk | user words, lane l in bits 16l to 16l+15, taken on every word clock edge while tx_ready_o is high |
| tx_ready_o | out | 1 | tx_word_clk | high while the TX sends user words |
| tx_data_o | out | 9 x 8 | tx_clk | serial bytes, lane l (DQ0..DQ7, DBI) in bits 8l to 8l+7, bit 0 sent first, low byte of a word first |
| tx_strobe_t_o, tx_strobe_c_o | out | 8 | tx_clk | 0x55 and 0xAA once running, so strobe_c rises one UI after strobe_t; 0 while idle |
| rx_data_i | in | 9 x 8 | rx_clk | received bytes, bit 0 first; even bits from the odd (ck_b) sampler, odd bits from the even (ck) sampler |
| rx_word_o, rx_valid_o | out | 8 x 16, 1 | rx_word_clk | decoded words; valid on every word once the sequence checks or delivers data |
| rx_rst_o | out | 1 | pclk | reset of the strobe and data front ends and of rx_div4 |
| delay_code_o, delay_en_o | out | 7, 79 | pclk | strobe delay code and its thermometer (en k is high when the code is above k) |
| dtrim_o | out | 6 | pclk | duty trim of rx_strobe_merge, 32 in the middle |
| drv_pu_code_o, drv_pd_code_o | out | 6 | pclk | driver codes, changed only while the lanes are idle |
| zq_cmp_short_o, zq_cmp_sel_o, zq_cmp_clk_o, zq_cmp_i | | 1 | pclk | ZQ comparator (see below) |
| zq_os_code_o, zq_pu_code_o, zq_pd_code_o | out | 8, 6, 6 | pclk | comparator trim and replica codes |

## Registers

Word addresses on the APB. Read data is registered in the setup phase and valid in the access phase. Every register resets to the value given, and a write to a read-only register is ignored.

| Address | Name | Access | Fields | Reset |
|---|---|---|---|---|
| 0x00 | CTRL | RW | 0 start (self-clearing), 1 ZQ override, 2 delay override, 3 DBI enable, 4 PRBS31, 5 trim the even sampler (0: the odd one), 6 clear counters (self-clearing), 7 user data after the sequence | 0x08 |
| 0x04 | STATUS | RO | 1:0 state (0 idle, 1 busy, 2 done, 3 error), 4:2 step, 7:5 cause, 10:8 ZQ error bits, 11 retrain running, 12 retrain error (cleared by a start), 23:16 retrains since the last start | 0 |
| 0x08 | ZQ | RO | 5:0 driver pull-up code, 13:8 driver pull-down code, 23:16 comparator trim | 0x00802020 |
| 0x0C | ZQ_OVERRIDE | RW | 5:0 pull-up code, 13:8 pull-down code | 0x2020 |
| 0x10 | DELAY | RO | 6:0 delay code, 13:8 dtrim | 0x2000 |
| 0x14 | DELAY_OVERRIDE | RW | 6:0 delay code, 13:8 dtrim | 0x2000 |
| 0x18 | LANES | RO | 8:0 lanes flagged for want of a window, 24:16 lanes aligned | 0 |
| 0x1C | TRIM_EDGES | RO | 5:0 and 13:8, the trims at which the trimmed sampler's window reached the lower and the upper edge code of the untrimmed window | 0 |
| 0x20 | WORDS | RO | words checked since the last clear | 0 |
| 0x24 to 0x3C | TIMEOUT0..6 | RW | 15:0 time-out of each step in units of 16 pclk cycles | 64, 32, 32, 32, 1024, 64, 128 |
| 0x40 to 0x60 | WINDOW0..8 | RO | each lane's passing runs that hold the trained code (or a retrain's starting code), clipped to 0 to 79: 6:0 even first code, 7 even valid, 14:8 even last code, 22:16 odd first code, 23 odd valid, 30:24 odd last code | 0 |
| 0x80 to 0x9C | ERRORS0..7 | RO | PRBS errors of DQ0..DQ7 since the last clear, saturating | 0 |
| 0xA4 | RETRAIN | RW | retrain interval in pclk cycles, 0 turns the tracking mode off | 0 |

Steps are numbered 0 reset, 1 auto-zero, 2 pull-up search, 3 pull-down search, 4 training, 5 alignment and 6 PRBS check. Causes are 0 none, 1 time-out, 2 calibration (a search ended at an end of its range), 3 a lane flagged, 4 no common window, 5 PRBS errors.

## Sequence

Writing start to CTRL runs the steps below in order. Each step has its own time-out, counted in pclk cycles from the step's first cycle, and a step that overruns ends the sequence with cause 1 and its own step number. The lanes stay idle (all zeros) until training starts, so the driver codes only change while nothing is sent, and every change restarts the PRBS checkers, which then ignore 32 words.

| Step | What happens | Ends when |
|---|---|---|
| reset | rx_rst_o high and the strobe off for 16 cycles, then rx_rst_o low and the strobe on after 8 tx_clk cycles (64 UI) of zeros | the receive clocks have been seen running |
| auto-zero, pull-up, pull-down | brolane_zq_cal, or the override codes when ZQ override is set | the searches end; an end of range stops the sequence with cause 2 |
| training | brolane_strobe_train on PRBS7 in every lane, or a walk to the override code and dtrim when delay override is set | the code sits at the centre of the common window |
| alignment | every unflagged lane slips until it has seen the alignment word (0x0F35) four times in a row | all unflagged lanes lock |
| PRBS check | PRBS7 (or PRBS31) through DBI-AC (unless the DBI lane is flagged), checked after the 32-word hold-off | 256 words are checked; any error gives cause 5 |

A flagged lane does not stop the sequence. The other lanes are trained, aligned and checked, and the sequence then ends in the error state with cause 3 and step 4.

## ZQ calibration

brolane_zq_cal first shorts the comparator inputs at VDDQ/2 (cmp_short_o) and searches the trim code os_code, then searches pu_code with the comparator on the RZQ node (cmp_sel_o low), then pd_code on the replica midpoint (cmp_sel_o high) with pu_code held at its result. Each search probes code 0 and then runs a successive approximation for the first code at which the comparator turns, from 0 to 1 for os_code and pu_code, and from 1 to 0 for pd_code. A turn already at code 0, a turn only at the last code or no turn at all is an end of the range: the search sets its error bit, stops the calibration, and the driver codes keep their old values. RZQ open pins the RZQ node at VDDQ and RZQ shorted pins it at ground, so both end the pull-up search with error bit 1.

Every decision settles the codes for SETTLE_CYCLES (16) cycles, gives one pulse on cmp_clk_o and reads cmp_i through a two-flop synchroniser two cycles after the pulse, so the comparator has 8 ns to resolve. A calibration takes 23 decisions of 22 cycles each, about 2 us.

## Training

Training asks the receive side for one measurement at a time: every sampler's stream is checked on its own as PRBS7 over 8 words (64 bits a sampler), which needs no word alignment, because every other bit of an m-sequence is the same m-sequence. A sampler passes a code when it sees no error. The code and the trim move one step at a time, at least 2 pclk cycles (64 strobe cycles) apart, so the strobe never loses a pulse. Training keeps no map of passing codes. For each lane and sampler it follows the current passing run and the run it keeps as each result arrives, and for the common window it does the same on the AND of the unflagged lanes' pass bits. A run that touches code 0 or code 79 is never used, because its centre is unknown.

A training runs in four phases.

1. The code walks up to 79 and then sweeps down to 0 at dtrim 32. The common run of the untrimmed sampler that is kept is the lowest one whose width is within one code of the widest, because a code high in the line drifts nearly as much as the whole strobe path does. A lane that never closes a run on either sampler is flagged and left out, and the sweep runs once more without it.
2. At the kept run's first code the trim steps from 32 until the trimmed sampler starts to pass. That is the trim at which its window reaches the untrimmed window's lower edge.
3. At the kept run's last code the trim steps on until the trimmed sampler stops passing, which gives the upper edge.
4. dtrim is set halfway between the two edge trims (rounded down). The code then walks out from the run's centre, up and then down, until the common window of both samplers and every lane's own run have closed on each side, and moves to the common window's centre (the lower code of the two on an even length).

Because the edges of the untrimmed window are found by stepping the trim at fixed codes, the trimmed window's centre lands within one trim step of the centre that the untrimmed edge codes give. The untrimmed edges themselves are only known to one delay code, so the duty error that remains is at most one trim step plus half a delay step. For an eye centred on a code that is one trim step (the odd_window_half_code_late case), and for one that sits a quarter code off the grid it was 1.11 ps in a design run of the bench.

For example, on the ss corner file of the model run of 2026-12-20 22:33 UTC (doc/training_trace.png), the sweep at dtrim 32 found untrimmed runs at codes 23 to 30 and 51 to 58, and the lower one was kept. The trim edges came out at 25 and 27, dtrim at 26, and the code walked out to the common window 23 to 30 and settled at 26. A training takes 100 to 123 measurements, against about 240 for the three sweeps of the first logic, and about 9.6 us of simulated time at tt.

## Tracking mode

With RETRAIN set, the sequencer starts a retrain every RETRAIN pclk cycles while the sequence rests in the done state and delay override is off, as memory PHYs retrain in refresh windows. Software must keep the lanes free of user data for its duration. The sequencer switches the TX to training words with DBI off and the checkers held, waits 8 cycles and starts the retrain. A retrain walks out from the present code at the present dtrim, one code at a time and at least 8 strobe cycles apart, until the window that holds the present code closes on each side, and recentres on it. It keeps the ZQ codes, the trim, the flags and the word alignment. A full training anywhere in the line could land one UI away, which would swap the even and odd samplers and shift every word by a bit while reporting success, so a retrain never leaves its window.

If the present code fails, or the window reaches code 0 or code 79, the code walks back to where it was and the retrain error flag (STATUS bit 12) is set. A retrain that overruns the training time-out is treated the same way. After either, software runs the full sequence again with word alignment. When the retrain ends, the sequencer restores PRBS or user data and DBI and restarts the checkers (a 32-word hold-off, with the counts kept). In the bench a retrain after the eye moved 5 ps at the ss model parameters took 189 pclk cycles (0.76 us, 11 measurements, code 23 to 26), one whose window ran into code 0 took 153 cycles, and one on a closed eye 33 cycles.

## Words, DBI-AC and PRBS

The transmit side takes a word on every tx_word_clk edge. Its source is a 2:1 select between the PRBS generators and user data, with the alignment word beside them, behind registered mode decodes. The PRBS generators have no reset; they load their seed on every word cycle while they are not running, so each training or PRBS run starts from the seed, and the receive checkers resynchronise during their hold-off. DBI-AC is applied per unit interval across DQ0..DQ7: a byte that would toggle more than four DQ lines against the byte sent before it is sent inverted, with DBI high. The encoder has two word-clock stages after its input register (toggle counts and votes, then the prefix of the votes and the choice with the DBI bit last sent). Outside the PRBS and user modes with DBI on, its votes are held at zero, so words pass unchanged through the same registers with the same latency and the encoder does not toggle. A word taken at word edge k reaches the word register at k+2, and its low and high bytes are on tx_data_o 5 and 6 tx_clk cycles after edge k. The decoder inverts every unit interval received with DBI high.

The receive side keeps the newest word and 23 older bits of every lane and takes its word at a slip of 0 to 15 bits, or, for a lane moved up one word, at 0 to 7. Alignment slips a lane at most once in four words, a lane that matches compares every word, and four matches in a row lock it. A lane that locks near slip 0 while another locks near 15 is moved up by one word, so every lane delivers the same word when the lane skew is under four bits.

The PRBS checkers load their state from the received stream during the hold-off and then run their own generator, so every wrong bit is counted once. They count the wrong bits of a word in two halves and add them into the saturating 32-bit count on the next word, so the count lags the stream by one word, and the word counter lags with it. PRBS7 is x^7 + x^6 + 1 and PRBS31 is x^31 + x^28 + 1.

## Bench

tb/run.py is the logic bench (`signoff sim signoff/brolane.toml logic --corner tt`, or `make logic`). It runs the cocotb tests in tb/test_logic.py and tb/test_dbi.py in Icarus and the reset test tb/reset_test.sv, and prints `failures`, `tests_run` and `reset_unknown_outputs`. A build that fails, a simulation that stops without its results file or a reset test that does not finish ends the bench with exit 1.

tb/tb_brolane.sv wraps brolane_logic with its five clocks and a lane model. The word clocks are divided from the byte clocks with blocking assignments, so that flops on both clocks see each other's old values in the same step, as a divider's do. TX bytes are looped back to the receive side with a lane delay of 0 to 3 bits, and rx_clk keeps a fixed phase to tx_clk and only runs while the strobe runs and rx_rst_o is low. A pass table, written by the cocotb bench from a corner's parameter file, says for every delay code and dtrim which samplers pass, and a failing sampler returns every one of its bits inverted. The comparator is answered in Python from the replica tables, VDDQ, RZQ, the comparator offset and its trim table. tb/logic_bench.py holds the register map and the bench driver, which both the tests and the training entry use, and tb/lane_model.py replays the training on the pass table so that each result can be checked code for code.

The five corner cases read the corner files in model/corners/, which `make corners` writes from the model bench at each corner and which name their run. The model bench itself runs the same training on the file it has just written and holds it to the same checks (see Model chain below). Hand-written parameters remain only where no corner gives the case: the retrain whose window runs into code 0 uses tests/cases/corner_ss.json, and the RZQ, comparator-offset and dead-lane cases change one figure of the tt corner file in the bench.

| Test | Checks |
|---|---|
| corner_tt, _ss, _ff, _skew_vdd_high, _skew_vdd_low | the whole sequence ends done; ZQ codes equal the model's search; code, dtrim, trim edges and windows equal the replay; the code is the centre of a whole common window inside the lowest untrimmed run within one code of the widest; the trimmed window's centre lies within one trim step of the untrimmed edge codes' centre |
| rzq_open, rzq_shorted | error, cause calibration, step pull-up, ZQ error bit 1, driver codes unchanged |
| comparator_offset_plus_3sigma, _minus_3sigma | offset of +64 and -64 mV: codes equal the model's, residual offset within 1.5 mV |
| lane_without_eye | DQ5 has eye width 0: it is flagged, the other lanes are trained and aligned, the status is error with cause lane flagged |
| timeout_reset ... timeout_check | the time-out of one step set to 1 (16 pclk cycles, shorter than the step) ends the sequence in that step with cause time-out |
| timeout_strobe_lost | rx_clk stopped: the reset step times out at its default limit |
| prbs7_counts_injected_errors, prbs31_counts_injected_errors | 60 single-bit errors injected on random DQ lanes after DBI-AC: each lane counts exactly its own |
| delay_override_walk | the code walks to 79 and back to 3 in 155 steps |
| register_reset_and_access | reset value of every register, read and write of every RW field, read-only registers, pslverr on unmapped addresses |
| retrain_follows_moved_eye | ss corner file: after training the eye moves 5 ps; a retrain moves the code to the replay's new centre, keeps ZQ codes, trim and alignment, and user words arrive whole before and after |
| retrain_window_at_line_end | the window that holds the code runs into code 0: old code kept, retrain error flag set |
| retrain_closed_eye_keeps_codes | every sampler fails: no code step, old codes kept, flag set |
| odd_window_half_code_late | ss corner file with the odd sampler half a delay step early: the trim leaves at most one trim step of duty error |
| dbi_encoder_random_words, dbi_decoder_random_words | 400 random words of mixed density each way: the encoder equals a reference and never toggles more than four DQ lines, the decoder restores every word |

Every test on tb_brolane also watches the delay code and dtrim: a code or trim change larger than one step, or two code steps less than 8 strobe cycles (1 ns) apart, fails the test. Seeds are fixed (cocotb seed 1, and seeds 7, 11 and 13 for the injected errors and the DBI words).

## Model chain

The model bench calls tb/train.py. `train(params_path, pu_code, pd_code, workdir)` runs the sequence on a corner file with the ZQ codes loaded through ZQ_OVERRIDE and returns the trained code, dtrim, trim edges, the windows of both samplers, the status, any step errors and any miss of the corner case's checks. The chain stops when the status is not done, when a step came out of turn, or when a check misses, so no margin is ever printed for a training that failed. `calibrate(params_path, workdir)` runs the ZQ calibration alone on the file's replica and comparator tables. On the ss corner file the training took 18.2 CPU s (design run on commit e5e2928), against 53 to 67 s a corner in the clean CI run on 998e38b.

## Results

In the clean CI run of ecca9b8 (2026-12-21) the logic bench gave 28 tests run, 0 failures and 0 unknown outputs after reset in 168 CPU s, against 500 CPU s for 24 tests in the clean CI run on 998e38b, and the model chains' training took 8.9 to 11.4 CPU s a corner. A design run of `python3 tb/run.py` on commit 664384a gave the same counts in 146 CPU s. The corner cases below are on the corner files of the model run of 2026-12-20 22:33 UTC.

The planted fault tests/faults/train_code_jump.patch writes the delay code to the window's centre in one step once the walk-out has found it. Applied to a copy of the tree, in a design run with `python3 tb/run.py` (commit 664384a) and in the clean CI run of ecca9b8, it fails 10 of the 28 tests: the five corner cases, the lane without an eye, the three retrain cases and the half-code case.

## Caveats

The time-out tests shorten one limit at a time, so they show that each step's own counter and limit are wired to it, but they do not exercise the default limits, except for the reset step with rx_clk stopped. A measurement of 64 bits per sampler is enough against the bench's lane, where a failing sampler is wrong on every bit; on silicon the window edges would need a longer count. A retrain keeps dtrim, so a drift of the strobe's duty cycle is not tracked; only the delay code follows the eye.
