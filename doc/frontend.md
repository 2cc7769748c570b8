# Receiver front end and pad

The receiver is the transition-driven AC-coupled front end from the paper "A 118.89 Tb/s/mm/pJ/bit 18-Gb/s/wire Run-Length-Tolerant Transition-Driven AC-Coupled Transceiver for Short-Reach Die-to-Die Interfaces" (its circuit description and the figures on feed-through and compensation). A 120 fF capacitor Ctran passes the edges of the pad to the node `buf_in`, which idles at VDDQ. A rising edge lifts `buf_in` by about k VDDQ and a falling edge brings it back. Holders keep the level through long runs, and a buffer turns `buf_in` into a full-swing CMOS signal `buf_out`. There is no reference voltage and no termination.

Our version differs from the paper in two places. The paper's buffer is a plain inverter from VDD, whose trip point follows VDD while the levels at `buf_in` follow VDDQ. Our first stage has its NMOS source on VDDQ, so its trip point sits a weak-inversion gate drive above VDDQ and follows VDDQ (see the skew corners below). And we have no compensation capacitor. The paper uses one against the feed-through undershoot, but in our circuit every form we tried either pumped the baseline under dense patterns, slowed the first stage enough to upset the holder balance, or took the trip point off the PRBS7 eye middle at skew_vdd_high (failure notes "Front end: the holders pumped the baseline under dense patterns" and "Front end: the compensation capacitor upsets the holder balance"), so the holders are released early instead. Most of the undershoot that remains is the drift of the high level through a long run of ones, which a capacitor cannot cancel (results below).

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| pad | in | 0 to VDDQ | RX pad, after pad_esd |
| rst | in | VDD, active high | forces `buf_in` to VDDQ and turns the NMOS holder off |
| buf_out | out | 0 to VDD | high when the pad is high |
| vdd, vddq, vss | supply | 0.7 V, 0.3 V, 0 V | |

`.subckt rx_frontend pad rst buf_out vdd vddq vss dvtn=0 dvtp=0` and `.subckt pad_esd pad vddq vss`. The parameters dvtn and dvtp are threshold offsets (delvtrand, volts) on the first stage's NMOS and PMOS for mismatch runs. They default to zero, so an instance with the six ports alone is the nominal circuit.

## Circuit

| Device | Size | Why |
|---|---|---|
| Ctran | 120 fF | k = 0.96 to 0.98 against 3 to 5 fF at `buf_in`, and a long holder time constant |
| first stage pull-up | pmos_slvt, 8 fins, from VDD | |
| first stage pull-down | nmos_slvt, 60 fins, source on VDDQ | 7.5 times the pull-up puts the trip point 137.5 mV above VDDQ at ss, the middle of the PRBS7 eye there |
| stages 2, 3, output | slvt/sram 3/2, rvt 4/3, rvt 6/8 | stage 1 only falls to VDDQ, so stage 2 has an slvt pull-up and a high-threshold pull-down. The output's stronger pull-down makes up for that slow pull-down, so rise and fall delays match at ss |
| low holder | pmos_lvt, 2 fins, gate on stage 2, in series with nmos_rvt, 1 fin, gate on stage 1, to VDDQ | holds VDDQ through zeros. The NMOS lets go one stage after a rising edge and saturates, so the holder takes little charge during the buffer delay |
| NMOS holder | two nmos_slvt, 2 fins each, in series from VDD | the switch on stage 2 sits at the VDD end and the follower on `rst_b` at `buf_in`, so the middle node charges from VDD only |
| clamp | pmos_sram, 1 fin, diode from `buf_in` to VDDQ | sets the high level against the NMOS holder with a VDDQ-referred drop |
| reset | nmos_slvt, 12 fins, VDDQ to `buf_in` | under 100 ps time constant at 0 C |

The two holders are balanced against each other. After a rising edge the low holder pulls `buf_in` down until stage 1 falls, and after a falling edge the NMOS holder pushes it up until stage 2 falls. With the sizes above the two charges nearly cancel, so the middle of a 1010 pattern stays within 13 mV of the middle of the PRBS7 eye at every corner and drifts by at most 8.3 mV over 64 bits (table below). A stronger NMOS holder lifts the baseline at skew_vdd_high, where VDD is high, and a stronger low holder pulls it down at tt and ff.

