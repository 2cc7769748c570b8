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

- Change the code by at most one step at a time, with at least 8 strobe cycles between steps. One step moves the edge by at most 2.3 ps.
- Drive each enable from a static CMOS output. The enables carry the channel charge of their loads at the strobe rate, and the testbench drives each through 2 kOhm.
- Feed in with edges of 8 to 15 ps. The delay at a given code depends on the corner, so training must be redone at each corner.
- Place the samplers and the divider so that the wire from ck and ck_b to each clock input is matched, because rx_clkbuf aligns its outputs and not the far ends.

## Testbench

benches/delayline.py feeds an 8 GHz PULSE with 12 ps edges through 200 Ohm and an inverter with 4 fins for each side (standing in for the front end's output) into each copy of rx_delay. Each copy gets its own source resistor and inverter, so the source edge does not depend on how many copies share a deck. out drives rx_clkbuf, and ck and ck_b are each loaded with an inverter with 14 fins on each side (about 1.5 fF, standing in for two samplers and the divider) and wire.

Codes 0 and 79 run for seven strobe cycles. Their delay is the mean over rising edges 3 to 6, which must agree to within 0.05 ps, and they give the duty error, the skew of ck_b and the slowest edge on the chain. Codes 1 to 78 run in decks of 14 copies, each stopped just after the third rising edge reaches ck, and are measured on that edge. The first two edges are dropped because the chain carries some memory of the previous edge while the loads settle (0.3 ps at ss, code 79, wires doubled). The delay table is written to delay_table.csv in the run folder.

Figures printed are the step (largest and smallest), range, count of steps below 0 ps, insertion at code 0, the worst duty error of ck, the worst skew of ck_b from the midpoint of the rising edges of ck, the worst sum of their magnitudes (clk_error_ps) and the slowest chain edge (edge_max_ps). The measurement code has its tests in tests/test_delayline.py.

## Results

From `signoff sim signoff/brolane.toml delayline --corner CORNER`, schematic, 2026-12-19. The ss row comes from the bench as it stands. The other rows come from the revision before it, which measured codes 1 to 78 on their second rising edge instead of the third. At ss the two revisions agree to 0.02 ps in every figure. All values are in ps except the count.

| Corner | step max | step min | range | non-monotonic | insertion | duty error | ck_b skew | clk error | slowest edge |
|---|---|---|---|---|---|---|---|---|---|
| tt | 1.83 | 1.72 | 141.7 | 0 | 278.8 | -0.48 | -0.63 | 1.11 | 13.7 |
| ss | 2.27 | 2.13 | 175.8 | 0 | 394.5 | 0.82 | 0.65 | 1.47 | 19.0 |
| ff | 1.69 | 1.52 | 128.7 | 0 | 208.1 | -0.85 | -1.02 | 1.87 | 11.2 |
| skew_vdd_high | 1.91 | 1.82 | 147.9 | 0 | 267.2 | -0.04 | -0.11 | 0.15 | 14.7 |
| skew_vdd_low | 1.88 | 1.78 | 145.4 | 0 | 305.7 | -0.59 | -0.81 | 1.40 | 13.8 |

With every wire load doubled (the same command runs wire_scale 2.0 beside each corner) the step and range move by at most 0.05 ps and 0.2 ps at tt, ff and both skew corners, and insertion grows by 30 to 70 ps. At ss with wires doubled the step is 2.26 ps at most, the range 172.6 ps, insertion 484.1 ps, clk_error 1.91 ps and the slowest edge 21.5 ps.

A corner takes 7 to 13 CPU minutes (13 at ss), well above the 3 minutes planned for this bench. Most of it is device evaluation of 80 copies of 226 devices over 300 to 700 ps each.

## Not covered

- No mismatch run. The line is monotonic by construction under any threshold offset, but the step spread and the duty error of rx_clkbuf under 15 mV per device are not measured.
- Stepping the code while the strobe runs (design review F9) is not simulated here. The argument that a single step cannot cut a pulse rests on the 2.3 ps step and on the enable edge coupling into a low chain node through the gate of one half load, which is not measured.
