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

## Testbench

`benches/driver.py` runs three decks at the corner that signoff sets. Each instantiates tx_predriver, tx_driver and pad_esd. The input comes through 500 ohm and each code bit through 1 kohm.

- Resistance. The pad is held at VDDQ/2 by a source and `in` is held high or low. One operating point is run with only the base leg on and one with each trim leg added, and the resistance at every code is built from those currents. This is exact because the pad is fixed and every gate sits at a rail. The sum is checked against direct runs at the chosen code and at code 63 (to 0.01 %). A full sweep of 128 operating points took 58 s, against about 4 s for this one.
- Return loss. A 1 V AC source behind 50 ohm drives the pad, with pad_esd on, at the chosen codes. It is run driving high and low, each with the port biased at the settled rail (the unterminated case) and at VDDQ/2, and the worst |S11| from 0.1 to 8 GHz is printed. The driver's own pad capacitance is the largest Im(Y)/omega over the band on a copy without pad_esd, driving high or low.
- Edges. All legs are enabled so that every gate switches, and 16 bits of data at 16 Gb/s with 15 ps edges drive the input. The pad is loaded by pad_esd and 50 ohm to VDDQ/2, which stands in for the line during the first round trip. The worst 20 to 80 % time over the 14 gates and both edges is printed. This deck uses Gear integration, because the trapezoidal rule stopped at a data edge at tt with a timestep too small.

Unset `BROLANE_PU_CODE` and `BROLANE_PD_CODE` mean code 32. The measurement code has tests in `tests/test_driver.py`.

## Results

All figures are from `signoff sim signoff/brolane.toml driver --corner CORNER` on the schematic, run on 2026-12-19. The first five rows are at the fixed code 32. The last two use the best codes of their corner, set through the environment.

| Corner | Codes (pu, pd) | Pull-up (ohm) | Pull-down (ohm) | Best codes (pu, pd) | S11 max (dB) | Pad C (fF) | Gate edge (ps) |
|---|---|---|---|---|---|---|---|
| tt | 32, 32 | 50.01 | 50.00 | 32, 32 | -13.6 | 44.6 | 8.0 |
| ss | 32, 32 | 62.82 | 61.04 | 57, 53 | -10.7 | 45.6 | 10.3 |
| ff | 32, 32 | 41.04 | 41.77 | 15, 16 | -14.5 | 44.1 | 7.0 |
| skew_vdd_high | 32, 32 | 50.95 | 51.33 | 34, 35 | -14.8 | 40.7 | 8.6 |
| skew_vdd_low | 32, 32 | 50.93 | 49.91 | 34, 32 | -12.1 | 47.6 | 8.0 |
| ss | 57, 53 | 49.80 | 50.02 | 57, 53 | -12.4 | 53.2 | 10.3 |
| ff | 15, 16 | 49.98 | 50.12 | 15, 16 | -14.2 | 52.4 | 7.0 |

The calibration loop is not built yet, so the rows for the calibrated code are reported at the best codes of the sweep. At the best codes the driver is within 0.5 % of 50 ohm at ss and ff. The pad capacitance at the best codes of ss and ff is over the 50 fF budget (see the failure note on pad capacitance). Mismatch between legs was not simulated.
