# Output driver and predriver

The driver is an unterminated N-over-N stage on VDDQ (0.3 V). An NMOS pull-up runs from vddq to the pad and an NMOS pull-down from the pad to vss, and the predriver drives both gates at VDD (0.7 V) levels. The stage is made of 24 identical unit cells in parallel. Each cell has an always-on base leg and six binary trim legs on each side, so the 6-bit pull-up and pull-down codes each trim the conductance by about 1 % a step around mid-code. At tt the lane's fixed code 32 gives 50 ohm on both sides.

## Ports

| Block | Port | Direction | Meaning |
|---|---|---|---|
| tx_predriver | in | input | serial data at VDD levels from tx_mux4to1, high drives the pad high |
| tx_predriver | pu_code[5:0], pd_code[5:0] | input | static trim bits, 1 enables the leg |
| tx_predriver | pu_gb, pu_g[5:0], pd_gb, pd_g[5:0] | output | gate drives of the base leg and each trim leg, a disabled leg held low |
| tx_driver | pu_gb ... pd_g5 | input | from tx_predriver |
| tx_driver | pad | output | the TX pad, with pad_esd beside it |

Timing the user must meet: `in` needs edges of 15 ps (20 to 80 %) or faster, which is the 4:1 mux's budget at ss. The codes may change only while the lane is idle. The input presents 0.20 to 0.27 fF (charge over swing). The delay from `in` to the driver gates is about 36 ps at tt and 46 ps at ss (50 % to 50 %).

## Unit cell

The cell is `tx_driver_cell` with a parameter `cells`. Each transistor has `m={cells}`, each resistor is divided by it and each wire load multiplied by it, so `cells=24` is exactly 24 cells that share their nodes, at the cost of one. The zq replica can call it with `cells=5`. A multiplier on the subcircuit call itself does not scale the BSIM-CMG transistors in ngspice (see the failure note on the subcircuit multiplier).

Each leg is a slvt NMOS in series with a resistor. The resistor sets the fine weight, since one fin on its own is about 6 kohm and the weight-1 leg has to be 115 kohm. In the pull-up the resistor sits on the vddq side, so the source follower keeps all of its gate drive. In the pull-down it sits on the pad side. The slvt pull-up is almost linear up to the rail (7.1 kohm a fin at mid-swing and 7.3 kohm at the rail at tt), which keeps S11 close when the pad settles at VDDQ.

| Leg | Weight | Fins | Pull-up R | Pull-down R | Device share (pu, pd) |
|---|---|---|---|---|---|
| g0 | 1 | 1 | 109.6k | 110.3k | 5 %, 4 % |
| g1 | 2 | 1 | 51.97k | 52.65k | 10 %, 9 % |
| g2 | 4 | 1 | 23.09k | 23.82k | 20 %, 17 % |
| g3 | 8 | 1 | 8432 | 9310 | 41 %, 35 % |
| g4 | 16 | 2 | 4216 | 4655 | 41 %, 35 % |
| g5 | 32 | 4 | 2108 | 2327.5 | 41 %, 35 % |
| base | 64 | 8 | 1054 | 1163.75 | 41 %, 35 % |

