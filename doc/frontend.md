# Receiver front end and pad

The receiver is the transition-driven AC-coupled front end from the paper "A 118.89 Tb/s/mm/pJ/bit 18-Gb/s/wire Run-Length-Tolerant Transition-Driven AC-Coupled Transceiver for Short-Reach Die-to-Die Interfaces" (its circuit description and the figures on feed-through and compensation). A 120 fF capacitor Ctran passes the edges of the pad to the node `buf_in`, which idles at VDDQ. A rising edge lifts `buf_in` by about k VDDQ and a falling edge brings it back. Holders keep the level through long runs, and a buffer turns `buf_in` into a full-swing CMOS signal `buf_out`. There is no reference voltage and no termination.

Our version differs from the paper in one place. The paper's buffer is a plain inverter from VDD, whose trip point follows VDD while the levels at `buf_in` follow VDDQ. Our first stage has its NMOS source on VDDQ, so its trip point sits a weak-inversion gate drive above VDDQ and follows VDDQ (see the skew corners below).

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
| Ctran | 120 fF | k = 0.95 to 0.97 against 4 to 6 fF at `buf_in`, and a long holder time constant |
| first stage pull-up | pmos_slvt, 6 fins, from VDD | sets the slower edge of stage 1 |
| first stage pull-down | nmos_slvt, 72 fins, source on VDDQ | 12 times the pull-up puts the trip point about 145 mV above VDDQ at tt |
| stages 2, 3, output | slvt/sram 3/2, rvt 4/3, rvt 8/6 | stage 1 only falls to VDDQ, so stage 2 has an slvt pull-up and a high-threshold pull-down |
| low holder | pmos_lvt, 1 fin, VDDQ to `buf_in`, gate on stage 2 | holds VDDQ through zeros (about 4 ns), released while the output is high |
| NMOS holder | two nmos_slvt, 2 fins each, in series from VDD | gates on `rst_b` and stage 2, pulls `buf_in` up through ones |
| clamp | pmos_sram, 1 fin, diode from `buf_in` to VDDQ | sets the high level against the NMOS holder with a VDDQ-referred drop |
| Ccomp | 0.5 fF on the NMOS holder's middle node | tops up `buf_in` for the buffer delay after a falling edge |
| reset | nmos_slvt, 12 fins, VDDQ to `buf_in` | under 100 ps time constant at 0 C |

The NMOS holder and the clamp both work in weak inversion in the high state, so the DC high level H lies between a follower drop below VDD and a diode drop above VDDQ. A DC sweep of this pair gave H - L of 253 mV at skew_vdd_low and 300 mV at skew_vdd_high, against about 280 mV for L + k VDDQ. With only the PMOS holder against the NMOS pair, as in the paper, it was 156 and 261 mV (doc/failures/frontend-holder-droop.md). The holders are weak, so within a 64-bit run `buf_in` stays close to L + k VDDQ and H only matters for runs far longer than 20 ns.

pad_esd is 118.8 fF of pad metal and two gate-off nmos_rvt clamps of 40 fins, one to vss and one to vddq. The clamps add about 1 fF, so the pad measures 119.9 fF at mid-swing (1 GHz, tt).

## Timing

| Relation | Value |
|---|---|
| rst asserted | at least 700 ps, the start-high case of the bench |
| line held low after rst is released | 32 UI (the architecture's rule, which the bench follows) |
| pad edge to `buf_out` (bench source edge to `buf_out` at VDD/2, through the 3 mm line) | 54 ps at ff to 76 ps at skew_vdd_low |

## Results

From `signoff sim signoff/brolane.toml frontend --corner CORNER` on 2026-12-19, through `channel/channel.sp` (channel_single) with pad_esd at both ends and a 50 ohm, 15 ps source. L and H are the averages of `buf_in` over the last 8 bits of the 64-bit runs of zeros and ones. Margins are against the nominal DC trip point, and each case passes 191 bits at each trip offset (382 bits).

| Corner | L (mV) | H (mV) | trip (mV) | H - trip | trip - L | sigma (mV) | k | tau (ns) | static (uA) | run errors | start-high errors |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 297 | 583 | 445 | 138 | 148 | 9.5 | 0.965 | 4.0 | 0.87 | 0 | 0 |
| ss | 283 | 557 | 410 | 148 | 127 | 9.8 | 0.972 | 5.7 | 2.7 | 0 | 0 |
| ff | 313 | 608 | 468 | 140 | 155 | 9.5 | 0.952 | 2.4 | 0.79 | 0 | 0 |
| skew_vdd_high | 293 | 579 | 423 | 156 | 130 | 10.1 | 0.956 | 3.3 | 6.5 | 0 | 0 |
| skew_vdd_low | 309 | 609 | 448 | 161 | 139 | 9.2 | 0.972 | 4.1 | 0.20 | 0 | 0 |

The holder time constant is the shorter of the two states (the low state, held by the lvt holder). In the high state it is about 20 ns at tt. The 3-sigma trip offset is applied as an NMOS threshold shift on the first stage that moves the trip point by +3 sigma or -3 sigma (about 28 mV), found from two probe sweeps. Sigma comes from 64 fixed-seed samples of 15 mV on each first-stage device. The later stages add little, because the first stage has a DC gain of 18 to 33 over the corners.

## Skew corners

The second review asked whether the skew corners can keep the trip point centred. We checked it with an ordinary VDD-to-VSS inverter (pmos_lvt 12 fins over nmos_sram 4 fins) sized to trip at the same point as our first stage at tt. The bench sweeps it at every corner and prints it as `plain_trip_mv` against the same L and H.

| Corner | plain trip (mV) | plain H - trip | plain trip - L | our smaller margin | plain smaller margin |
|---|---|---|---|---|---|
| tt | 446 | 138 | 149 | 138 | 138 |
| ss | 445 | 113 | 162 | 127 | 113 |
| ff | 458 | 150 | 146 | 140 | 146 |
| skew_vdd_high | 481 | 98 | 188 | 130 | 98 |
| skew_vdd_low | 422 | 187 | 113 | 139 | 113 |

The case held for the ordinary inverter. Its trip point rose 50 mV against L at skew_vdd_high and fell 40 mV at skew_vdd_low, so the smaller margin dropped by 40 mV. That is more than the 16 mV the architecture leaves for the model's 10 mV rows. Our first stage keeps the smaller margin between 127 and 140 mV at all five corners. What remains is a process and temperature spread of the weak-inversion gate drive, which puts the trip point about 10 mV below the middle at ss (105 C).

## What was not done

The load on `buf_out` in this bench is an equivalent of two samplers (two rvt inverters of 4 fins each), heavier than the real samplers' inputs. The lane bench loads it with the real samplers. Runs longer than 64 bits were not simulated, and neither were crosstalk, supply noise or the BUF_IN eye under PRBS, which the lane bench measures. The pad clamps were sized for capacitance only, since no ESD model is available.
