# Strobe delay line and RX clock buffer

The forwarded strobe leaves its front end as a full-swing clock, goes through rx_delay and then rx_clkbuf, which makes ck and ck_b for the two samplers and the divide-by-4. Training walks the delay code to put the sampling edges in the middle of the data eye.

## rx_delay

The line is a chain of 2-fin inverters. An input inverter (n0) is followed by 31 loaded stages (n1 to n31) and two output inverters, so out has the polarity of in. Every enable drives two half loads. Each half is a 3-fin slvt PMOS whose gate is the chain node and whose source and drain sit on the enable. With the enable high the channel forms over the lower part of the swing and loads the node. With it low the device shows only its overlap and fringe capacitance. No node floats in either state, so the operating point needs no help.

The code is a thermometer code (code c means en0 to en(c-1) high). Every asserted enable adds capacitance and nothing ever removes any, so the delay rises with the code by construction.

The two halves of one enable sit on adjacent nodes, one rising and one falling, so a step leaves the duty cycle alone. Enable i uses pair i mod 15, and the pair moves by one node every fifteen enables ((n1, n2) for en0, (n2, n3) for en15 and so on), which keeps the small residue of a fixed pair order from building up. At code 79 most loaded nodes carry five halves (two to six).

| Port | Direction | Function |
|---|---|---|
| in | input | strobe from the front end, CMOS at vdd |
| out | output | delayed strobe, same polarity, to rx_clkbuf |
| en0 to en78 | input | thermometer code, static CMOS levels |
| vdd, vss | supply | 0.7 V core |

### Sizing

The step is set by the load per half and the 2-fin stage drive. The load per stage is not a free choice, because a stronger inverter needs a proportionally larger load for the same step. What keeps the edges clean is the number of stages the 79 steps are spread over. With 21 stages the edges at ss and code 79 no longer reached the rail (see failures/delay-stage-overload.md). With 31, the slowest 20 to 80 % edge on any chain node is 19 ps at ss, against a 62.5 ps half period.

A PMOS gate load gives a slow-to-fast step ratio of about 1.4 at the specification's corners, better than the 2.2 that the plan assumed, so 3 fins per half gave both a step below 3.5 ps at ss and a range above 115 ps at ff. The price is the off-state capacitance, which is almost as large as the on-state increment, so about half of the 280 ps insertion at tt comes from disabled loads. Insertion is trained out, but its drift with voltage and temperature after training is in proportion.

## rx_clkbuf

An input inverter (5 fins) drives two branches. The true branch is an always-on pass gate followed by the ck driver, and the complement branch an inverter followed by the ck_b driver. A weak cross-coupled pair between the two middle nodes holds them in complement. The pass gate's p half is three times its n half, because the rising edge otherwise lags the falling one by 2 to 3 ps. The input stage size puts the duty error at ss and at ff on opposite sides of zero (see failures/delay-clkbuf-duty.md).

| Port | Direction | Function |
|---|---|---|
| in | input | from rx_delay out |
| ck | output | true strobe, rises with in |
| ck_b | output | complement, rises midway between rising edges of ck |
| vdd, vss | supply | 0.7 V core |

Each output is sized for about 1.5 fF (two sampler clock inputs and a divider clock input) plus wire.

## Use

- Change the code by at most one step at a time, with at least 8 strobe cycles between steps. One step moves the edge by at most 2.3 ps, and the delaystep testbench shows no lost pulse at every corner.
- Drive each enable from a static CMOS output. The enables carry the channel charge of their loads at the strobe rate, and the testbench drives each through 2 kOhm.
- Feed in with edges of 8 to 15 ps. The delay at a given code depends on the corner, so training must be redone at each corner.
- Place the samplers and the divider so that the wire from ck and ck_b to each clock input is matched, because rx_clkbuf aligns its outputs and not the far ends.

## Testbench

