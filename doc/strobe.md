# Complementary strobe, rx_strobe_frontend and rx_strobe_merge

The forwarded 8 GHz strobe travels on two lines. strobe_t carries 1010 words and strobe_c 0101 words, each from its own copy of the TX path onto its own interposer line, so the rising edge of strobe_c comes half a strobe period after that of strobe_t. Both lines idle low. At the receiver each line has its own pad and rx_strobe_frontend, and rx_strobe_merge combines the two front-end outputs into one clock for rx_delay, rx_clkbuf and rx_div4.

A single-ended strobe lost its duty cycle in the first lane, because the channel stretches a 1010 pulse (at ss the RX pad was above VDDQ/2 for 77 of 125 ps) and the front end's rise and fall delays differ. The merge therefore builds every clock edge from a rising pad edge. The complement line's rising edge sets the output and the true line's rising edge resets it, so the high time is the spacing of two rising edges of like lines, half a period, whatever the stretch and whatever the front ends do with falling edges.

## rx_strobe_frontend

The strobe front end is rx_frontend (coupling capacitor, holders, clamp, reset and buffer, device for device, with the first stage taken from the subcircuit `rx_frontend_buffer`) plus a duty loop. The loop is needed because the merge takes the rising edge of each line, so a trip offset in one front end moves its clock edge by the offset over the slope of the rounded strobe edge at `buf_in`. With the two front ends at opposite 3-sigma offsets the merged high time started 12 to 23 ps off and kept drifting, because the holders act on each front end's own output level, which is positive feedback on the duty cycle under a clock (failure note "Strobe front ends at opposite 3-sigma offsets").

The loop holds the output duty cycle of each front end at a fixed target. Both front ends have the same target, so each crosses at the same place on its own waveform, and a crossing error common to both cancels in the merge. It works only while the other line (the partner) is high:

- A pump charges the node `duty` through 22 kohm while `buf_out` is low and discharges it through 12 kohm while `buf_out` is high. The two windows balance when the front end is high for about 78 ps of each 125 ps period, close to the 61 % duty of the pad.
- `duty` sits on 5 fF in series with 15 kohm to VDDQ. The resistor is the damping zero. The pump current through it also gives a fast proportional kick in every period, so the loop catches the holders' drift from the first periods on.
- A pair of 8-fin nmos_slvt devices compares `duty` with VDDQ and steers its tail current into `buf_in`, pushed through a 6-fin pmos_lvt mirror when `duty` is above VDDQ and pulled directly when it is below. The tail runs through a switch on the partner and 600 ohm.

Both lines idle low, so in idle the pump and the tail are both off, `duty` keeps the VDDQ that reset put on it, and nothing lifts `buf_in`. When the strobe starts, `duty` at VDDQ means no correction, and the loop builds it up from there.

The loop cancels the level part of the offset. What it leaves is the difference in delay through the two buffers, because the NMOS offset of the first stage also changes its drive, and that moves both edges of one front end the same way. At equal duty cycles the rising edges still differ by about 4 to 9 ps, which the trim takes back.

| Port | Direction | Function |
|---|---|---|
| pad | input | strobe pad, after pad_esd |
| rst | input | forces `buf_in` and `duty` to VDDQ, active high |
| partner | input | `buf_out` of the other strobe front end |
| buf_out | output | full swing at vdd, to rx_strobe_merge and the partner |
| vdd, vddq, vss | supply | |

`.subckt rx_strobe_frontend pad rst partner buf_out vdd vddq vss dvtn=0 dvtp=0`

dvtn and dvtp are the threshold offsets of the first stage, as in rx_frontend.

## rx_strobe_merge

Each input goes through a four-stage inverter chain, two unloaded buffer inverters and a pulse generator of three minimum inverters. On the set side the chain output and its delayed complement gate a two-device NMOS stack that pulls the held node `hold` low for about 20 ps after the complement line rises. On the reset side a PMOS stack pulls `hold` high after the true line rises. A weak keeper of high-threshold devices holds `hold` between pulses, and an inverter drives `out`. There is no reset. Through idle `hold` keeps its level, and the first rising edge of strobe_t resets the output, so it starts low.

The pulse-ending device of each stack sits next to `hold`. The falling pad edges also travel down the chains, and this way they only reach the inner node of a stack that is already closed, so they cannot move the held node.

### Duty trim

dtrim is a 5-bit binary code (dtrim0 is the LSB, 16 the middle). It loads the reset chain only, so it moves the falling edge of `out` and leaves the rising edge alone, and a larger code gives a longer high time. Bit b puts a PMOS gate load of 2^b fins on each of the four chain nodes, with source and drain on the bit's enable, as in rx_delay. Two of the nodes rise and two fall on each edge, and every bit has the same layout, so the steps stay even across the carries. The set chain carries a fixed copy of the trim loads at code 16, so the two paths match there. Each bit has its own enable driver inside the block, because the loads pump their channel charge into the enable at the strobe rate.

