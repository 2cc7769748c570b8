# brolane datasheet

brolane is one DQ bit of a 16 Gb/s single-ended die-to-die slice with its forwarded 8 GHz strobe, for chiplets and stacked memory on a silicon interposer. The driver is an unterminated N-over-N stage from VDDQ (0.3 V), calibrated to 50 ohm against an off-chip 240 ohm reference. The receiver is a transition-driven AC-coupled front end: a coupling capacitor passes the line's edges to an inverter buffer, a PMOS holder keeps the buffer input at VDDQ through runs of zeros and a feedback NMOS holder keeps it above the trip point through runs of ones. It needs no reference voltage and no termination. The strobe is complementary (strobe_t and strobe_c on their own lines), and the receiver builds its sampling clock from both through a merge with a duty trim and an 80-code delay line that the logic trains.

The design is pre-layout, on the ASAP7 predictive FinFET PDK. Every analog figure comes from ngspice on the hand-written schematics, with estimated wire loads and ideal resistors and capacitors spread by 15 % over the corners. No block has been drawn, nothing has been extracted and there is no silicon. The channel is the project's own model of a 3 mm interposer line, and no compliance with any standard is claimed.

Unless a table says otherwise, every figure here comes from the clean CI run of commit 15f09f0 on 2026-12-21: `bash .ci/run` on a clean clone, which runs `signoff run signoff/brolane.toml` at the five corners below (85 minutes on 8 cores, 435 CPU minutes). We call it the clean run. It ended SIGNOFF FAIL on one bench: the strobe idle bench stopped at skew_vdd_high on a search bound of its own, since mended and run again there outside CI (Preamble, below). Every figure that rests on the front end's trip offset (the margins, the trained codes, the lane, the strobe's duty figures and the front end's own), and every figure of the front end's output inverter and the strobe front end's duty loop, which changed after it, comes instead from the clean CI run of commit 439843e on 2026-12-22 (38.1 minutes on 8 cores, 269 CPU minutes, SIGNOFF OPEN), where the trip offset is 3 sigma of 15 mV on each device of the first stage. The tables below say which run they come from. Each figure says whether it comes from the transistors (the schematic) or from the link model built on block simulations of the same run. Every row at every corner is in the generated table [Results by corner](results.md), which `make datasheet BUILD=... RUN="..."` writes again from any signoff build folder.

## Block diagram

```
 logic (RTL, full width)                      analog lane, one DQ bit (transistors)

                                              ck2g_in, ck4g_in[3:0] (bench) -> tx_clkbuf
 tx_word_i 16b @ 1 GHz                                                           |
 -> 16:8, DBI-AC, PRBS -> tx_data_o 8b @ 2 GHz -> tx_mux8to4 -> tx_mux4to1 -> tx_predriver -> tx_driver -> TX pad
                                                                               ^ pu, pd codes               |
 ZQ calibration <---> zq_replica, zq_comparator, RZQ to VSS                    |                            | 3 mm line,
                ----> drv_pu_code_o, drv_pd_code_o ----------------------------+                            | a neighbour
                                                                                                            | on each side
 tx_strobe_t_o, tx_strobe_c_o -> two more TX paths -> strobe_t, strobe_c lines                              |
   -> rx_strobe_frontend x2 -> rx_strobe_merge (dtrim_o) -> rx_delay (delay_en_o) -> rx_clkbuf              RX pad
                                                                                      | ck, ck_b            |
                                                                                      +-> rx_sampler x2 <-  rx_frontend
                                                                                      |   (even on ck,      (BUF_OUT)
                                                                                      v    odd on ck_b)
                                                                   rx_div4 -> ph, phl -> rx_demux1to4 x2
                                                                                               |
 rx_word_o 16b @ 1 GHz <- PRBS check, DBI-AC <- 8:16, alignment <- rx_data_i 8b @ 2 GHz on rx_clk (ph1)
```

The logic in `rtl/` (top brolane_logic) works at full width: eight DQ lanes, DBI and the strobe pair. The transistor lane holds one DQ bit, both strobe lines and the two neighbour lines that act as aggressors. A full interface places nine data lanes beside one strobe receiver, which was not simulated.

## Key figures

| Parameter | Value | Source |
|---|---|---|
| Line rate, UI | 16 Gb/s, 62.5 ps | |
| Strobe | 8 GHz, complementary, data captured on both edges | |
| Driver | N-over-N from VDDQ, 24 unit cells, 6-bit pull-up and pull-down codes, 48.9 to 50.5 ohm after calibration | transistors, clean run |
| Receiver | AC-coupled, 120 fF coupling capacitor, no reference, no termination | |
| Strobe delay line | 80 codes, step 2.16 ps at most (ss), range 121.4 ps at least (ff), 104.5 ps from in to out at code 0 (ss); strobe path from the merge inputs to ck 192 ps at code 0 (ss) | transistors, clean run |
| Bits compared on transistors | 127 of PRBS7 at each of five corners, 0 errors, both neighbours switching | transistors, clean run |
| Trained timing margin at an estimated 1e-15 | 0.211 UI at the worst corner (ss) | model, clean run of 439843e |
| Energy | 44.8 fJ/bit at tt, including clock buffers and a ninth of the strobe path | transistors, clean run |
| Supplies | VDD 0.7 V, VDDQ 0.3 V, each +/-5 % | |
| Temperature | 0 to 105 C | |