Resistances are those of one cell, before res_scale. They were fitted at tt so that each leg is 1200 ohm x 96 / weight at mid-swing, which puts 50 ohm at code 32 (96 weights). Legs g3 to base scale fins and resistance together, so their ratios hold at every corner. Only g0 to g2 have a smaller device share, and they weigh too little to break monotonicity (the bench's code sweep is monotonic at every corner).

The base weight of 64 was chosen from the spread from ff to ss. At code 0 the stage is 75 ohm at tt, and at code 63 it is 37.8 ohm. The slow corner needs codes 57 and 53 and the fast corner 15 and 16, which leaves at least 6 codes at each end for the calibration loop and the comparator's offset. A step is 1/(64 + code), so 1.0 % at code 32.

## Predriver

The input inverter (2 fins each side) drives a 10-fin buffer. From there the pull-down side goes through a 16-fin inverter and a 24/48-fin inverter to `pd_data`, and the pull-up side through an always-on transmission gate (8 fins) and a 24/40-fin inverter to `pu_data_b`. The transmission gate stands in for an inverter so that both data nets switch together. Each leg gate is a NOR of the data net and the code complement, and the base leg ties its code input to vss so that its timing matches the trim legs.

| Gate | NOR size, pull-up side (n/p fins) | NOR size, pull-down side |
|---|---|---|
| base | 24/40 | 32/64 |
| g5 | 12/20 | 20/52 |
| g4 | 6/10 | 10/24 |
| g0 to g3 | 4/6 | 6/12 |

Break-before-make comes from the NOR itself. The output falls through one NMOS and rises through two PMOS in series, and the final data inverters have a strong PMOS, so the gate that turns off crosses 50 % 1 to 4 ps before the gate that turns on. The base-leg gates are both above 30 % of VDD for about 2 ps at each data edge. The legs carry their own resistors, so even a full overlap would draw no more than VDDQ over 100 ohm, about the signal current. The pull-down NORs are larger because the pull-down gate sees the whole gate capacitance, while the pull-up gate is partly bootstrapped by its source.

In each NOR the PMOS on the code input sits on the supply side. Next to the output, it coupled every edge onto the weakly held code net and slowed the rise by half.

## ZQ calibration

The driver is trimmed against the off-chip 240 ohm reference (RZQ) through a replica. The replica is the same `tx_driver_cell` with `cells=5`, which is 5/24 of the driver, so 240 ohm on the replica is 50 ohm on the pad. A clocked comparator compares each replica node with VDDQ/2, and the search itself is the logic's `brolane_zq_cal`. It runs in three steps, each on the same comparator:

1. Auto-zero. The comparator's inputs are shorted at VDDQ/2 and the offset code (os_code) is searched for the first code at which the output turns from 0 to 1.
2. Pull-up. The comparator reads zq, where the 5-cell pull-up works against RZQ to ground. The pull-up code is searched for the first code that lifts zq above VDDQ/2.
3. Pull-down. The comparator reads mid, where a second 5-cell replica holds the pull-up at the code just found over the pull-down being searched. The pull-down code is searched for the first code that pulls mid below VDDQ/2.

A search that ends at either end of its range sets its error bit and is never taken as a result. This is what catches RZQ open (zq sits at VDDQ from code 0) and RZQ shorted (zq never rises).

### zq_replica

| Port | Direction | Meaning |
|---|---|---|
| pu_code[5:0], pd_code[5:0] | input | codes under test, VDD levels from the logic |
| sel | input | 0 puts zq on sense, 1 puts mid on sense |
| zq | inout | the RZQ pin, with RZQ to vss off chip and pad_esd beside it |
| mid | output | the pull-up replica over the pull-down replica |
| ref | output | VDDQ/2 from a 1 kohm divider, to the comparator's inn |
| sense | output | zq or mid, to the comparator's inp |

Each code bit is buffered from VDD, so a leg gate sits at VDD or vss exactly as the predriver holds it while the driver sits at a level. The base legs are tied to VDD. The reference divider is 1 kohm over 1 kohm with 20 fF, because the comparator's input network draws about 0.3 uA and we want the reference to move by less than 0.2 mV between auto-zero and the searches.

### zq_comparator

| Port | Direction | Meaning |
|---|---|---|
| inp, inn | input | sense and ref from zq_replica |
| short | input | connects the inp side to inn for auto-zero |
| os_code[7:0] | input | offset trim, a larger code raises the output |
| clk | input | one decision while high, reset while low |
| out | output | 1 when inp is above inn, held until the next decision |

The inputs sit near 0.15 V, so the comparator is a PMOS-input StrongARM. Its two outputs both rise by about 0.2 V before the cross-coupled NMOS pair takes over, so they are read through inverters that trip well above VDD/2 and a NAND latch holds the decision. Every decision in the bench settles within 115 ps of the clock edge, at every corner, which is far shorter than the logic's settle time of 16 pclk cycles.

The offset trim is a binary resistor DAC driven by the code bits into the inn side of the input pair, with the same conductance from a fixed VDD/2 on the inp side. The added offset is therefore linear in the code, zero between codes 127 and 128, and set by resistor ratios and VDD alone. The DAC conductance is 0.4 of the input resistor's, which gives a step of 0.4 VDD/255 (1.1 mV at 0.7 V) and a range of +/-0.2 VDD. The same divider attenuates the input signal to 1/1.4, which the measured offset already includes. The DAC node has a time constant of about 0.4 ns, so even a step of 128 codes settles to 0.1 mV in 3 ns, well inside the logic's settle time.

The trim was sized from the comparator's own offset. The input-referred offset sensitivities at tt are 1.40 for each input device, 0.56 to 0.59 for the regenerating PMOS and 0.24 for the cross-coupled NMOS (volts of offset per volt of threshold shift). At 15 mV a device that is a sigma of 32.6 mV, so 3 sigma is 98 mV. A search can only leave the offset within one step, so the step must stay under 1.5 mV at the highest VDD while the range covers 3 sigma at the lowest. A 7-bit trim cannot do both (see the failure note on the comparator trim), so the trim has 8 bits and the logic must be built with `OS_BITS = 8`.

### Calibration testbench

The driver bench calibrates first, at the corner signoff sets, and then measures the driver at the codes the logic chose. The measurement code is `benches/zq.py`, with tests in `tests/test_zq.py`.

- Replica. The zq and mid nodes are forced from one source and swept from just below 0 V to 1.1 VDDQ, once with the base legs alone and once with each code bit added. Every gate sits at a rail and the nodes are forced, so the current at any code is the base current plus the currents of its bits. V(zq) against any RZQ and V(mid) at any pair of codes are the zero crossings of those currents, and the replica resistances at mid-swing come from the same sweeps. An operating point at the chosen codes with RZQ in place checks both nodes (within 0.2 mV, 0.001 mV in practice).
- Comparator offset. A threshold is found by bisecting the input on transistors, one decision per transient, with inp fed through 100 ohm, inn through 500 ohm and the clock with a 15 ps edge. The offset sensitivity of each of the six devices that set it is taken from a 20 mV shift, which gives sigma at 15 mV a device. Four seeded comparators (seed 11) are checked against that linear estimate. The +3 sigma and -3 sigma comparators have their six devices shifted along the most likely direction, which gives 3 sigma of offset in each sign by the linear estimate.
- Trim table. Thresholds at os_codes 64, 128 and 192 give a parabola over the whole range, and the three codes around its zero are measured again and put in, because that is where the search turns. Every threshold is read twice from the same decisions, once as the source level and once as v(inp) - v(inn) at the comparator's pins. The two differ because the comparator's inputs draw up to about 0.6 uA (through the input resistors into the trim DAC and the VDD/2 divider), which drops a fraction of a millivolt across the 500 ohm reference source. The difference depends on os_code. Around the turn of the pin table, the shorted comparator itself is run at each code until it has decided 0 below and 1 above, because a pin threshold within the bisection's resolution (about 16 uV) of zero leaves the decision open.
- Search. `rtl/brolane_zq_cal.sv` runs in Icarus (`iverilog -g2012`) inside `tb/zq_cal_replay.sv`, which answers cmp_i from the tables on each cmp_clk pulse. A shorted decision is answered from the shorted comparator's decisions, and from the sign of the pin table away from the turn. With the inputs shorted both sides hang off inn, so the source drop is common and the source table does not apply. The pull-up and pull-down decisions are answered from the source table. At the os_code it returns, the residual offset at the sources (what the two searches see) is measured again by bisection, and the shorted comparator is run at that code and the one below, where it must turn from 0 to 1. The search is then repeated with RZQ open (1 Gohm) and shorted (1 mohm).
- Resistance, return loss and edges are measured as before, at the codes of both calibrations, and the row figures are the worst of the two.

`calibrate()` in `benches/zq.py` is the same calibration for the model bench, with the comparator at its nominal offset. `zq_parameters()` gives the zq section of a corner file: the replica resistances by code, the untrimmed offset and the trim by os_code in mV.

## Driver testbench

The resistance, return loss and edge decks instantiate tx_predriver, tx_driver and pad_esd. The input comes through 500 ohm and each code bit through 1 kohm.

- Resistance. The pad is held at VDDQ/2 by a source and `in` is held high or low. One operating point is run with only the base leg on and one with each trim leg added, and the resistance at every code is built from those currents. This is exact because the pad is fixed and every gate sits at a rail. The sum is checked against direct runs at the chosen codes and at code 63 (to 0.01 %).
- Return loss. A 1 V AC source behind 50 ohm drives the pad, with pad_esd on, at the chosen codes. It is run driving high and low, each with the port biased at the settled rail (the unterminated case) and at VDDQ/2, and the worst |S11| from 0.1 to 8 GHz is printed. The driver's own pad capacitance is the largest Im(Y)/omega over the band on a copy without pad_esd, driving high or low.
- Edges. All legs are enabled so that every gate switches, and 16 bits of data at 16 Gb/s with 15 ps edges drive the input. The pad is loaded by pad_esd and 50 ohm to VDDQ/2, which stands in for the line during the first round trip. The worst 20 to 80 % time over the 14 gates and both edges is printed. This deck uses Gear integration, because the trapezoidal rule stopped at a data edge at tt with a timestep too small. VDD and VDDQ each come through 0.5 ohm of grid onto 5 pF of local decoupling (both scaled with res_scale and cap_scale), which droops by 1 to 2 mV at a data edge. With ideal supplies this deck stopped at ff with res_scale and cap_scale at 1.15 (see the failure note on the switching deck's supplies).

The measurement code has tests in `tests/test_driver.py`.

## Results

Every figure is from `signoff sim CONFIG driver -j 1 --corner CORNER` on the schematic, run one at a time on 2026-12-20 and finished at the time in the first table. CONFIG was signoff/brolane.toml without the four driver rows at crossings, because with those rows in place a single `--corner` also runs each row's own crossing alongside. Each run calibrates twice, with the comparator at +3 sigma and at -3 sigma of its own offset, and the driver is measured at the codes of both. Resistance, S11 and pad capacitance are the worst of the two.

| Run | Codes (pu, pd) at +3 / -3 sigma | Codes nearest 50 ohm | Pull-up (ohm) | Pull-down (ohm) | S11 max (dB) | Pad C (fF) | Gate edge (ps) | CPU (s) | Finished (UTC) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 32, 33 / 32, 33 | 32, 32 | 50.01 | 49.48 | -13.6 | 44.6 | 8.0 | 101 | 04:57 |
| ss | 55, 53 / 55, 54 | 57, 53 | 50.49 | 49.58 | -12.1 | 58.3 | 10.3 | 106 | 04:59 |
| ff | 15, 18 / 15, 18 | 15, 16 | 49.97 | 48.92 | -14.2 | 52.4 | 7.0 | 102 | 05:00 |
| skew_vdd_high | 34, 36 / 33, 36 | 34, 35 | 50.42 | 49.26 | -14.7 | 44.5 | 8.6 | 113 | 04:52 |
| skew_vdd_low | 33, 33 / 34, 33 | 34, 32 | 50.39 | 49.40 | -12.1 | 52.2 | 8.0 | 104 | 05:02 |

The calibrated codes differ from the codes nearest 50 ohm for two reasons that the budget allows. RZQ sits at its 1 % tolerance at ss (242.4 ohm) and ff (237.6 ohm), so the ss pull-up lands at 50.5 ohm on purpose. The pull-down comes out one or two codes strong, because the auto-zero leaves an offset between 0 and one trim step that mostly raises the output, and the pull-down search also stops at the first code below VDDQ/2. At ff that is 48.9 ohm, inside the 47.5 to 52.5 ohm that the error budget allows.

| Run | Offset sigma (mV) | Offset at +3 / -3 sigma (mV) | os_code | Residual (mV) | Input-current offset (mV) | Trim step (mV) | Seed check (mV) | RZQ faults flagged | Unflagged ends | Turn errors | Replica to driver (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 32.7 | -95.7, 101.1 | 219, 42 | +0.72, +0.18 | +0.06, -0.28 | 1.06, 1.19 | 1.6 | 2 | 0 | 0 | 0.01 |
| ss | 33.6 | -97.9, 105.4 | 227, 36 | +0.17, +0.63 | +0.07, -0.24 | 1.00, 1.17 | 1.9 | 2 | 0 | 0 | 0.09 |
| ff | 32.4 | -95.2, 99.9 | 214, 47 | +1.08, +0.79 | +0.07, -0.33 | 1.12, 1.24 | 1.6 | 2 | 0 | 0 | 0.01 |
| skew_vdd_high | 34.0 | -98.9, 106.5 | 219, 44 | +0.45, +0.95 | +0.06, -0.30 | 1.10, 1.29 | 1.7 | 2 | 0 | 0 | 0.14 |
| skew_vdd_low | 32.1 | -94.4, 99.1 | 222, 39 | +0.80, +0.43 | +0.08, -0.26 | 1.02, 1.13 | 1.6 | 2 | 0 | 0 | 0.00 |

The offsets at +3 and -3 sigma are measured on the shifted comparators. They differ from 3 sigma by a few mV because the offset is not quite linear in the device shifts, which the seed check also shows (the worst of four seeded comparators against the linear estimate). The residual is the offset at the sources left at the chosen os_code, measured again on transistors (positive raises the output). The input-current offset is the part of it that auto-zero cannot see, which is about +0.06 mV near the top of the trim and -0.3 mV near the bottom. The trim step is the slope of the line through os_codes 64, 128 and 192. In every run the shorted comparator turned from 0 to 1 exactly at the chosen os_code. RZQ open and RZQ shorted both ended with the pull-up error bit set, and no search stopped at an end of its range without a flag.

The pad capacitance at the calibrated codes of ss, ff and skew_vdd_low is over the 50 fF budget (see the failure note on pad capacitance). Mismatch between driver legs and between the replica and the driver was not simulated, so the replica-to-driver figure covers only the systematic difference.

### Crossed corners

The bench was also run at four crossings of the specification's ranges, with the commands below (`signoff sim CONFIG driver -j 1 --corner ...` with CONFIG as above). The first three failed before the fixes in the failure notes on the auto-zero replay and on the switching deck's supplies. Each of those three is now a row of our own at its crossing.

| Run | Arguments |
|---|---|
| ss, 0 C | `--corner ss --at temp=0` |
| ff, 105 C, VDD 0.665, VDDQ 0.285 | `--corner ff --at temp=105 --at vdd=0.665 --at vddq=0.285` |
| ss, res and cap 0.85 | `--corner ss --at res_scale=0.85 --at cap_scale=0.85` |
| ff, res and cap 1.15 | `--corner ff --at res_scale=1.15 --at cap_scale=1.15` |

| Run | Codes (pu, pd) at +3 / -3 sigma | Codes nearest 50 ohm | Pull-up (ohm) | Pull-down (ohm) | S11 max (dB) | Pad C (fF) | Gate edge (ps) | CPU (s) | Finished (UTC) |
|---|---|---|---|---|---|---|---|---|---|
| ss, 0 C | 47, 47 / 49, 47 | 49, 47 | 50.96 | 50.12 | -12.0 | 59.2 | 8.8 | 94 | 04:54 |
| ff, 105 C, VDD 0.665, VDDQ 0.285 | 22, 23 / 22, 23 | 22, 21 | 49.92 | 48.86 | -14.4 | 46.6 | 8.5 | 78 | 04:55 |
| ss, res and cap 0.85 | 39, 35 / 39, 35 | 41, 35 | 50.33 | 49.83 | -14.2 | 44.4 | 10.3 | 116 | 05:07 |
| ff, res and cap 1.15 | 32, 37 / 33, 37 | 32, 35 | 49.15 | 48.98 | -12.5 | 59.4 | 7.0 | 148 | 05:05 |

| Run | Offset sigma (mV) | Offset at +3 / -3 sigma (mV) | os_code | Residual (mV) | Input-current offset (mV) | Trim step (mV) | Seed check (mV) | RZQ faults flagged | Unflagged ends | Turn errors | Replica to driver (%) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 0 C | 32.4 | -94.9, 100.3 | 223, 38 | +0.73, -0.07 | +0.06, -0.24 | 1.01, 1.14 | 1.8 | 2 | 0 | 0 | 0.00 |
| ff, 105 C, VDD 0.665, VDDQ 0.285 | 33.7 | -98.1, 105.4 | 228, 36 | +1.01, +0.69 | +0.09, -0.32 | 1.00, 1.17 | 1.8 | 2 | 0 | 0 | 0.20 |
| ss, res and cap 0.85 | 33.8 | -98.5, 105.8 | 227, 36 | +0.25, +0.36 | +0.09, -0.32 | 1.01, 1.18 | 1.8 | 2 | 0 | 0 | 0.09 |
| ff, res and cap 1.15 | 32.3 | -95.0, 99.7 | 214, 46 | +0.92, -0.21 | +0.05, -0.25 | 1.12, 1.24 | 1.7 | 2 | 0 | 0 | 0.01 |

Every driver row is met at all four. The largest residual is 1.01 mV at ff hot with both supplies low, against 1.5 mV. The pad capacitance is over 50 fF at ss 0 C and at ff with res and cap at 1.15, as at the ss and ff corners.