Training sets dtrim so that the even and odd sampling windows line up. The trim covers the opposite trip offsets of the two strobe front ends, which move both inputs of one merged edge the same way. It moves ck_b at the samplers (the odd sampler's edge), not ck.

### Ports

| Port | Direction | Function |
|---|---|---|
| in_t | input | buf_out of the true front end, full swing at vdd |
| in_c | input | buf_out of the complement front end |
| dtrim0 to dtrim4 | input | duty trim, static CMOS levels |
| out | output | strobe clock to rx_delay, high from a rising edge of in_c to the next rising edge of in_t |
| vdd, vss | supply | 0.7 V core |

`.subckt rx_strobe_merge in_t in_c dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 out vdd vss`

### Timing

| Relation | Value |
|---|---|
| in_c rising to out rising | 99 ps at ss, 73 ps at tt, 57 ps at ff, the same at every code (design runs on stand-in inputs) |
| in_t rising to out falling at code 16 | within 0.6 ps of the rising path at every corner |
| trim step at ss | 0.79 to 0.95 ps |
| pulse width | about 20 ps at ss, must stay below the 40 ps or more between a set and a reset |

A missing edge leaves the output where it was, and two pulses that overlap (both lines rising together, which never happens in operation) leave it undefined until the next edge.

## rx_strobe

The strobe receiver in circuits/top/rx_lane.sp holds both pads, both front ends, the merge, rx_delay, rx_clkbuf and rx_div4.

`.subckt rx_strobe pad_t pad_c rst dtrim0 dtrim1 dtrim2 dtrim3 dtrim4 en0 ... en78 ck ck_b ph0 ph1 ph2 ph3 phl0 phl1 phl2 phl3 vdd vddq vss dvtn_t=0 dvtp_t=0 dvtn_c=0 dvtp_c=0`

dvtn_t, dvtp_t, dvtn_c and dvtp_c are the trip-offset parameters of the two front ends (delvtrand, volts). ck rises with a rising edge of pad_c and ck_b with a rising edge of pad_t, a fixed insertion later. The single-ended strobe's ck rose with the pad of its own line, so the lane's delay code moves by about half a strobe period against it.

## Testbench

benches/strobe.py runs at every corner in four steps.

1. The merge alone at all 32 trim codes, on stand-in inputs (an 8/6-fin inverter behind 100 ohm, 15 ps edges, 76.4 ps high in each period, the complement half a period later), loaded by the 2-fin input of rx_delay. Four copies step through eight codes each, two periods a code, and the second period of each code is measured. This gives the trim table, its steps and its reach.
2. The trip sigma of the front end from the frontend bench's mismatch loop, and the NMOS offset that moves the trip point by 3 sigma.
3. Both front ends with their pads and the merge at code 16, in two copies: true line at +3 sigma and complement at -3 sigma, and the opposite. Each pad is driven through 50 ohm by the first lane's ss pad waveform, scaled with VDDQ: 0.063 to 0.239 V at VDDQ 0.285 V, 25 ps edges, above VDDQ/2 for 75.8 and 77 ps in turn (the rising and falling edges take turns moving by 0.3 ps). The bench prints what the pad actually shows. After four settling periods the duty error over four periods gives, through the trim table, the code nearest 50 %.
4. The worse copy at its trimmed code with rx_delay at codes 0, 40 and 79, rx_clkbuf and a 14-fin inverter on each clock (two samplers and the divider, as in the delayline bench), and the other copy at its trimmed code. The bench prints the duty error at the merge output after trim and the ck to ck_b spacing.

The pad waveform is the same form at every corner. It comes from the first lane at ss with the serializer that stretched the pulse, so it is the slowest and most stretched form seen. The bench does not drive the pads from the TX driver and the channel, because each copy would need its own line.

`path_table(vdd, vddq, ...)` in the same file gives the link model the delays from the pads to both sampling clocks at a few delay codes (default 0, 40 and 79) with the front ends at opposite 3-sigma offsets, and the trim table at codes 0, 8, 16, 24 and 31 interpolated to all 32 codes. Its docstring describes the return value. It runs one deck of about 4 ns, in which rx_delay steps through the codes while the strobe runs and a copy of the merge alone steps through the trim codes. It took 62 CPU seconds for two delay codes at tt on a busy machine.

The measurement code has its tests in tests/test_strobe.py.

## Results

| Row | Limit | Result |
|---|---|---|
| l8_strobe_duty_trimmed | 50 % +/- 2 ps at the merge output after trim, every corner | not measured at any corner: at opposite 3-sigma offsets the front ends put the duty error beyond the trim and keep drifting (failure note "Strobe front ends at opposite 3-sigma offsets") |
| l8_strobe_trim_range | 16 ps on each side of code 16, ss | unmet, 13.31 ps above and 14.39 ps below (failure note "Strobe duty trim: the range row and the step row cannot both hold") |
| l8_strobe_trim_step | at most 1 ps, every corner | met, 0.953 ps at ss is the largest |
| l8_strobe_trim_monotonic | 0 steps back, every corner | met, 0 at every corner |
| l1_strobe_clock_spacing | 62.5 +/- 4 ps at delay codes 0, 40 and 79, every corner | not measured, as for the duty row |

Trim table of the merge alone and the pad waveform of the bench, from `signoff sim signoff/brolane.toml strobe --corner CORNER` (schematic, 2026-12-20). The tt run is from after the front-end rework and the others from before it, which leaves the merge alone unchanged. At every corner the bench went on to the front ends at their offsets and stopped there, so the trimmed duty and the spacing have no figure. Steps and reach are in ps, and the duty at code 16 is the high time minus 62.5 ps on stand-in inputs.

| Corner | largest step | smallest step | below code 16 | above code 16 | steps back | duty at code 16 | pad above VDDQ/2 | pad levels, mV | CPU s |
|---|---|---|---|---|---|---|---|---|---|
| ss | 0.953 | 0.791 | 14.39 | 13.31 | 0 | +0.31 | 76.0 to 77.2 | 63 to 239 | 71.5 |
| tt | 0.819 | 0.661 | 12.38 | 10.65 | 0 | +0.04 | 76.0 to 77.2 | 66 to 252 | 59.9 |
| ff | 0.756 | 0.632 | 11.10 | 10.20 | 0 | -0.36 | 75.9 to 77.1 | 70 to 264 | 90.5 |
| skew_vdd_high | 0.841 | 0.679 | 12.75 | 11.00 | 0 | +0.54 | 76.0 to 77.2 | 63 to 239 | 66.9 |
| skew_vdd_low | 0.879 | 0.691 | 12.63 | 10.88 | 0 | -0.23 | 76.0 to 77.2 | 70 to 264 | 85.1 |

The CPU times cover only the steps that ran. The machine was busy (load average about 6.5 on 8 cores).

With both front ends at their nominal trip point the merge works as intended. A design run of the bench's own steps 3 and 4 at tt with the first lane's front end (outside signoff, 2026-12-20) gave a duty error of +0.05 ps at code 16, +0.04 ps at the merge output at the same code through the delay line, and ck to ck_b spacings of 62.03, 62.19 and 62.22 ps at delay codes 0, 40 and 79. That run took 227 CPU seconds on a busy machine (load average 6.5 on 8 cores), which is over the 3 minutes a block bench may take. On a quiet machine the first lane's figures suggest about a third of that. With the reworked front end at ss and nominal trip points, the merge output stayed at 62.5 ps high from the second period to the 26th, and the bench's steps 3 and 4 (again outside signoff, with the offsets set to zero) gave a duty error of +0.06 ps at the merge output and ck to ck_b spacings of 62.74, 62.65 and 62.52 ps at delay codes 0, 40 and 79, in 149 CPU seconds for the whole bench.

Feedback resistors from the first stage to `buf_in` in the strobe front ends stop the drift, and the path then settles within 10 to 30 periods. They leave 8 to 12 ps of duty error at tt, ss and ff and 15 to 18 ps at skew_vdd_low at code 16, and they lift `buf_in` above the trip point during idle, so none was kept. A duty-cycle loop with a bounded current (a transconductor comparing the average of `buf_out` with 0.6 VDD) brought the untrimmed error to 5.1 to 9.5 ps at the five corners, inside the trim's reach, in design runs of the bench's deck. Built into a working copy with 32 settling periods, it met both rows at tt (duty error -0.29 ps after trim, ck to ck_b 62.18 to 62.32 ps), but the bench took 374 CPU seconds there, ss had not settled after 32 periods, and the unused loop leaked into the data front ends, so it was not kept. The failure note "Strobe front ends at opposite 3-sigma offsets" lists each attempt with its figures, and what a bounded duty-cycle loop or a 6-bit trim would need.

The demux bench now drives its strobe with ck high 2 ps longer than half a period, the most the merge may leave after trim (l8_strobe_duty_trimmed). It measured, with `signoff sim signoff/brolane.toml demux --corner CORNER` on 2026-12-20:

| Corner | ck_b against half a period | smallest data-to-phase edge distance | wrong bits |
|---|---|---|---|
| ss | +1.45 ps | 52.56 ps (at least 40) | 0 of 144 |
| ff | +0.67 ps | 55.42 ps (at least 40) | 0 of 144 |

The clock buffer's own duty error takes part of the 2 ps back, more at ff than at ss.