## Operating conditions

VDD (0.7 V) feeds every CMOS stage. VDDQ (0.3 V) feeds the driver and its replica, so the line swings from 0 to VDDQ, and it is the front end's low level at BUF_IN. The two supplies move independently. The off-chip reference RZQ is 240 ohm +/-1 % from the zq pin to VSS.

Five corners cover the ranges. Two of them keep the typical process and set the supplies at opposite extremes, because the front end's levels follow VDDQ while its buffer runs from VDD.

| Corner | Process | VDD (V) | VDDQ (V) | Temperature (C) | res_scale | cap_scale | RZQ (ohm) |
|---|---|---|---|---|---|---|---|
| tt | tt | 0.700 | 0.300 | 25 | 1.00 | 1.00 | 240.0 |
| ss | ss | 0.665 | 0.285 | 105 | 1.15 | 1.15 | 242.4 |
| ff | ff | 0.735 | 0.315 | 0 | 0.85 | 0.85 | 237.6 |
| skew_vdd_high | tt | 0.735 | 0.285 | 105 | 1.00 | 0.85 | 240.0 |
| skew_vdd_low | tt | 0.665 | 0.315 | 0 | 1.00 | 1.15 | 240.0 |

Every local net carries a wire load of 0.15 fF, scaled by cap_scale (and by wire_scale, which is 1 at every corner and 2 in the doubled-wire stretch point). The block benches were also run once outside CI at four crossings of these ranges (slow devices at 0 C, fast devices hot with both supplies low, and the passives spread against the transistors). The note "Crossed corners" gives those runs, and the rows that failed there are in the open items below.

The link simulated here is the project's channel model: a 3 mm line, 2 um wide at 6 um pitch over a ground plane, with a switching neighbour on each side, 2.5 dB of loss at 8 GHz between 50 ohm ports, and a pad_esd of 120 fF at each end. Each strobe line is an uncoupled copy of it. Any other channel needs its own simulation.

## Analog lane ports

The lane levels are in `circuits/top/`. Codes are static CMOS levels at VDD from the logic. The lane bench applies the driver codes and the duty trim through 1 kohm, and the delay enables straight from sources, because rx_delay buffers each enable with a driver of its own and its range no longer depends on the logic output's resistance.

tx_lane (one per TX line, three in the lane: data, strobe_t and strobe_c):

| Port | Direction | Function |
|---|---|---|
| d0 to d7 | input | a byte of the logic's tx_data_o at 2 GHz, d0 goes out first |
| ck2g_in | input | 2 GHz bench clock |
| ck4g_in0 to ck4g_in3 | input | four 4 GHz bench phases, k x 62.5 ps apart |
| pu_code0 to pu_code5, pd_code0 to pd_code5 | input | driver codes from the ZQ calibration, changed only while the line is idle |
| pad | output | TX pad, with pad_esd |
| vdd, vddq, vss | supply | |

rx_lane (the data receiver) and rx_strobe (the strobe receiver):

| Block | Port | Direction | Function |
|---|---|---|---|
| rx_lane | pad | input | RX pad, with pad_esd |
| rx_lane | rst | input | front-end reset, active high at VDD |
| rx_lane | ck, ck_b, ph0 to ph3, phl0 to phl3 | input | sampling clocks and divider phases from rx_strobe |
| rx_lane | qo0 to qo3, qe0 to qe3 | output | odd (ck_b) and even (ck) demux outputs to the logic |
| rx_strobe | pad_t, pad_c | input | strobe_t and strobe_c pads, with pad_esd |
| rx_strobe | rst | input | resets both strobe front ends and rx_div4, active high |
| rx_strobe | dtrim0 to dtrim5 | input | duty trim of the merge, binary, 32 in the middle |
| rx_strobe | en0 to en78 | input | delay code as a thermometer (en k high when the code is above k) |
| rx_strobe | ck, ck_b | output | sampling clocks, ck rising with a rising edge of pad_c and ck_b with one of pad_t |
| rx_strobe | ph0 to ph3, phl0 to phl3 | output | divide-by-4 phases at 2 GHz, the phl set half a strobe period later |
| both | vdd, vddq, vss | supply | |

ZQ calibration cells:

