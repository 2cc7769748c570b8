# Front-end bench: stopped at two crossed corners

## What failed
`make crossed` on 2026-12-20 ran the frontend bench at four crossings of the specification's ranges. Two of them stopped the bench before it printed a figure:

| Crossing | Command | Where it stopped |
|---|---|---|
| ss at 0 C | `signoff sim signoff/brolane.toml frontend --corner ss --at temp=0` | small_signal deck, "AC operating point failed", NaN from `xcouple_low.buf_in` on, after 124 CPU s |
| ff at 105 C, VDD 0.665 V, VDDQ 0.285 V | `signoff sim signoff/brolane.toml frontend --corner ff --at temp=105 --at vdd=0.665 --at vddq=0.285` | trip_plain sweep, "the transfer curve rises; the first stage must invert" |

## Cause
At ss and 0 C the small-signal deck held all four front-end copies (coupling and holder impedance, low and high state) plus the pad in one operating point. ngspice went through gmin and source stepping and gave up. Each copy alone converges at once (gmin stepping, 0.1 s), so the deck and not the circuit was at fault. This is the same weak-inversion hold of `buf_in` that the note "Front-end bench: operating point failed at the cold corners" describes for the transient cases.

At ff, 105 C and 0.665 V the trip sweep of the plain reference inverter (nmos_sram under pmos_lvt, review case R1) landed on a false solution at its first point, VIN = VDD. The output sat 50 mV above the input over the whole sweep (715 mV at 665 mV in), with the PMOS internal drain node at -16 kV and 16 MA drawn from VDD. Each later point starts from the one before, so the whole curve followed it, and the first check it met was the one for a rising curve. An operating point at the same input found 0.1 mV, and the sweep upwards from 0 V found the real curve. Our first stage swept correctly at this crossing, and the sweep range covers the stage's swing. The check was right to stop the bench.

## Fix
The small-signal copies now run in decks of their own (five decks: two coupling, two holder, the pad), with the same sources as before. The trip sweeps set every output to 0 V with `.nodeset` for the first point, which is where an inverting stage sits at VIN = VDD. The trip function also refuses an output more than 10 mV outside 0 to VDD, and names it a false operating point, so a repeat shows its real cause.

Both crossings then ran to the end (2026-12-20, commands above, `--out build/x1` and `build/x2`). The figures are in "Crossed corners" of the front-end document. The five corners kept every row's figure.

## What the ss crossing showed
With the bench running, ss at 0 C misses three rows: 10 run errors out of 382 bits, trip minus PRBS7 middle +22.2 mV and rise minus fall +7.6 ps. Every error is in the +3 sigma case (trip raised 26.7 mV to about 468 mV), on a one that follows a zero. `buf_in` still rises to 517 to 524 mV on those bits, but `buf_out` crosses VDD/2 only 110 to 121 ps after the source edge, where the -3 sigma case crosses about 81 ps after it. The bench samples 110 ps after the source edge (half a UI plus the nominal delay), so those ones are read as zeros. At 0 C the input NMOS has a higher threshold, so the trip point sits 19 mV above its ss value at 105 C and the stage, in weak inversion already at ss, has less gate drive still. This is a weakness of the circuit and is not mended yet.

## Attempts at the run test at ss and 0 C
Row frontend_runs_ss_cold binds the run test at ss and 0 C. Every attempt changed only the front end's netlist. Attempts 1 to 3 were run with `signoff sim signoff/brolane.toml frontend --corner ss --at temp=0` on 2026-12-20, and attempt 2, which met the cold row, went on with `--corner ss` and `--corner skew_vdd_high` (each of these also reruns the row's own 0 C crossing). The later attempts are design runs of the bench script outside signoff, with the same corner settings and netlist, on the same day. That harness repeated the signoff figures of the built circuit at ss and at ss, 0 C exactly. A rerun of the built circuit through signoff also repeated the figures above (10 errors, trip minus PRBS7 middle +22.2 mV, rise minus fall +7.6 ps).

### Where the time goes
The bench samples every bit at its centre plus the mean of the nominal rise and fall delays from the source. We call lateness the delay of the latest one in the +3 sigma case minus that mean, both from the middle of the source edge. A one is read wrong once its lateness passes half a UI less half the source edge, 23.75 ps. The built circuit reaches 34.7 ps at 0 C and 15.2 ps at ss. Note that a faster falling edge moves the sampling instant earlier, so it makes the +3 sigma ones later, not earlier.

