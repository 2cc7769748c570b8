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