| Block | Port | Direction | Function |
|---|---|---|---|
| zq_replica | pu_code[5:0], pd_code[5:0] | input | codes under test |
| zq_replica | sel | input | 0 puts zq on sense, 1 puts the replica midpoint on sense |
| zq_replica | zq | inout | RZQ pin, 240 ohm to VSS off chip |
| zq_replica | ref, sense | output | VDDQ/2 and the node under test, to the comparator |
| zq_comparator | inp, inn | input | sense and ref |
| zq_comparator | short | input | shorts the inputs for auto-zero |
| zq_comparator | os_code[7:0] | input | offset trim |
| zq_comparator | clk | input | one decision while high |
| zq_comparator | out | output | 1 when inp is above inn, held until the next decision |

Pad loading. pad_esd is 118.8 fF of pad metal and two gate-off clamps, 119.9 fF in all at mid-swing at tt (frontend bench, clean run). The driver's own pad capacitance at the calibrated codes is 44.5 to 58.3 fF over the corners (driver bench, transistors, clean run). That is above the architecture's budget of 50 fF at ss, ff and skew_vdd_low (58.3, 52.4 and 52.2 fF), while the S11 row is met at every corner.

## Timing at the boundary

TX bench clocks. The 4:1 stage runs on four 4 GHz phases and the 8:4 stage on 2 GHz, all driven by the benches through 100 ohm with 15 ps edges. The user must hold the phase of ck2g_in against ck4g_in0 and the data window below. The txmux bench feeds the words 20 and 60 ps after the ck2g_in edge, as a flop of the logic on the 2 GHz clock would launch them.

| Relation | Value | Source |
|---|---|---|
| ck4g_in[k] rising after ck4g_in0 rising | k x 62.5 ps, 50 % duty | |
| ck2g_in rising after a ck4g_in0 rising edge | 165 ps +/- 75 ps (90 to 240 ps) | txmux bench at both ends, ss and ff, clean run: 0 bits out of order |
| d[7:0] change, from the ck2g_in rising edge | -150 ps to +200 ps | design runs at ss and ff (note "TX serializer", 2026-12-20) |
| word launch to d0's window on the line | 750 ps less the ck2g_in offset (585 ps at 165 ps) | same |
| ck4g_in0 edge to the 4:1 output crossing | 27.7 ps at ff, 45.4 ps at ss | same |
| edges into the predriver, 20 to 80 % | 5.45 ps rise, 5.54 ps fall at ss, against 15 ps | txmux bench, clean run |

Bit order on the line is d0 first. The logic's tx_data_o bit 0 of each lane goes to d0.

RX word. rx_clk is ph1 of rx_div4, rising edge. The odd demux runs on ph0 to ph3 and the even one on phl0 to phl3. A word's serial order, earliest first, is qo0, qe0, qo1, qe1, qo2, qe2, qo3, qe3, so the logic's rx_data_i takes bit 2j from qo[j] and bit 2j+1 from qe[j].

| Relation | ss | ff | Source |
|---|---|---|---|
| q0 to q3 of both demuxes stable before the rx_clk edge | 162.8 ps | 176.1 ps | demux bench, clean run |
| q0 to q3 of both demuxes stable after the rx_clk edge | 269.5 ps | 260.1 ps | demux bench, clean run |
| sampler aperture at its pins | 7.89 ps | | sampler bench, clean run |
| sampler clock to q | 31.4 ps | | sampler bench, clean run |
| rx_data_i at the logic's flops, no change within this window around the rx_clk edge | 10 ps before, 5 ps after | | lane bench, 0 late bits at every corner, clean run |

Reset and start. The front ends need rst for at least 700 ps, which is what the frontend bench's start-high case gives them, and every line must stay low for at least 32 UI after it is released before the strobe starts. strobe_c's first rising edge comes half a strobe period after strobe_t's. The logic's sequencer does both.

Preamble. After a start, or a restart after the strobe has stopped for up to 20 us, the strobe must run for 20 periods (40 UI) before ck and ck_b are used, because the strobe front ends' duty loops settle in that time. After the preamble no merged pulse is missing or extra and every merged high time is within 2 ps of the settled one (rows v2_strobe_restart_pulses and v2_strobe_restart_high_time at ss and skew_vdd_high: 0 and -1.87 ps at ss in the clean run, and 0 and +0.08 ps at skew_vdd_high with `signoff sim` on commit 3870600, after the bench's search bound was mended). The duty loops hold their state through the idle. The logic stops the strobe only in the reset step of a new sequence, which trains again long after the preamble has passed, and the lane bench starts its data five words after the strobe.

## Logic ports

brolane_logic runs its registers and sequencer on pclk (250 MHz). Each side handles whole words on a 1 GHz word clock and only its byte stage on the 2 GHz byte clock: tx_word_clk and tx_clk come from the TX clock source, rx_word_clk and rx_clk from the strobe divider (rx_clk is ph1 of rx_div4), asynchronous to the TX pair and stopped whenever the strobe stops. Each word clock must rise with every other rising edge of its byte clock, and the flow times the paths between them as synchronous at 500 ps. Every crossing to or from pclk goes through a two-flop synchroniser or a request and acknowledge handshake. Lane l is DQ0 to DQ7 for l = 0 to 7, and DBI for l = 8.