The slowest ones follow the 64-bit run of zeros, where `buf_in` starts from L. In the +3 sigma run deck at 0 C, with the internal nodes saved, `buf_in` crosses the shifted trip point (468 mV) 51 ps after the source edge's middle on the latest of them. Stage1 reaches the middle of its swing 25 ps later, stage2 takes another 18 ps and stage3 with the output stage 19 ps. The +3 sigma ones come 31 ps later than the -3 sigma ones at 0 C (medians), against 18 ps at ss, because the input NMOS works in weak inversion with about 50 mV of overdrive.

### Attempts

| Attempt | Change | errors at ss, 0 C | lateness at 0 C (ps) | trip minus PRBS7 middle at 0 C (mV) | rise minus fall at 0 C (ps) | run |
|---|---|---|---|---|---|---|
| built | | 10 | 34.7 | +22.2 | +7.6 | signoff |
| 1, faster stage2 | stage2 pull-up pmos_slvt 3 to 6 fins | 5 | 27.4 | +19.8 | -1.8 | signoff |
| 2, weaker low holder | attempt 1, and the low holder's series NMOS nmos_sram instead of nmos_rvt | 0 | 22.9 | +6.6 | -10.8 | signoff |
| 3, both holders weaker | stage2 5 over 3 fins, series NMOS nmos_sram, NMOS holder switch nmos_lvt instead of nmos_slvt | 9 | 26.9 | +16.8 | +1.1 | signoff |
| 4, pull-up partly lvt | first stage pull-up pmos_slvt 4 fins with pmos_lvt 8 fins, pull-down 64 fins | 9 | 29.6 | +11.5 | +1.1 | design run |
| 5, attempt 4 scaled | pull-up 6 slvt and 12 lvt fins, pull-down 96 fins | 9 | 29.4 | +14.7 | +4.2 | design run |
| 6, more lvt | pull-up 2 slvt and 8 lvt fins, pull-down 40 fins | 14 | | +9.6 | +0.1 | design run |
| 7, pull-up all lvt | pull-up pmos_lvt 8 fins, pull-down 24 fins | 21 | | -1.4 | -6.6 | design run |
| 8, attempts 3 and 4 together | | 5 | 25.3 | +7.9 | -3.8 | design run |
| 9, feed-forward to stage2 | attempt 4 with 1 fF or 2 fF from `buf_in` to stage2 | bench stopped | | | | design run |
| 10, attempt 8 with a larger first stage | pull-up 8 slvt and 16 lvt fins, pull-down 128 fins, Ctran 200 fF | 1 | 23.8 | +10.2 | -0.9 | design run |
| 11, the same, larger still | pull-up 12 slvt and 24 lvt fins, pull-down 192 fins, Ctran 280 fF | 0 | 23.4 | +10.7 | +0.1 | design run |

In attempts 6 and 7 some +3 sigma ones never reached `buf_out`, so their lateness has no figure. In attempt 9 the nominal case gave 144 (1 fF) and 66 (2 fF) output crossings for 168 source edges, and the bench stopped there.

The attempts that kept the cold row's neighbours were also run at ss:

| Attempt at ss | run errors | lateness (ps) | rise minus fall (ps) | trip minus PRBS7 middle (mV) | clock middle minus PRBS7 middle (mV) | clock drift (mV) | static (uA) | run |
|---|---|---|---|---|---|---|---|---|
| built | 0 | 15.2 | -1.5 | +2.5 | +0.4 | -1.7 | 3.5 | signoff |
| 1 | 0 | 10.9 | -11.1 | -0.6 | +5.3 | +1.3 | 3.5 | design run |
| 2 | 0 | | -16.1 | -9.7 | +19.3 | +8.9 | 3.5 | signoff |
| 2 at skew_vdd_high | 0 | | -11.8 | -13.2 | +35.7 | +21.3 | 8.4 | signoff |
| 3 | 0 | 14.4 | -3.3 | +3.4 | +2.2 | -0.4 | 5.4 | signoff |
| 4 | 0 | 14.6 | -3.1 | -1.7 | +1.9 | -0.8 | 2.6 | design run |
| 8 | 0 | 14.0 | -4.7 | -0.3 | +3.1 | 0.0 | 4.1 | design run |
| 10 | 0 | 13.3 | -3.2 | -0.3 | +0.6 | -1.7 | 7.9 | design run |
| 10 at skew_vdd_high | 0 | | +1.9 | +13.5 | +2.7 | +0.2 | 19.0 | design run |
| 11 | 0 | | -3.0 | -0.8 | 0.0 | -2.2 | 11.7 | design run |
| 11 at skew_vdd_high | 0 | | +2.4 | +14.4 | +1.9 | -0.3 | 28.2 | design run |
| built at skew_vdd_high | 0 | | -1.6 | +3.6 | +11.0 | +3.0 | 8.4 | design run |

