# IBIS model of the TX

The TX ships with an IBIS model, `ibis/brolane.ibs`, for the package and interposer teams. It describes one DQ output at the die pad: tx_predriver and tx_driver at the codes that the driver calibration finds, with pad_esd beside the pad. The file is IBIS 5.0 with one component, one pin and one model (`brolane_dq_tx`, Model_type Output). Its typ, min and max columns come from the tt, ss and ff corners, each at its own VDD, VDDQ and temperature, so min is the slow corner (105 C, VDDQ 0.285 V) and max the fast one (0 C, VDDQ 0.315 V). Nothing in it is hand-edited. `ibis/gen.py` writes it from transistor runs, and the ibis bench checks at every corner that the committed column still matches the transistors.

## What the file holds

Each column is measured at the driver codes that the logic's ZQ calibration chose on the replica and comparator at that corner (`calibrate()` of the model chain, the same calibration as the driver and lane benches). The codes are listed in [Notes].

| Keyword | How it is made |
|---|---|
| [Pulldown], [Pullup] | DC sweep of the pin with the driver alone (no pad_esd) driving low and high, 97 rows from -0.32 to 0.64 V, which covers -VDDQ to 2 VDDQ at every corner. The pull-up table is VDDQ-relative. |
| [GND Clamp], [POWER Clamp] | pad_esd alone over the same range. Its vddq terminal is fed through a sense source, so the POWER clamp is the current of the device from the pad to VDDQ and the GND clamp is the rest. Both tables cover the whole range and add up to the pad_esd current without counting anything twice. |
| C_comp | the mean of Im(Y)/omega from 0.1 to 8 GHz with the pin at VDDQ/2, for the driver (the average of driving high and low) plus pad_esd |
| [Rising Waveform], [Falling Waveform] | the pad into 50 ohm to ground and into 50 ohm to VDDQ, 200 ps in 0.5 ps steps after a 15 ps edge at the predriver input through 100 ohm (the serial source of the model chain). Time zero is the start of that input edge, so the predriver delay is in the tables. |
| [Ramp] | 20 to 80 % of the rise into 50 ohm to ground and of the fall into 50 ohm to VDDQ |

Every current, voltage, capacitance and ramp figure is rounded to four significant figures, which [Notes] states. The package is left out (R_pkg, L_pkg and C_pkg are zero), because the teams that use the file add their own. The predriver runs from VDD, which the model does not carry, so supply noise on VDD is not in it.

`make ibis` regenerates the file. It runs the ibis bench at tt, ss and ff, each of which writes its fresh column to `column.json` in its run folder, and then calls `ibis/gen.py` on the three columns. The bench fails while the committed file differs from its column, so the target goes on to the generator as long as all three columns were written.

## Comparison bench

The ibis bench (`benches/ibis.py`, `signoff sim signoff/brolane.toml ibis --corner CORNER` for tt, ss and ff) does four things at its corner:

1. It builds the corner's column afresh from transistors and compares the committed file's column with it. A value more than one unit of its fourth significant figure away, or a change of the codes, fails the bench with the tables that differ.
2. It loads the committed file with pyibis-ami's parser (`parse_ibis_file`) and prints `parser_loaded = 1` only when the parser succeeds and the model has three distinct columns of C_comp, voltage range, temperature range and every I-V table, and an output impedance and slew rate.
3. It renders its own column as a behavioural buffer and drives the line with it.
4. It runs the same deck with the transistor predriver and driver and compares the two eyes.

The behavioural buffer is the usual two-waveform conversion. The current out of the pin is

    i(V, t) = Ku(t) Iup(V) + Kd(t) Idown(V) + Igc(V) + Ipc(V) - C_comp dV/dt

with the four I-V tables as B-source pwl() functions of the pad voltage and C_comp as a capacitor. For each edge the two waveforms into the two fixtures give, at every time step, two linear equations for Ku and Kd. The coefficients are scaled so that each edge moves them by exactly one (their raw end values lie within 0.0005 of 0 and 1 at all three corners), and a bit stream gets the sum of one coefficient step per transition. An edge that starts before the previous one has settled is therefore still handled, and the levels never drift over a long pattern. Ku and Kd reach the buffer as PWL sources on a 1 ps grid, without the points that a straight line restores to within 0.002.

Both decks carry 127 bits of PRBS7 at 16 Gb/s from the same serial edges, after 750 ps of idle low while the front end is held in reset. The victim runs through `channel_coupled` into pad_esd and rx_frontend. Both neighbours are quiet in both decks, each held low through 50 ohm at its near end, with pad_esd at both ends. The transistor deck feeds tx_neighbour (predriver, driver and pad_esd) at the calibrated codes from the 100 ohm source with 15 ps edges. Crosstalk is therefore not part of the comparison.

The rows compare the eyes at BUF_IN. The height is the lowest one less the highest zero at the best phase, and the width is the widest gap between the phases of the crossings of the trip point, with the bit latency found from the data. The same comparison at the RX pad (crossings of VDDQ/2) is printed as `pad_height_error_pct` and `pad_width_error_pct` and gates nothing.

## Results

The IBIS file was written by `make ibis` and each corner was then run with `signoff sim signoff/brolane.toml ibis --corner CORNER` on 2026-12-20, one corner at a time, with other work on the machine. All figures are from the schematic.

| Column | Corner | pu, pd | Pull-up, pull-down at VDDQ/2 (ohm) | C_comp (fF) | driver, pad_esd (fF) | Rise 20 to 80 % | Fall 20 to 80 % |
|---|---|---|---|---|---|---|---|
| typ | tt | 32, 33 | 50.00, 49.49 | 151.1 | 31.2, 119.9 | 90.0 mV in 6.32 ps | 90.5 mV in 6.55 ps |
| min | ss | 55, 53 | 50.50, 50.02 | 171.8 | 34.1, 137.6 | 85.0 mV in 7.83 ps | 85.4 mV in 7.90 ps |
| max | ff | 16, 18 | 49.25, 48.92 | 132.4 | 30.3, 102.1 | 95.2 mV in 5.31 ps | 95.5 mV in 5.54 ps |

At tt the resistances agree with the driver bench (50.01 and 49.48 ohm at the same codes). The driver's own share of C_comp is the mean over the band, so it is lower than the driver bench's pad capacitance, which is the largest value over the band.

| Corner | Transistor eye at BUF_IN | IBIS eye at BUF_IN | Height error | Width error | At the RX pad: height, width error | CPU s |
|---|---|---|---|---|---|---|
| tt | 217.4 mV, 0.860 UI | 220.1 mV, 0.860 UI | 1.22 % | 0.07 % | 1.54 %, 0.61 % | 86 |
| ss | 180.8 mV, 0.856 UI | 187.2 mV, 0.861 UI | 3.53 % | 0.59 % | 3.53 %, 0.68 % | 74 |
| ff | 252.7 mV, 0.902 UI | 250.9 mV, 0.899 UI | 0.71 % | 0.29 % | 0.48 %, 0.44 % | 102 |

The specification allows 20 % on each, so the IBIS model meets both rows at all three corners, and pyibis-ami's parser loads the file (`parser_loaded = 1`) with no warning. The IBIS eye is a little more open than the transistors' at tt and ss, by 2.7 and 6.4 mV of height. We have not separated the cause.

Of the CPU time, the calibration took 24 to 35 s, the rest of the column (I-V sweep, AC and V-t decks) 9 to 11 s and the two eye decks 38 to 62 s. At ff both eye decks stop with a time step too small at the 3 ps largest step of the model chain's decks and run again at 2 ps, as the model chain's own decks do there, which is why ff costs the most.