| Port | Dir | Width | Clock | Function |
|---|---|---|---|---|
| pclk_i, tx_clk_i, tx_word_clk_i, rx_clk_i, rx_word_clk_i | in | 1 | | clocks |
| rst_ni | in | 1 | async | reset, active low |
| psel_i, penable_i, pwrite_i, paddr_i, pwdata_i | in | 1, 1, 1, 8, 32 | pclk | APB |
| prdata_o, pready_o, pslverr_o | out | 32, 1, 1 | pclk | APB, pready always high, pslverr on an unmapped address |
| tx_word_i | in | 8 x 16 | tx_word_clk | user words, lane l in bits 16l to 16l+15, taken on every word clock edge while tx_ready_o is high |
| tx_ready_o | out | 1 | tx_word_clk | high while the TX sends user words |
| tx_data_o | out | 9 x 8 | tx_clk | bytes to each tx_lane's d0 to d7, lane l in bits 8l to 8l+7, bit 0 first |
| tx_strobe_t_o, tx_strobe_c_o | out | 8 | tx_clk | 0x55 and 0xAA once running, 0 while idle |
| rx_data_i | in | 9 x 8 | rx_clk | bytes from the demuxes, bit 0 first |
| rx_word_o, rx_valid_o | out | 8 x 16, 1 | rx_word_clk | decoded words after the sequence, valid on every word |
| rx_rst_o | out | 1 | pclk | rst of the front ends and rx_div4 |
| delay_code_o, delay_en_o | out | 7, 79 | pclk | delay code and its thermometer to en0 to en78 |
| dtrim_o | out | 6 | pclk | duty trim to dtrim0 to dtrim5 |
| drv_pu_code_o, drv_pd_code_o | out | 6 | pclk | driver codes to every tx_lane |
| zq_cmp_short_o, zq_cmp_sel_o, zq_cmp_clk_o | out | 1 | pclk | comparator short, replica select, comparator clock |
| zq_cmp_i | in | 1 | pclk | comparator out, through a two-flop synchroniser |
| zq_os_code_o, zq_pu_code_o, zq_pd_code_o | out | 8, 6, 6 | pclk | comparator trim and replica codes |

A word taken at tx_word_clk edge k has its low and high bytes on tx_data_o 5 and 6 tx_clk cycles later; the DBI-AC encoder takes two of those word cycles. The PRBS checkers' error and word counts lag the data by one word. The logic goes through the kit's OpenROAD flow in CI (note "Logic flow"), and its slack and route figures are in the results below.

## Calibration and training

Writing start to CTRL runs the sequence below on pclk. Each step has its own time-out, and a step that overruns ends the sequence in the error state with cause time-out and its own step number. The lines stay idle (all zeros) until training starts, so the driver codes change only while nothing is sent.

| Step | What happens | Ends when |
|---|---|---|
| 0 reset | rx_rst_o high and the strobe off for 16 cycles, then rx_rst_o low and the strobe on after 64 UI of zeros | rx_clk has been seen running |
| 1 auto-zero | comparator inputs shorted at VDDQ/2, os_code searched for the first code at which out turns from 0 to 1 | the search ends |
| 2 pull-up | comparator on the zq node, pu_code searched for the first code that lifts zq above VDDQ/2 | the search ends |
| 3 pull-down | comparator on the replica midpoint, pd_code searched for the first code that pulls it below VDDQ/2 | the search ends |
| 4 training | one sweep of the delay code over all 80 codes on PRBS7 in every lane, the duty trim found at the edges of the kept window, a walk-out to its centre | the code sits at the centre of the common window |
| 5 alignment | each unflagged lane slips until it has seen the word 0x0F35 four times in a row | all unflagged lanes lock |
| 6 PRBS check | PRBS7 (or PRBS31) through DBI-AC, after a hold-off of 32 words | 256 words are checked |

A search that ends at either end of its range is a calibration error, never a result. The sequence then stops with cause calibration and the driver codes keep their old values. RZQ open or shorted ends the pull-up search this way. Each comparator decision lets the codes settle for 16 pclk cycles (64 ns) and takes 22 cycles in all, and a calibration takes 23 decisions, about 2 us. With ZQ override set, the sequence takes the codes in ZQ_OVERRIDE instead of searching. With delay override set, it walks the code and dtrim to those in DELAY_OVERRIDE instead of training.

Training checks each sampler's stream on its own as PRBS7 over 64 bits at every code, which needs no word alignment. One sweep at dtrim 32 finds the common windows of the untrimmed sampler, and training keeps the lowest one whose width is within one code of the widest, because a code high in the line drifts nearly as much as the whole strobe path. At that window's first and last codes the trim is stepped until the trimmed sampler's window reaches each edge, dtrim is set halfway between, and the code walks out to the centre of the window common to both samplers of every unflagged lane. The code and the trim move one step at a time, at least 64 strobe cycles apart, so the strobe never loses a pulse. A lane with no window is flagged and left out, and the sequence then ends in the error state with cause lane flagged.

