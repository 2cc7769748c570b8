# Channel model

The data line is a 3 mm interposer trace, 2 um wide at 6 um pitch over a ground plane, with a switching neighbour on each side. We model it as three coupled RLGC ladders (aggressor, victim, aggressor) in `channel/channel.sp`, and the strobe gets its own uncoupled copy of the same line. The netlist is written by `channel/gen.py` and is never edited by hand. It is a bench model, so it holds no kit devices and runs in plain `ngspice -b`.

Each line has 30 sections of 0.1 mm. A section is a series DC resistance, the external inductance and five parallel R-L branches in series with them, which make the resistance rise with frequency and carry the internal inductance that goes with it. Every node has its capacitance to ground split into a lossless part and four series R-C branches, which give a dielectric loss with a flat loss tangent from 0.1 to 40 GHz. Neighbours are coupled by a capacitor at every node and by a K element between the external inductors of every section. The end nodes carry half a section of shunt elements, so the ladder is symmetric.

| Subcircuit | Ports, in order |
|---|---|
| `channel_coupled` | `a1_near v_near a2_near a1_far v_far a2_far` |
| `channel_single` | `near far` |

Ground is the global node 0. Every R is written `{value*res_scale}` and every C `{value*cap_scale}`, so the including bench must define both parameters. Inductors are not scaled. The pads (120 fF at each end) are not part of the channel and are placed by the bench.

## Line parameters

| Parameter | Value, per mm | Note |
|---|---|---|
| L, self | 0.40 nH | total at 8 GHz |
| C, self | 170 fF | total at 8 GHz, including the coupling to neighbours |
| Lm, neighbours at 6 um | 0.04 nH | |
| Cm, neighbours at 6 um | 10 fF | |
| Lm, aggressors at 12 um | 0.0116 nH | image model, see below |
| Cm, aggressors at 12 um | none | screened by the victim |
| R at DC | 5.5 ohm | |
| R at 8 GHz | 9.78 ohm | from the fit |
| tan(delta) | 0.01 | our assumption |

The resistance follows R(f)^4 = Rdc^4 + (ks^2 f)^2, with f in GHz. It is flat at low frequency, rises as f^2 near the onset and as ks times the square root of f well above it. The R-L branches are fitted to this curve by non-negative least squares and match it within 0.2 % up to 60 GHz.

A resistance that nearly doubles by 8 GHz brings internal inductance with it (0.25 nH/mm at DC and 0.15 nH/mm at 8 GHz in our ladder). We therefore read the 0.40 nH/mm and 170 fF/mm of the architecture as totals at 8 GHz, and the external inductance comes out at 0.251 nH/mm. With 170 fF/mm that is an effective permittivity of 3.8, which is what a line buried in oxide should show, so we take it as a sanity check. The K value between neighbours is Lm over the external inductance (0.159), because internal inductance couples to nothing.

The two aggressors are coupled magnetically only. For two wires over a ground plane Lm goes as ln(1 + (2h/s)^2), and fitting the height h to 0.04 nH/mm at 6 um gives 0.0116 nH/mm at 12 um. Their capacitive coupling is screened by the victim between them and is left out. The dielectric branches load only the capacitance to ground, and the coupling capacitors are lossless.

## Loss fit

One parameter is fitted, the skin coefficient ks. Everything else stays at the values above. `gen.py` runs an ngspice AC analysis of the victim at 8 GHz between 50 ohm ports, with both aggressors terminated in 50 ohm at both ends and no pads, and moves ks by the secant method until |S21| is 2.5 dB. The result is rounded to four decimals before the netlist is written, so a rerun gives the same file. The fitted value is written into the netlist header.

| Fit result | Value |
|---|---|
| ks | 3.3684 ohm/mm/sqrt(GHz) |
| victim loss at 8 GHz | 2.500 dB |
| strobe line loss at 8 GHz | 2.468 dB |

The strobe line loses a little less than the victim because it has no neighbours to lose energy into.

## Results

All figures below come from ngspice runs of the committed netlist at res_scale = cap_scale = 1, made by `python3 channel/gen.py --report`. They describe the channel model alone, not transistors.

| Figure | Value |
|---|---|
| victim \|S21\| at 8 GHz | 2.500 dB |
| victim \|S11\| at 8 GHz | -15.4 dB |
| NEXT, one aggressor, at 8 GHz | -25.4 dB |
| FEXT, one aggressor, at 8 GHz | -37.7 dB |
| victim loss at res_scale = cap_scale = 0.85 | 2.20 dB |
| victim loss at res_scale = cap_scale = 1.15 | 2.84 dB |
| pulse peak, ladder against FFT of S21 | -0.30 % |
| pulse RMS error over peak | 0.045 % |

The crosstalk is for one aggressor. Both aggressors switching together add coherently, which is 6 dB more.

![Victim insertion loss, NEXT and FEXT](channel_loss.png)

The figure was made by `python3 channel/gen.py --plot doc/channel_loss.png`, from an AC sweep of the committed netlist.

### Pulse check

The ladder's transient pulse is checked against an FFT of its own S21. The victim is driven through 50 ohm by a 62.5 ps pulse with 15 ps edges and its far end is read across 50 ohm. The same S21, swept in 25 MHz steps to 100 GHz, is turned into a scikit-rf network, extrapolated to DC and convolved with the same pulse. The test allows 3 % on the peak and 2 % of the peak in RMS error. The two agree far better than that, which shows that the transient time step and the ladder's bandwidth are adequate for the lane.

### Far-end step and neighbours

This is the check for design review finding F2. Each line is driven from 0 to 0.3 V through 50 ohm with 15 ps edges (0 to 100 %). Every end carries a 120 fF pad and the far ends are left open, as in the real link. The aggressors stay at 0 (quiet), rise with the victim (alike) or fall from 0.3 V (opposite). The first step is read at the victim's far end one UI after the quiet case crosses 0.15 V, which is 125.7 ps after the start of the run, and the same instant is used for all three cases.

| Neighbours | Far-end step | Against quiet | Largest difference from quiet |
|---|---|---|---|
| quiet | 282.6 mV | 100.0 % | |
| alike | 290.9 mV | 102.9 % | +19.0 mV |
| opposite | 274.3 mV | 97.1 % | -19.0 mV |

The test requires the opposite case to keep at least 80 % of the quiet step, and the 6 um pitch holds it at 97 %. Note that the difference from quiet peaks at 19 mV during the edge and falls to 8.3 mV by the sampling instant.

## Regenerating and testing

`python3 channel/gen.py` refits ks and rewrites `channel/channel.sp`. `python3 channel/gen.py --check` refits and fails if the committed file differs. The ngspice decks go to `build/channel/`. `tests/test_channel.py` checks that the committed netlist matches the generator, the 2.5 dB loss within 0.1 dB, the pulse check, the far-end steps, and the measurement functions on signals with known answers. It runs in about 12 s with one ngspice at a time.