The NMOS holder and the clamp both work in weak inversion in the high state, so the DC high level H lies between a follower drop below VDD and a diode drop above VDDQ. The holders are weak, so within a 64-bit run `buf_in` stays close to L + k VDDQ and H only matters for runs far longer than 20 ns.

pad_esd is 118.8 fF of pad metal and two gate-off nmos_rvt clamps of 40 fins, one to vss and one to vddq. The clamps add about 1 fF, so the pad measures 119.9 fF at mid-swing (1 GHz, tt).

## Timing

| Relation | Value |
|---|---|
| rst asserted | at least 700 ps, the start-high case of the bench |
| line held low after rst is released | 32 UI (the architecture's rule, which the bench follows) |
| RX pad at VDDQ/2 to `buf_out` at VDD/2, rising and falling | 18.8 ps falling at ff to 38.4 ps falling at skew_vdd_low |
| bench source edge to `buf_out`, through the 3 mm line | 53 ps at ff to 73 ps at ss and skew_vdd_low |

## Results

From `signoff sim signoff/brolane.toml frontend --corner CORNER` at each corner on 2026-12-22, on copies of the project at commit 8ad9b46, through `channel/channel.sp` (channel_single) with pad_esd at both ends and a 50 ohm, 15 ps source. The nominal case sends 64-bit runs of each level between isolated bits, then 127 bits of PRBS7 and a 64-bit 8 GHz clock (1010). L and H are the averages of `buf_in` over the last 8 bits of each run. The PRBS7 eye edges are the highest zero and lowest one at the phase of its largest opening, and its middle lies halfway between them. The clock middle is the mean of its ones and zeros at the same phase over its last 16 bits, and its drift is that middle minus the one over its first 16 bits. The delays are medians over every edge of the nominal case. The bench took 361 to 385 CPU seconds a point in these runs (nine points side by side on 8 cores), about 320 of them in the calibration and the driver run test below, which was part of it then and is now the frontend_driver bench with the same decks; without it the frontend bench takes about 50.

| Corner | L (mV) | H (mV) | trip (mV) | PRBS7 zeros up to (mV) | PRBS7 ones down to (mV) | trip minus PRBS7 middle (mV) | clock middle minus PRBS7 middle (mV) | clock drift (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 297.8 | 585.5 | 454.5 | 325.8 | 547.2 | +18.0 | -7.7 | -6.2 |
| ss | 281.9 | 557.0 | 422.5 | 323.9 | 516.2 | +2.5 | +0.4 | -1.7 |
| ff | 313.4 | 610.6 | 476.9 | 330.3 | 581.1 | +21.2 | -13.0 | -8.3 |
| skew_vdd_high | 290.3 | 576.8 | 437.4 | 321.2 | 546.5 | +3.6 | +11.0 | +3.0 |
| skew_vdd_low | 312.4 | 617.1 | 455.2 | 356.5 | 571.5 | -8.8 | -1.6 | -2.8 |

| Corner | rise (ps) | fall (ps) | rise minus fall (ps) | sigma (mV) | k | tau (ns) | static (uA) | run errors | start-high errors | zero-run undershoot (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 32.4 | 25.7 | +6.7 | 11.14 | 0.970 | 3.9 | 1.1 | 0 | 0 | -3.0 |
| ss | 36.7 | 35.8 | +0.9 | 11.38 | 0.977 | 6.2 | 3.5 | 0 | 0 | -2.0 |
| ff | 25.5 | 18.8 | +6.7 | 11.16 | 0.959 | 2.3 | 1.0 | 0 | 0 | -6.1 |
| skew_vdd_high | 23.6 | 23.4 | +0.3 | 11.73 | 0.962 | 2.9 | 8.4 | 0 | 0 | +11.6 |
| skew_vdd_low | 36.5 | 38.4 | -1.9 | 10.80 | 0.976 | 6.3 | 0.24 | 0 | 0 | -1.7 |

The zero-run undershoot is the lowest point of `buf_in` over the first 8 bits of the 64-bit run of zeros minus the level at the end of that run (`zero_run_undershoot_mv`). We read it as the feed-through undershoot of the specification's receiver paragraph.

The zero run starts from the level the run of ones left, less one coupled swing. Through 64 ones `buf_in` drifts from the level the rising edge left (which follows VDDQ) towards the DC high level of the NMOS holder and the clamp (which follows VDD and temperature). The bench prints that drift (`one_run_drift_mv`, the last 8 bits of the run of ones minus bits 2 to 9) and the lowest point of the zero run against VDDQ (`zero_run_floor_mv`, over the same 8 bits as the undershoot).

| Corner | zero-run floor below VDDQ (mV) | one-run drift (mV) |
|---|---|---|
| tt | -5.2 | -1.6 |
| ss | -5.1 | -3.9 |
| ff | -7.6 | -1.2 |
| skew_vdd_high | +16.9 | +11.8 |
| skew_vdd_low | -4.2 | -2.7 |

From the same runs. The drift makes up two thirds or more of the floor at ss and both skew corners. At tt and ff most of the floor was already in place when the run of ones began, left by the holders' per-edge balance under the isolated bits, where the low holder wins (see the clock middle figures). At skew_vdd_high the strong NMOS holder that lifts `buf_in` through the run of ones also keeps the trip point centred there, by pushing the PRBS7 middle up.

The trip point is within 5 mV of the PRBS7 eye middle at ss and skew_vdd_high, and 8.8 mV below it at skew_vdd_low, which misses the row there (failure note "Front end: trip point off the PRBS7 eye middle at skew_vdd_low"). At tt and ff it sits about 20 mV above the middle, which the rows do not bind, and the smaller PRBS7 margin there is still 92.7 and 104.3 mV. Rise and fall delays are within 2 ps of each other at ss, skew_vdd_high and skew_vdd_low, and 6.7 ps apart at tt and ff, where row l2_frontend_rise_fall does not bind.

The holder time constant is the shorter of the two held states (the low state at ss, where the high state gives 13.6 ns), and the static current the larger, both from the operating point and an AC run with no pattern. The static current is largest at skew_vdd_high (hot, with VDD high). The 3-sigma trip offset is applied as an NMOS threshold shift on the first stage, found from two probe sweeps, that moves the trip point up by 31.2 to 34.5 mV and down by 33.7 to 35.8 mV over the corners. Sigma comes from 64 seeded samples (seed 7) whitened to exactly 15 mV on each first-stage device with no correlation between the two, so 3 sigma is 32.4 to 35.2 mV; row frontend_trip_sigma holds the sigma within 3 % of 15 mV times the root sum of squares of both devices' trip sensitivities (-0.70 and +0.30 V/V at ss). Each run case passes 191 bits at each trip offset (382 bits).

## Run test from the driver

The run test above takes an ideal 50 ohm source with 15 ps edges. The frontend_driver bench (benches/frontend_driver.py) runs the TX predriver and driver, fed with serial data through 100 ohm as the lane bench feeds its neighbours, through pad_esd, channel_single and pad_esd with one pad_esd on each pad as in tx_lane and rx_lane. It first runs the logic's calibration on the transistor replica and comparator at the corner (`zq.calibrate()`), then drives at the calibrated codes and at one and two codes weaker on both sides, each at +3 and -3 sigma, six decks of 280 bits. The pattern alternates 64-bit runs, each followed by isolated bits two apart: 64 ones, 64 zeros, 11101101100, the rest of a 64-bit zero run, 64 ones and 00010010011. The zero run after the complement starts lower than a run after idle, so the run of ones after it does too. The bench samples each deck where the nominal case is sampled, from that deck's own RX pad crossings, and prints the wrong bits (row frontend_driver_runs, at every corner) and the smallest margin of an isolated bit past the shifted trip point: the highest point of an isolated one above it, or the lowest point of an isolated zero below it. Same runs as the tables above.

| Corner | calibrated pu, pd | wrong bits of 1,668 | smallest margin at +3 sigma, codes calibrated / -1 / -2 (mV) | at -3 sigma (mV) |
|---|---|---|---|---|
| tt | 32, 33 | 0 | 64.1 / 62.9 / 61.5 | 90.1 / 88.6 / 88.2 |
| ss | 55, 53 | 0 | 52.3 / 51.3 / 50.2 | 63.3 / 62.1 / 61.5 |
| ff | 16, 18 | 0 | 79.2 / 77.0 / 75.6 | 107.5 / 106.2 / 104.7 |
| skew_vdd_high | 34, 36 | 0 | 79.4 / 78.2 / 77.2 | 88.8 / 88.0 / 86.7 |
| skew_vdd_low | 34, 33 | 0 | 83.0 / 81.8 / 80.2 | 65.6 / 64.1 / 63.7 |

Each code weaker costs the isolated bits about 1 mV at ss. The smallest margin is that of an isolated one at +3 sigma at ss, where the ones follow a run of ones and three zeros and start from about 280 mV, 5 mV below VDDQ. A second pad_esd on the RX pad, which no level of the design has, takes about 17 mV off the isolated ones there and loses them at pull-up code 53 (failure note "Front-end bench: the run test never driven by the TX driver").

## Parameters for the link model

`model_parameters()` in benches/frontend.py runs the trip sweep, the mismatch sweep, the nominal case and the small-signal runs at the corner in the environment, and returns the coupling ratio, levels after runs, under PRBS7 and under the clock, holder time constant, trip point and its 3-sigma offset, and the rise and fall delays, in SI units. Its docstring lists the keys. It takes 27 CPU seconds at ss (the bench's decks run outside signoff, 2026-12-20).

## In the lane at ss

`BROLANE_PU_CODE=57 BROLANE_PD_CODE=53 signoff sim signoff/brolane.toml lane --corner ss` on 2026-12-20 ran the whole lane with the front end of that day (output inverter 8 over 6 fins), the ss calibrated driver codes, both neighbours switching and the first lane's single-ended strobe. The strobe front end is still lost at ss, so the 25 wrong bits of that run say nothing about the data path. The eye figures are measured regardless.

| Figure at ss | first lane, calibrated codes | this front end | design target |
|---|---|---|---|
| BUF_IN above the trip point (mV) | 88.5 | 73.2 | 70 |
| BUF_IN below the trip point (mV) | 51.2 | 65.8 | 70 |
| BUF_OUT eye width (UI) | 0.19 | 0.47 | 0.8 |

Reading that run's waveforms, the RX pad eye at VDDQ/2 was 0.52 UI wide and `buf_in` at the trip point 0.53 UI, and the front end's delays from the pad to `buf_out` were 35.1 ps rising and 37.1 ps falling, spread over 3.6 and 1.6 ps. So the front end now takes about 0.05 UI off the eye it is given, and the rest of the missing width is already missing at the RX pad, where the TX serializer's pattern-dependent jitter lands (design review, finding L12). The two BUF_IN sides add up to 139 mV, so centring alone cannot give 70 mV on both (failure note "Front end: lane targets at ss").

## Skew corners

The second review asked whether the skew corners can keep the trip point centred. We checked it with an ordinary VDD-to-VSS inverter (pmos_lvt 12 fins over nmos_sram 4 fins) sized to trip with the first cut of our first stage at tt. The bench sweeps it at every corner and prints it as `plain_trip_mv`. Against the PRBS7 eye of the table above:

| Corner | plain trip (mV) | plain smaller PRBS7 margin (mV) | our smaller PRBS7 margin (mV) |
|---|---|---|---|
| tt | 445.8 | 101.4 | 92.7 |
| ss | 444.6 | 71.6 | 93.6 |
| ff | 458.4 | 122.7 | 104.3 |
| skew_vdd_high | 480.8 | 65.7 | 109.0 |
| skew_vdd_low | 422.2 | 65.7 | 98.7 |

The ordinary inverter's trip point moves 58 mV between the two skew corners while the eye middle moves 30 mV the other way, so its smaller margin falls to 66 mV there. Ours keeps 93 to 109 mV at all five corners. What remains is that the eye middle scales with VDDQ (about L + 0.48 VDDQ), while our trip is VDDQ plus a gate drive that depends on VDD and temperature, which leaves skew_vdd_low 8.8 mV low.

## Crossed corners

Besides the five corners, we ran the bench once at four crossings of the specification's ranges, with the options below added to `signoff sim signoff/brolane.toml frontend`, on copies of the project at commit 8ad9b46 on 2026-12-22 (ss at 0 C is the point of row frontend_runs_ss_cold in the ss run above). Rows l2_frontend_rise_fall and l10_frontend_trip_centring bind at ss (l10 also at the skew corners), so they are judged at the two ss crossings and only printed at the two ff ones.

| Crossing | Options | trip (mV) | trip minus PRBS7 middle (mV) | rise minus fall (ps) | run errors | start-high errors | k | tau (ns) | static (uA) | plain trip (mV) | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss, 0 C | `--corner ss --at temp=0` | 441.2 | +22.2 | +9.6 | 21 | 0 | 0.978 | 7.6 | 0.30 | 425.3 | 374 |
| ff, 105 C, low supplies | `--corner ff --at temp=105 --at vdd=0.665 --at vddq=0.285` | 414.2 | -7.9 | -1.5 | 0 | 0 | 0.961 | 2.8 | 5.2 | 439.6 | 323 |
| ss, passives at 0.85 | `--corner ss --at res_scale=0.85 --at cap_scale=0.85` | 422.5 | +1.7 | +0.1 | 0 | 0 | 0.969 | 4.6 | 3.5 | 444.7 | 326 |
| ff, passives at 1.15 | `--corner ff --at res_scale=1.15 --at cap_scale=1.15` | 476.9 | +26.9 | +11.9 | 0 | 0 | 0.969 | 3.1 | 0.98 | 458.4 | 337 |

| Crossing | L (mV) | H (mV) | PRBS7 zeros up to (mV) | PRBS7 ones down to (mV) | calibrated pu, pd | driver run test, wrong bits of 1,668 | smallest isolated-bit margin (mV) |
|---|---|---|---|---|---|---|---|
| ss, 0 C | 283.5 | 560.5 | 323.2 | 514.7 | 48, 47 | 20 | 40.3 |
| ff, 105 C, low supplies | 283.8 | 553.5 | 305.6 | 538.6 | 23, 23 | 0 | 73.2 |
| ss, passives at 0.85 | 282.4 | 554.2 | 303.3 | 538.4 | 39, 35 | 0 | 70.9 |
| ff, passives at 1.15 | 312.1 | 612.5 | 348.1 | 551.8 | 32, 37 | 0 | 54.8 |

The ss crossing at 0 C misses three rows. All 21 errors of the run test are in the +3 sigma case, where a one that follows a zero reaches `buf_out` after the bench's sampling instant. At 0 C the trip point is 19 mV above its value at ss and 105 C, and the input NMOS, in weak inversion already, has even less gate drive. The driver run test there loses 20 bits, all at +3 sigma: the second and third isolated ones after the run of ones never reach `buf_out`, and the other ones after a zero reach it 147 to 158 ps after their bit starts, against 111 to 117 ps at -3 sigma, though every isolated bit clears the shifted trip point by 40.3 mV or more. This is open. A faster stage2 halved the errors of the run test. A weaker low holder removed them but took the trip centring and the rise and fall delays out of their rows at ss and skew_vdd_high, and a first stage three times larger with a larger Ctran removed them at 11.7 uA of static current at ss and 28.2 uA at skew_vdd_high (failure note "Front-end bench: stopped at two crossed corners", section "Attempts at the run test at ss and 0 C"; those attempts ran at the narrower offset of the time, which lost 10 bits). The passives crossing at ss meets every row. At ff with the passives at 1.15 the trip point sits 26.9 mV above the PRBS7 middle and the delays are 11.9 ps apart, both larger than at ff, but the smaller PRBS7 margin there is still 75.0 mV.

## What was not done

The input NMOS still works in weak inversion at ss. The new sizes give it 137.5 mV of gate drive at the trip point instead of 125 mV, but a source below VDDQ, which would give it strong inversion, needs a bias current beyond the static budget or a reference (failure note "Front end: rise and fall delays apart at ss"). The load on `buf_out` in this bench is an equivalent of two samplers (two rvt inverters of 4 fins each), heavier than the real samplers' inputs. The lane bench loads it with the real samplers. Runs longer than 64 bits were not simulated, and neither were crosstalk or supply noise, which the lane bench covers in part. The pad clamps were sized for capacitance only, since no ESD model is available. The driver run test feeds the predriver's serial input from a 100 ohm source with 15 ps edges, not from the serializer.