Tracking mode. With RETRAIN set to an interval in pclk cycles, the sequencer retrains the strobe at that interval while the sequence rests in the done state; the lanes must carry no user data meanwhile. A retrain walks out from the present code only, so it never moves sampling by a UI, and keeps the ZQ codes, the trim and the word alignment. If the present code fails or the window reaches either end of the line, the old code is kept and STATUS bit 12 is set, and the full sequence must be run again. A retrain after a 5 ps move of the eye at the ss model parameters takes 189 pclk cycles (0.76 us) in the logic bench. An interval below 1.2 s (300 million pclk cycles) keeps the lane inside the supply and temperature steps that the trained codes take at every corner, at drifts of 15 mV and 1 degree a second (Margins, Drift after training).

With the default time-outs the whole sequence is bounded by 22,016 pclk cycles (88 us). The codes that the sequence chose at each corner of the clean run of 439843e are below. The driver codes come from the logic's calibration on the transistor replica and comparator, and the delay code and dtrim from the logic's training on the link model of the same corner.

| Corner | pu_code, pd_code | delay code | dtrim |
|---|---|---|---|
| tt | 32, 33 | 12 | 20 |
| ss | 55, 53 | 17 | 21 |
| ff | 16, 18 | 32 | 21 |
| skew_vdd_high | 34, 36 | 10 | 24 |
| skew_vdd_low | 34, 33 | 8 | 12 |

![Training trace](training_trace.png)

The plot shows how training walks the delay code and dtrim (doc/training_trace.png).

## Registers

APB word addresses. Read data is registered in the setup phase. Every register resets to the value given, a write to a read-only register is ignored, and an unmapped address answers with pslverr.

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
| 0x24 to 0x3C | TIMEOUT0 to TIMEOUT6 | RW | 15:0 time-out of steps 0 to 6 in units of 16 pclk cycles | 64, 32, 32, 32, 1024, 64, 128 |
| 0x40 to 0x60 | WINDOW0 to WINDOW8 | RO | each lane's passing runs that hold the trained code: 6:0 even first code, 7 even valid, 14:8 even last code, 22:16 odd first code, 23 odd valid, 30:24 odd last code | 0 |
| 0x80 to 0x9C | ERRORS0 to ERRORS7 | RO | PRBS errors of DQ0 to DQ7 since the last clear, saturating | 0 |
| 0xA4 | RETRAIN | RW | retrain interval in pclk cycles, 0 off | 0 |

Causes in STATUS are 0 none, 1 time-out, 2 calibration, 3 a lane flagged, 4 no common window and 5 PRBS errors.

## Results

The binding rows of the specification, from the clean run of 439843e, at every corner unless one is named. The figure is the worst over the corners where the row applies. The table [Results by corner](results.md) gives every row, ours included, at each corner.

| Row | Limit | Result | From | Status |
|---|---|---|---|---|
| Bit errors, 127 bits of PRBS7 at 16 Gb/s, both neighbours switching, trained codes | 0 | 0 at all five corners, 127 bits compared at each | transistors | met |
| Front end alone through 64-bit runs at a 3-sigma trip offset of either sign | 0 wrong | 0 of 382 at all five corners | transistors | met |
| Front end through alternating 64-bit runs and the isolated bits after them, from the calibrated TX driver and one and two codes weaker, 3-sigma trip offset of either sign (a row of our own) | 0 wrong | 0 of 1,668 at all five corners, clean run of b98d412; isolated bits 50.2 mV or more past the shifted trip point (ss) | transistors | met |
| BUF_IN eye edges from the trip point, ss | 55 mV each | 76.1 mV above, 86.5 mV below | transistors | met |
| BUF_OUT eye width, ss | 0.6 UI | 0.78 UI | transistors | met |
| Driver resistance at mid-swing, calibrated code | 45 to 55 ohm | pull-up 49.97 to 50.50, pull-down 48.92 to 49.58 ohm | transistors | met |
| TX pad S11 from 0.1 to 8 GHz against 50 ohm, calibrated code | -10 dB | -12.07 dB (skew_vdd_low) | transistors | met |
| Strobe delay step, range, steps backwards | 4 ps, 70 ps, 0 | 2.16 ps (ss), 121.4 ps (ff), 0 | transistors | met |
| Energy at tt, with clock buffers and a ninth of the strobe path | 0.5 pJ/bit | 0.045 pJ/bit | transistors | met |
| Trained timing margin at an estimated 1e-15, both aggressors, offset included | 0.2 UI | 0.211 UI (ss) | model | met |
| Trained voltage margins above and below the trip point at an estimated 1e-15 | 10 mV each | 17.2 mV above (ss), 20.0 mV below (ss) | model | met |
| Model eye height and width against the transistors | 20 % | 1.6 % and 8.4 % | model against transistors | met |
| IBIS file loads, IBIS eye height and width at BUF_IN against the transistors (tt, ss, ff) | loads, 20 % | loads at all three, 3.5 % and 0.59 % worst (ss) | IBIS model against transistors | met |

