# Complementary strobe and rx_strobe_merge

The forwarded 8 GHz strobe travels on two lines. strobe_t carries 1010 words and strobe_c 0101 words, each from its own copy of the TX path onto its own interposer line, so the rising edge of strobe_c comes half a strobe period after that of strobe_t. Both lines idle low. At the receiver each line has its own pad and rx_frontend, and rx_strobe_merge combines the two front-end outputs into one clock for rx_delay, rx_clkbuf and rx_div4.

A single-ended strobe lost its duty cycle in the first lane, because the channel stretches a 1010 pulse (at ss the RX pad was above VDDQ/2 for 77 of 125 ps) and the front end's rise and fall delays differ. The merge therefore builds every clock edge from a rising pad edge. The complement line's rising edge sets the output and the true line's rising edge resets it, so the high time is the spacing of two rising edges of like lines, half a period, whatever the stretch and whatever the front ends do with falling edges.

## rx_strobe_merge

Each input goes through an eight-stage inverter chain, two unloaded buffer inverters and a pulse generator of three minimum inverters. On the set side the chain output and its delayed complement gate a two-device NMOS stack that pulls the held node `hold` low for about 20 ps after the complement line rises. On the reset side a PMOS stack pulls `hold` high after the true line rises. A weak keeper of high-threshold devices holds `hold` between pulses, and an inverter drives `out`. There is no reset. Through idle `hold` keeps its level, and the first rising edge of strobe_t resets the output, so it starts low.

The pulse-ending device of each stack sits next to `hold`. The falling pad edges also travel down the chains, and this way they only reach the inner node of a stack that is already closed, so they cannot move the held node.

### Duty trim

dtrim is a 6-bit binary code (dtrim0 is the LSB, 32 the middle). It loads the reset chain only, so it moves the falling edge of `out` and leaves the rising edge alone, and a larger code gives a longer high time. Each load is a PMOS gate on a chain node with source and drain on the bit's enable, as in rx_delay. Bit 0 puts one fin on each of nodes 3 to 6, and bit b above it puts 2^(b-1) fins on each of the eight nodes. Half the loaded nodes rise and half fall on each edge, and every bit is spread along the chain, so the steps stay even across the carries. The set chain carries a fixed copy of the trim loads at code 32, so the two paths match there. Each bit has its own enable driver inside the block, because the loads pump their channel charge into the enable at the strobe rate.

The chain has eight stages of 4 fins because a node can carry only about 32 fins of load. Every node of the chain sees one short phase of about 49 ps in each period, the low time of the stretched strobe, and a node with 63 fins on a 3-fin stage did not finish its swing in it. In a design run at ss the set chain stopped toggling, and with eight 3-fin stages the steps fell from 0.9 ps to 0.33 ps near code 63 while the largest one reached 1.02 ps.

The trim was 5 bits until the trim-range row showed that 31 steps of at most 1 ps cannot reach 16 ps on both sides of the middle. The architecture's port list gives dtrim[4:0]. We changed it to dtrim[5:0], and with it the logic (DTRIM_BITS = 6, middle code 32), rx_strobe in the lane, the model and the benches.