### What the attempts show
A larger stage2 pull-up lets stage2 switch earlier in the slow fall of stage1, which helps most where stage1 is slowest. But it also makes every rising edge faster than the falling ones at every temperature, and attempt 1 already puts rise minus fall at -11.1 ps at ss while leaving 5 errors at 0 C. Attempt 2 met the cold row because the weaker series device takes less charge from `buf_in` while stage1 is still falling after a rising edge, so the ones reach higher (PRBS7 ones down to 526.3 mV against 514.7 mV at 0 C). That moves the holder balance at every corner, though. The baseline is pumped up under the clock, the PRBS7 middle rises 12 to 17 mV, and the trip centring row is lost at ss and skew_vdd_high, with rise minus fall far outside 5 ps at ss. Since two binding rows were lost, tt, ff and skew_vdd_low were not run for it. Attempt 3 balanced the holders again by weakening the NMOS holder's switch too, and kept its rows at ss, but the ones then rise only 5 mV higher than built and the faster falling edge moves the sampling instant earlier.

Attempt 4 goes after the cause. With part of the pull-up in pmos_lvt, the pull-up works closer to weak inversion, like the input NMOS, so the trip point moves less with temperature (15 mV from 105 C to 0 C in a DC sweep of the stage alone, against 19 mV), and the trip offset at 0 C halves. It keeps every row at ss, but the lateness falls by only 5 ps. The lower trip point shortens the nominal rise and the +3 sigma rise nearly alike, so the latest +3 sigma one still comes 29.0 ps after the nominal rise, against 30.6 ps built, and most of the gain comes from rise and fall moving together. More lvt (attempts 6 and 7) centres the trip at 0 C, but the stage then has less current still and loses edges. DC sweeps of the same stages also show the trip at skew_vdd_high rising 2.5 to 7.6 mV against ss as lvt fins are added, where the centring row has 1.4 mV to spare. Scaling the whole first stage (attempt 5) adds as much load on `buf_in` as it adds current. With Ctran raised in step, so that k stays at 0.97 at ss and 0 C (0.96 to 0.95 at skew_vdd_high, against 0.962 built), the larger stage does help (attempts 10 and 11), and three times the first stage meets the cold row with 0.35 ps to spare. But the static current grows with the stage, from 4.1 uA at ss for attempt 8 to 7.9 and 11.7 uA for twice and three times the stage. Attempt 11 draws 11.7 uA at ss and 28.2 uA at skew_vdd_high against the 10 uA row, and attempt 10 draws 19.0 uA at skew_vdd_high. With both holders weaker, as in attempt 3, the PRBS7 middle at skew_vdd_high also falls, which the strong NMOS holder had lifted, so the trip sits 13.5 to 14.4 mV above it there. Attempt 8, the best that keeps ss without a larger first stage, still loses 5 bits at 0 C and leaves rise minus fall at -4.7 ps at ss, 0.3 ps inside the row.

## Status after the attempts
The built circuit is unchanged and the cold row stays unmet. The limit is the speed of the first stage at small overdrive. Its input NMOS works in weak inversion, and at 0 C and +3 sigma it is left with about 50 mV of overdrive on the ones that follow a run of zeros. Each change that sped those ones up enough broke another row. Weaker holders (attempt 2) moved the balance and lost the trip centring and the rise and fall delays at ss, a faster stage2 (attempt 1) skewed rise against fall beyond the ss row before it met the cold row, and a first stage three times the size (attempt 11) drew more than the static current budget at ss and skew_vdd_high. So the 10 uA budget bounds the stage's size and with it its speed at small overdrive. A first stage with more current per unit of drain capacitance at the trip point, for example an input device in moderate inversion with a source below VDDQ, needs a bias that we have not found within that budget. The lateness figure printed here is not part of the bench. It was read from the run folders of the runs named above.