The transistor lane at each corner, at the codes above. The BUF_IN edges are the lowest one above and the highest zero below the trip point at the best phase, and the sampler placements are the distances of the ck and ck_b rising edges from the early edge of the BUF_OUT eye.

| Corner | BUF_IN above, below (mV) | BUF_OUT width (UI) | RX pad crossings, peak to peak (ps) | ck, ck_b from the early eye edge (ps) | from the late eye edge (ps) | errors of 127 |
|---|---|---|---|---|---|---|
| tt | 82.0, 112.5 | 0.79 | 7.3 | 27.8, 20.9 | 21.1, 28.3 | 0 |
| ss | 76.1, 86.5 | 0.78 | 10.5 | 27.8, 22.0 | 20.0, 26.3 | 0 |
| ff | 94.4, 130.7 | 0.83 | 5.8 | 28.3, 23.1 | 23.0, 28.5 | 0 |
| skew_vdd_high | 92.9, 111.2 | 0.87 | 5.4 | 27.5, 23.7 | 26.3, 30.3 | 0 |
| skew_vdd_low | 102.0, 84.6 | 0.82 | 9.3 | 30.4, 18.2 | 20.4, 32.9 | 0 |

At 20 Gb/s at tt (a stretch row, with the words fed by the bench and the codes trained at that rate: 32, 33, 23, 21) the lane also carried 127 bits without error, with BUF_IN 68.9 mV above and 100.1 mV below the trip point and a BUF_OUT eye of 0.70 UI. The model's timing margin there is 0.086 UI.

![BUF_IN and BUF_OUT eyes at tt](eye_tt.png)

The eye plot is drawn by `make lane` from the lane bench at tt (doc/eye_tt.png). The note "Lane bench" names its run.

## Margins

The trained margins come from the link model, a peak-distortion analysis on rising and falling edge responses simulated at the same corner in the same run, with the front end, strobe path, delay line and sampler measured on transistors. The model takes the worst case over every bit history, so its eye is no larger than that of any 127-bit pattern. Random terms are added as Gaussians with Q = 7.94 on each side, which corresponds to 1e-15. The model assumes 0.5 ps rms strobe jitter, 1.5 mV rms noise at BUF_IN, and the front end's trip point at either extreme of its untrimmed 3-sigma offset, 3 sigma of 15 mV on each device of the first stage (32.4 to 35.2 mV), from the front-end bench's whitened seeded draw, which a row holds within 3 % of the linear estimate from both devices' sensitivities. These are assumptions of the specification, not measurements, so every margin below is taken at an estimated 1e-15. The transistor lane simulated 228 UI at each corner and compared 127 bits of them, 635 bits in all, which shows that the trained codes work but proves no error rate.

| Corner | timing margin (UI) | timing margin (ps) | above trip (mV) | below trip (mV) | trip offset at 3 sigma (mV) | BUF_IN eye at trip +/- 3 sigma (ps) | clock window (ps) |
|---|---|---|---|---|---|---|---|
| tt | 0.290 | 18.1 | 22.2 | 56.2 | 33.4 | 37.9 | 20.4 |
| ss | 0.211 | 13.2 | 17.2 | 20.0 | 34.2 | 34.8 | 15.5 |
| ff | 0.459 | 28.7 | 35.9 | 79.2 | 33.5 | 44.3 | 29.2 |
| skew_vdd_high | 0.461 | 28.8 | 36.2 | 39.9 | 35.2 | 46.5 | 31.2 |
| skew_vdd_low | 0.237 | 14.8 | 41.8 | 21.2 | 32.4 | 35.5 | 16.8 |

The clock window is the span of sampling instants at which the estimated error rate stays below 1e-15, after the buffer delays and the sampler's setup and hold. The timing margin is that window less twice the distance of the trained sampling edges from its centre, and the voltage margins are taken at the trained sampling instant after the trip offset and Q times the noise. The limits are 0.2 UI and 10 mV on each side, so the smallest margins over the limit are 0.011 UI at ss, 7.2 mV above the trip point at ss and 10.0 mV below it at ss. The table comes from the clean run of 439843e. At ss the clock window is 15.5 ps and the 2.16 ps delay step leaves each sampler 1.0 ps from its centre, so little is left over the limit (failure note "Front end: a seeded mismatch draw narrower than 15 mV a device, and the ss timing margin behind it"). The model's strobe path runs at the lane's 1 ps time step. At the 3 ps of earlier runs it put the clocks about 7 ps away from where the lane puts them, and its timing margin at ss was 0.270 UI at the narrower trip offset of that time (failure note "Model chain: the strobe deck's time step moved the clocks by 7 ps").