Training sets dtrim so that the even and odd sampling windows line up. The trim covers the opposite trip offsets of the two strobe front ends, which move both inputs of one merged edge the same way. It moves ck_b at the samplers (the odd sampler's edge), not ck.

### Ports

| Port | Direction | Function |
|---|---|---|
| in_t | input | buf_out of the true front end, full swing at vdd |
| in_c | input | buf_out of the complement front end |
| dtrim0 to dtrim5 | input | duty trim, static CMOS levels |
| out | output | strobe clock to rx_delay, high from a rising edge of in_c to the next rising edge of in_t |
| vdd, vss | supply | 0.7 V core |

`.subckt rx_strobe_merge in_t in_c dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 out vdd vss`

### Timing

| Relation | Value |
|---|---|
| in_c rising to out rising | 142 ps at ss, 104 ps at tt, 82 ps at ff, the same within 0.4 ps at codes 0, 32 and 63 (design runs on stand-in inputs) |
| in_t rising to out falling at code 32 | within 0.7 ps of the rising path at ss, tt and ff |
| trim step at ss | 0.61 to 0.77 ps |
| pulse width | about 20 ps at ss, must stay below the 40 ps or more between a set and a reset |

At either end of the trim with undistorted inputs the high or low time falls to about 40 ps at ss, and there the set edge moved by up to 1.4 ps in the link model's trim deck. In use the trim only cancels an error of the inputs, so a set and the next reset stay about half a period apart.

A missing edge leaves the output where it was, and two pulses that overlap (both lines rising together, which never happens in operation) leave it undefined until the next edge.

## rx_strobe

The strobe receiver in circuits/top/rx_lane.sp holds both pads, both front ends, the merge, rx_delay, rx_clkbuf and rx_div4.

`.subckt rx_strobe pad_t pad_c rst vdd vddq vss dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 dtrim5 en0 ... en78 ck ck_b ph0 ph1 ph2 ph3 phl0 phl1 phl2 phl3 dvtn_t=0 dvtp_t=0 dvtn_c=0 dvtp_c=0`

The supplies sit ahead of the enables because ngspice 45 leaves a port floating inside the subcircuit when it is named like a parameter of the deck (vdd, vddq) and comes 100th or later. The sixth trim bit made the list 101 ports long and put vddq 100th, which left both strobe front ends without their holder supply.

dvtn_t, dvtp_t, dvtn_c and dvtp_c are the trip-offset parameters of the two front ends (delvtrand, volts). ck rises with a rising edge of pad_c and ck_b with a rising edge of pad_t, a fixed insertion later. The single-ended strobe's ck rose with the pad of its own line, so the lane's delay code moves by about half a strobe period against it.

## Testbench

benches/strobe.py runs at every corner in four steps.

1. The merge alone at all 64 trim codes, on stand-in inputs (an 8/6-fin inverter behind 100 ohm, 15 ps edges, 76.4 ps high in each period, the complement half a period later), loaded by the 2-fin input of rx_delay. Four copies step through sixteen codes each, two periods a code, and the second period of each code is measured. The deck starts from the merge's rest state instead of an operating point, which needed gmin and source stepping with many copies and doubled the deck's CPU time. This gives the trim table, its steps and its reach.
2. The trip sigma of the front end from the frontend bench's mismatch loop, and the NMOS offset that moves the trip point by 3 sigma.
3. Both front ends with their pads and the merge at code 32, in two copies: true line at +3 sigma and complement at -3 sigma, and the opposite. Each pad is driven through 50 ohm by the first lane's ss pad waveform, scaled with VDDQ: 0.063 to 0.239 V at VDDQ 0.285 V, 25 ps edges, above VDDQ/2 for 75.8 and 77 ps in turn (the rising and falling edges take turns moving by 0.3 ps). The bench prints what the pad actually shows. After four settling periods the duty error over four periods gives, through the trim table, the code nearest 50 %.
4. The worse copy at its trimmed code with rx_delay at codes 0, 40 and 79, rx_clkbuf and a 14-fin inverter on each clock (two samplers and the divider, as in the delayline bench), and the other copy at its trimmed code. The bench prints the duty error at the merge output after trim and the ck to ck_b spacing.

The pad waveform is the same form at every corner. It comes from the first lane at ss with the serializer that stretched the pulse, so it is the slowest and most stretched form seen. The bench does not drive the pads from the TX driver and the channel, because each copy would need its own line.

`path_table(vdd, vddq, ...)` in the same file gives the link model the delays from the pads to both sampling clocks at a few delay codes (default 0, 40 and 79) with the front ends at opposite 3-sigma offsets, and the trim table at codes 0, 16, 32, 48 and 63 interpolated to all 64 codes. Its docstring describes the return value. It runs one deck of about 4 ns, in which rx_delay steps through the codes while the strobe runs and a copy of the merge alone steps through the trim codes. It took 62 CPU seconds for two delay codes at tt on a busy machine.

The measurement code has its tests in tests/test_strobe.py.

## Results

| Row | Limit | Result |
|---|---|---|
| l8_strobe_duty_trimmed | 50 % +/- 2 ps at the merge output after trim, every corner | unmet at skew_vdd_low with -2.28 ps, where the trim ends at code 63 and reaches 18.25 of the 20.62 ps needed; not measured at the other corners, where the front ends at opposite 3-sigma offsets keep drifting (failure note "Strobe front ends at opposite 3-sigma offsets") |
| l8_strobe_trim_range | 16 ps on each side of the middle code, ss | met, 21.01 ps above and 22.81 ps below code 32 |
| l8_strobe_trim_step | at most 1 ps, every corner | met, 0.766 ps at ss is the largest |
| l8_strobe_trim_monotonic | 0 steps back, every corner | met, 0 at every corner |
| l1_strobe_clock_spacing | 62.5 +/- 4 ps at delay codes 0, 40 and 79, every corner | met at skew_vdd_low with -3.12 ps (59.38, 59.54 and 59.41 ps); not measured at the other corners, as for the duty row |

Trim table of the merge alone and the pad waveform of the bench, from `signoff sim signoff/brolane.toml strobe --corner CORNER` (schematic, 2026-12-20, with the 6-bit trim). At four corners the bench went on to the front ends at their offsets and stopped there, because the high time at code 32 was still drifting (85.3 to 86.0 ps at ss, 79.9 to 80.7 ps at tt, 75.9 to 77.1 ps at ff, 77.3 to 78.4 ps at skew_vdd_high), so the trimmed duty and the spacing have no figure. At skew_vdd_low it ran to the end. Steps and reach are in ps, and the duty at code 32 is the high time minus 62.5 ps on stand-in inputs.

| Corner | largest step | smallest step | below code 32 | above code 32 | steps back | duty at code 32 | pad above VDDQ/2 | pad levels, mV | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| ss | 0.766 | 0.613 | 22.81 | 21.01 | 0 | +0.18 | 76.0 to 77.2 | 63 to 239 | 116.6 |
| tt | 0.636 | 0.526 | 18.85 | 18.44 | 0 | +0.03 | 76.0 to 77.2 | 66 to 252 | 127.1 |
| ff | 0.626 | 0.473 | 17.30 | 16.14 | 0 | +0.06 | 75.9 to 77.1 | 69 to 264 | 132.9 |
| skew_vdd_high | 0.680 | 0.576 | 19.57 | 19.48 | 0 | +0.42 | 76.0 to 77.2 | 63 to 239 | 132.9 |
| skew_vdd_low | 0.653 | 0.514 | 19.59 | 18.25 | 0 | +0.09 | 76.0 to 77.2 | 70 to 264 | 313.9 |

The CPU times cover only the steps that ran, on a machine shared with other runs (load average 4 to 6 on 8 cores). Where the bench stopped early the trim table took most of them (ngspice reported 94, 103 and 106 s of analysis time for it at ss, tt and ff, against 18 to 19 s for the deck of the front ends at code 32). At skew_vdd_low, the one corner where the bench ran to the end, it took 314 CPU s: 116 s of analysis time for the table, 24 s for the front ends at code 32 and 165 s for the trimmed deck with the delay lines, over the three minutes that a block bench may take.

At skew_vdd_low the front ends at opposite offsets put the duty error at +20.54 and -20.62 ps at code 32. The trim took the first to +0.68 ps at code 0, but the second needs 20.62 ps above code 32, where the trim reaches 18.25 ps, so code 63 left -2.28 ps. It has twice the codes of the 5-bit table on a merge with half as many devices again, and each code still needs two strobe periods, because the trim chain takes longer than a period to pass an edge at ss, so a code cannot change between two measured edges.

We tried a few ways to make the table cheaper in scratch runs at ss. With eight copies of eight codes it took about 140 CPU s on a busier machine, and four copies of sixteen codes gave the same table to 0.01 ps in 88 s, so the bench keeps four. Two copies and one copy took 81 and 67 s but moved single steps by up to 0.05 ps. A time step of 2 ps instead of 1 ps moved single steps by up to 0.15 ps at ss and 0.3 ps at ff, and without the extra first step of every copy the first codes came out 1.4 ps short at ss, so neither was kept.

With both front ends at their nominal trip point the merge works as intended. A design run of the bench's own steps 3 and 4 at tt with the first lane's front end (outside signoff, 2026-12-20) gave a duty error of +0.05 ps at the middle code (16 with the 5-bit trim), +0.04 ps at the merge output at the same code through the delay line, and ck to ck_b spacings of 62.03, 62.19 and 62.22 ps at delay codes 0, 40 and 79. That run took 227 CPU seconds on a busy machine (load average 6.5 on 8 cores), which is over the 3 minutes a block bench may take. On a quiet machine the first lane's figures suggest about a third of that. With the reworked front end at ss and nominal trip points, the merge output stayed at 62.5 ps high from the second period to the 26th, and the bench's steps 3 and 4 (again outside signoff, with the offsets set to zero) gave a duty error of +0.06 ps at the merge output and ck to ck_b spacings of 62.74, 62.65 and 62.52 ps at delay codes 0, 40 and 79, in 149 CPU seconds for the whole bench.

Feedback resistors from the first stage to `buf_in` in the strobe front ends stop the drift, and the path then settles within 10 to 30 periods. They leave 8 to 12 ps of duty error at tt, ss and ff and 15 to 18 ps at skew_vdd_low at the middle code, and they lift `buf_in` above the trip point during idle, so none was kept. A duty-cycle loop with a bounded current (a transconductor comparing the average of `buf_out` with 0.6 VDD) brought the untrimmed error to 5.1 to 9.5 ps at the five corners, inside the trim's reach, in design runs of the bench's deck. Built into a working copy with 32 settling periods, it met both rows at tt (duty error -0.29 ps after trim, ck to ck_b 62.18 to 62.32 ps), but the bench took 374 CPU seconds there, ss had not settled after 32 periods, and the unused loop leaked into the data front ends, so it was not kept. The failure note "Strobe front ends at opposite 3-sigma offsets" lists each attempt with its figures, and what a bounded duty-cycle loop or a 6-bit trim would need.

The demux bench now drives its strobe with ck high 2 ps longer than half a period, the most the merge may leave after trim (l8_strobe_duty_trimmed). It measured, with `signoff sim signoff/brolane.toml demux --corner CORNER` on 2026-12-20:

| Corner | ck_b against half a period | smallest data-to-phase edge distance | wrong bits |
|---|---|---|---|
| ss | +1.45 ps | 52.56 ps (at least 40) | 0 of 144 |
| ff | +0.67 ps | 55.42 ps (at least 40) | 0 of 144 |

The clock buffer's own duty error takes part of the 2 ps back, more at ff than at ss.