benches/delayline.py feeds an 8 GHz PULSE with 12 ps edges through 200 Ohm and an inverter with 4 fins for each side (standing in for the front end's output) into each copy of rx_delay. out drives rx_clkbuf, and ck and ck_b are each loaded with an inverter with 14 fins on each side (about 1.5 fF, standing in for two samplers and the divider) and wire. Every enable is driven through 2 kOhm.

The testbench runs two decks. The first holds codes 0 and 79 for five strobe cycles. Their delay is the mean over rising edges 3 to 5, which must agree to within 0.05 ps, and they give the range, the duty error, the skew of ck_b and the slowest edge on the chain. The first two edges are dropped because the chain carries some memory of the previous edge while the loads settle (0.3 ps at ss, code 79, wires doubled). The same deck gives the arrival time of a rising edge at every chain node at both codes.

The second deck measures all 79 steps in one running line. The code starts at 0 and each enable is asserted in turn, through 2 kOhm with a 15 ps edge. A step changes only the stages around its own pair of loads, so it is measured there, between the node before the pair and two nodes after it. One strobe edge crosses that window just before the enable switches and the next one just after, and the step is the difference of their crossing times. The enable times are placed from the arrival times of the first deck, interpolated by the loads already asserted, so that no enable edge falls within 25 ps of a window crossing it affects. The bench then checks the crossings of the run itself and fails if any of them comes within 8 ps of an enable edge that touches its window. For example, at ss en40 (nodes n21 and n22) switched at 6268 ps, 154 ps after en39 and just after one edge had left n24, and the next edge crossed n20 to n24 at the new code. Steps whose windows lie far apart along the chain share a strobe edge, so several enables switch within one strobe period, while steps whose windows overlap (each widened by one node on either side) still switch in code order. That keeps the running line to 4.8 to 7.1 ns, and every step stays within 0.11 ps of the run that gave each step an edge of its own (doc/failures/block-bench-cpu.md).

The delay table is the code 0 delay plus the running sum of the steps, and it is written to delay_table.csv in the run folder. The range is taken end to end from the first deck. The bench prints the sum of the steps against it and fails if they differ by more than 5 %. At ss the steps add up to 176.21 ps against 175.84 ps, so the window catches each step to within 0.3 %. A single step can trade up to 0.15 ps with its neighbour, as en60 and en61 did at ss with wires doubled (2.28 and 1.98 ps beside steps of 2.1 to 2.2 ps).

The old testbench ran every code in its own copy, each until its third edge had passed, and took 7 to 13 CPU minutes a corner. At ss it gave a largest step of 2.27 ps and a smallest of 2.13 ps, against 2.25 and 2.17 ps now, with the same range.

Figures printed are the step (largest and smallest), range, count of steps below 0 ps, insertion at code 0, the sum of the steps, the worst duty error of ck, the worst skew of ck_b from the midpoint of the rising edges of ck, the worst sum of their magnitudes (clk_error_ps), the slowest chain edge (edge_max_ps) and the CPU time. The measurement code has its tests in tests/test_delayline.py.

### Stepping the code while the strobe runs

benches/delaystep.py checks that walking the code does not cut a strobe pulse (design review F9). Two copies of rx_delay, rx_clkbuf and rx_div4 run from the same strobe source as above. The phases and ck and ck_b carry inverter loads for the samplers and demuxes. The divider is reset through 100 Ohm for the first 300 ps. One copy walks the code up from 0 to 5 and the other down from 79 to 74, one step at a time and 8 strobe cycles apart, as the logic does. Each stepped enable is driven by a PWL source with 15 ps edges through 2 kOhm. Every step lands one fifth of a strobe period later in the cycle than the one before, so the steps meet the running chain at five different phases.

From three strobe cycles before the first step to the end, the bench counts ph0 periods that differ from four strobe periods by more than 10 ps (divider_period_errors) and ck periods that differ from one by more than 10 ps (ck_period_errors). A lost or extra strobe pulse moves a period by at least 62.5 ps and one step by at most 2.3 ps. It also checks that ck moved by at least 0.5 ps a step in the right direction, so that a walk which never reached the line fails. The transient runs with a 2 ps step limit, which is ample for a 10 ps tolerance. The measurement code has its tests in tests/test_delaystep.py.

## Results

From `signoff sim signoff/brolane.toml delayline --corner CORNER`, schematic, 2026-12-20, with the steps measured in one running line, one step an edge (before the shared edges above, which cut the CPU time to 58 to 70 s a corner under load). All values are in ps except the count and the CPU time.

| Corner | step max | step min | range | sum of steps | non-monotonic | insertion | duty error | ck_b skew | clk error | slowest edge | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 1.82 | 1.74 | 141.7 | 141.6 | 0 | 278.8 | -0.48 | -0.63 | 1.11 | 13.7 | 143 |
| ss | 2.25 | 2.17 | 175.8 | 176.2 | 0 | 394.5 | 0.82 | 0.65 | 1.47 | 19.0 | 119 |
| ff | 1.65 | 1.56 | 128.7 | 128.4 | 0 | 208.1 | -0.85 | -1.02 | 1.87 | 11.2 | 147 |
| skew_vdd_high | 1.89 | 1.81 | 147.9 | 147.8 | 0 | 267.2 | -0.04 | -0.11 | 0.15 | 14.7 | 128 |
| skew_vdd_low | 1.86 | 1.78 | 145.4 | 145.3 | 0 | 305.7 | -0.59 | -0.81 | 1.40 | 13.8 | 133 |

The same command runs each corner again with every wire load doubled. The step and range then move by at most 0.02 ps and 0.2 ps at tt, ff and both skew corners, and insertion grows by 30 to 70 ps. At ss with wires doubled the step is 2.28 ps at most and 1.98 ps at least, the range 172.6 ps, insertion 484.1 ps, clk_error 1.91 ps and the slowest edge 21.5 ps. The CPU times were taken while other simulations shared the machine.

From `signoff sim signoff/brolane.toml delaystep --corner CORNER`, schematic, 2026-12-20. Each corner checks both walks of 5 steps.

| Corner | divider periods checked | off by more than 10 ps | worst divider period error | ck periods off | worst ck period error | CPU s |
|---|---|---|---|---|---|---|
| tt | 20 | 0 | +1.90 | 0 | -1.98 | 140 |
| ss | 20 | 0 | -2.50 | 0 | -3.12 | 134 |
| ff | 22 | 0 | +1.75 | 0 | -1.87 | 141 |
| skew_vdd_high | 20 | 0 | +1.98 | 0 | -2.05 | 133 |
| skew_vdd_low | 21 | 0 | +1.91 | 0 | -2.09 | 139 |

The worst period errors are 3.1 ps or less, close to one step of the line and far from the 62.5 ps that a cut pulse would cost, so no walk at any corner cut a strobe pulse or made the divider slip.

## Not covered

- No mismatch run. The line is monotonic by construction under any threshold offset, but the step spread and the duty error of rx_clkbuf under 15 mV per device are not measured.
- The delaystep testbench walks 5 codes at each end of the range, not the whole range, and places the enable edges at five phases of the strobe. The check that the logic never steps by more than one code belongs to the logic's cocotb bench.