The model's eye of the lane's own 127 bits was within 1.6 % of the transistors in height and 8.4 % in width at every corner in the clean run of 439843e (the model rows above). That agreement is our check that the model describes the transistor lane.

![Bathtub curves of the trained lane](bathtub.png)

The bathtub plot (doc/bathtub.png) draws the model's estimated error rate against the sampling phase.

Drift after training. Training removes the strobe path's insertion only at the supply and temperature where it ran. The path from the merge inputs to the samplers is 192 ps at ss at delay code 0 (strobe bench) and 226 ps at the trained code, against about 570 ps before the delay line and the merge were rebuilt. After training, the drift bench reruns that path and the strobe and data front ends at the trained codes with VDD 10 mV either way and the temperature 10 degrees either way, and gives the step that the trained codes take before a sampler's timing margin at an estimated 1e-15 reaches zero, linear in the measured move (ss from the clean run of 439843e, the other corners from `signoff sim signoff/brolane.toml drift --corner CORNER` on the same commit, 2026-12-22):

| Corner | delay code, dtrim | path at the trained code (ps) | path move (ps/mV, ps/C) | VDD step up, down (mV) | temperature step up, down (C) | retrain interval (s) |
|---|---|---|---|---|---|---|
| tt | 12, 20 | 162.8 | -0.234, 0.155 | 28.4, 52.6 | 78.3, 48.5 | 1.82 |
| ss | 17, 21 | 226.2 | -0.368, 0.148 | 15.1, 24.7 | 76.6, 34.0 | 0.98 |
| ff | 32, 21 | 162.4 | -0.169, 0.170 | 57.7, 91.3 | 97.1, 66.5 | 3.64 |
| skew_vdd_high | 10, 24 | 159.1 | -0.185, 0.116 | 65.8, 85.8 | 258.1, 85.0 | 4.17 |
| skew_vdd_low | 8, 12 | 165.1 | -0.294, 0.160 | 16.6, 28.7 | 50.1, 38.3 | 1.07 |

The rows of our own ask for 10 mV and 10 degrees either way at ss. The drift bench runs at ss only in CI, so the other corners come from runs of it outside CI. VDDQ stays at the corner's value in these decks, and the sampler's setup and hold are not measured again at each step. The retrain interval keeps the lane inside the smaller steps at 15 mV and 1 degree a second together, the drift rates that the DDR3 SDRAM standard (JESD79-3) takes as its example for the ZQ calibration interval. RETRAIN should therefore be set below 0.97 s at 250 MHz pclk (242 million cycles), which at ss leaves the lane inside its steps at those rates. The page Drift after training (doc/drift.md) holds the generated table of the clean run of 439843e, at ss.

## Energy per bit

From the lane bench's supply currents over the 127 compared bits, transistors, clean run. TX is the data line's tx_lane (clock buffers, 8:4 and 4:1 stages, predriver and driver, both supplies). RX data is the front end, both samplers, both demuxes and the gate loads that stand for the logic's input flops. The strobe share is a ninth of both strobe TX paths and the whole strobe receiver (two front ends, merge, delay line, clock buffers and divider), because one strobe serves nine data lanes. The logic and the neighbour lines are not included.

| Corner | TX (fJ/bit) | RX data (fJ/bit) | strobe share (fJ/bit) | total (fJ/bit) |
|---|---|---|---|---|
| tt | 26.7 | 2.7 | 15.4 | 44.8 |
| ss | 25.0 | 2.5 | 14.1 | 41.6 |
| ff | 29.5 | 3.1 | 20.4 | 53.1 |
| skew_vdd_high | 27.0 | 3.3 | 17.1 | 47.4 |
| skew_vdd_low | 27.4 | 2.4 | 14.3 | 44.1 |

The specification bounds the energy at tt, at 500 fJ/bit. A front end draws at most 8.4 uA of static current (skew_vdd_high, frontend bench, clean run), against the 10 uA of our own row.

## Margins with doubled wire loads

ASAP7 has no layout for these blocks, so the stand-in for layout parasitics is the slow corner with every wire load doubled. The rerun that reports how each margin moves is described, with its generated table, in [Margins with every wire load doubled](margins.md). In the clean run that point gave only the delay step (2.47 ps against 4 ps) and the delay line's own figures (range 182.9 ps, clock error 1.15 ps). The model chain stopped before the lane in its trim table: with doubled wire loads at ss the merge's trim node, which carries the whole 6-bit trim since the merge was shortened, no longer returns within the short phase of the stretched strobe from trim code 48 up, so the output stops toggling there (failure note "rx_strobe_merge: the merge took 142 ps of the strobe path"). Its other stretch rows have no figure there, and the trained code's drift to that point is not known. Before the merge was shortened the chain stopped at the same point for other reasons, first in the trim table's own check and then at the sampler sweep, where rx_sampler's rising output took 40.8 ps after the clock (failure note "Model chain: the stretch points stopped before training"). The tracking mode retrains from the present code, but a wire-doubled point stands for layout and not for a drift, so training at that point is what counts.

## IBIS model

`ibis/brolane.ibs` (IBIS 5.0, generated by `ibis/gen.py` through `make ibis`) models the TX pin at the die pad, with typ, min and max columns from the tt, ss and ff transistors at the codes the calibration picks there (32/33, 55/53, 16/18): pull-up and pull-down I-V tables, the pad's GND and POWER clamps, rising and falling V-t waveforms into 50 ohm to ground and to VDDQ, [Ramp] and C_comp (151, 172 and 132 fF). No package is included. It loads in pyibis-ami's parser. The ibis bench builds its corner's column afresh from transistors, fails where the committed file differs by more than its stated rounding, and drives the same channel, pad and front end with 127 bits of PRBS7 from the IBIS model (as a behavioural subcircuit) and from the transistor predriver and driver. In the clean run the IBIS eye at BUF_IN was within 1.2 % (tt), 3.5 % (ss) and 0.7 % (ff) of the transistors in height and within 0.6 % in width. The note [IBIS model of the TX](ibis.md) gives the tables' contents and its figures.

## Channel

![Victim insertion loss, NEXT and FEXT](channel_loss.png)

The channel plot (doc/channel_loss.png) is the channel model's AC sweep, made by `python3 channel/gen.py --plot doc/channel_loss.png`. It describes the line model alone, not transistors.

## Open items

These rows and parts are not met or not built. None of them is waived, and no release is cut while a binding row is open.

| Item | Limit | Best figure | Status |
|---|---|---|---|
| Front end through 64-bit runs with slow devices at 0 C (a crossing inside the specification's ranges) | 0 wrong | 21 wrong of 382, clean run of 439843e (10 at the narrower trip offset of the clean run) | unmet, a row of our own. At +3 sigma the ones after a zero reach BUF_OUT past the sampling instant. Typical devices at VDD 0.735 V, VDDQ 0.285 V and 0 C lose 5 bits (doc/crossed-corners.md). Eleven recorded attempts met it only by breaking centring, rise minus fall or the static current at another corner |
| Front-end trip point against the middle of the PRBS7 eye at BUF_IN, ss and both skew corners | +/-5 mV | -8.8 mV at skew_vdd_low (+2.5 ss, +3.6 skew_vdd_high), clean run of 439843e | unmet, a row of our own, after six recorded attempts |
| OpenROAD flow of the logic: run time | 15 minutes wall on two threads | 15.6 minutes wall and 51 CPU minutes on six threads, clean run of d542390 (37 minutes and 114 CPU minutes in that of b98d412, 21 minutes and 70 CPU minutes in that of 439843e, 27 minutes and 87 CPU minutes in that of 9ef57e1) | out of reach at this size after four recorded attempts, a figure of the plan; its rows are met (setup +55.6 ps slow and +243.1 ps fast, hold +17.3 and +9.8 ps, 0 router violations, 24,113 instances) |
| Compensation capacitor of the receiver | | | not built: every size and form tried moved the 1010 baseline or the trip point off the PRBS7 middle, and most of the undershoot it would cancel is a drift of the high level through runs of ones |
| Stretch: 0 errors at ss with every wire load doubled | 0 | no figure, as in the section above | printed, gates nothing |
| Time of the whole CI check | the specification's aim of 30 minutes (the plan allows 60 minutes on 8 cores and about 340 CPU minutes) | 62.6 minutes and 454 CPU minutes on 8 cores in the clean run of b98d412 (2026-12-22), 56 minutes for the specification rows and 5.9 for the faults, of which the frontend_driver bench took 1,953 CPU s; 38.1 minutes and 269 CPU minutes in that of 439843e; 26.4 minutes and 182 CPU minutes in that of d542390 | unmet, over the plan and the aim in the latest run, where the benches that did not change took 1.5 to 1.6 times their CPU of the run of 439843e |

The failure notes "Front-end bench: stopped at two crossed corners", "Front end: trip point off the PRBS7 eye middle at skew_vdd_low" and "Front end: the compensation capacitor upsets the holder balance" record the attempts.

## What was not done

- No layout, extraction or silicon exists. The doubled wire load is the only stand-in for layout parasitics.
- Mismatch enters as fixed 3-sigma trip offsets of the front ends and the comparator, with 15 mV sigma a device. No Monte Carlo run was made, and mismatch between driver legs and between the replica and the driver was not simulated.
- ngspice's devices are noiseless in transient. Noise and jitter are the model's assumptions above.
- The lane was simulated at the five corners only, on one data bit with its two neighbours, 127 compared bits a corner. The crossings were run on block benches alone.
- The drift of the trained sampling point with supply and temperature after training was not simulated.
