# Front end: the holders pumped the baseline under dense patterns

## What failed
The first lane's strobe front end at ss sat at 0.346 V under the 8 GHz 1010 pattern, against VDDQ at 0.285 V (see the note on the strobe losing its duty cycle). We added PRBS7 and a 64-bit 1010 clock to the nominal case of the frontend bench and ran the first lane's front end through it at every corner, with the bench's own decks run outside signoff (2026-12-20). The middle of the clock levels at buf_in moved away from the middle of the PRBS7 eye, and kept moving over the 64 bits:

| Corner | clock middle against PRBS7 middle (mV) | drift over the clock (mV) |
|---|---|---|
| ss | +7.5 | +2.5 |
| skew_vdd_high | +37.0 | +22.1 |
| skew_vdd_low | -45.1 | -30.0 |
| tt | -13.7 | -10.0 |
| ff | -21.9 | -14.2 |

## Cause
Three currents reached buf_in on every edge, and their balance changed with the corner.
- Ccomp on hold_mid was recharged from VDD while the NMOS holder was off and emptied into buf_in when it turned on, a charge pump of about 0.5 fF times 0.1 V a cycle.
- The NMOS holder was switched by stage2, two stages after the edge. After a falling edge its follower saw buf_in at VDDQ, about 0.4 V of gate drive against 0.1 V when holding, and pushed buf_in up for the whole buffer delay.
- The PMOS low holder, also switched by stage2, saw its gate drive grow with buf_in after a rising edge and pulled buf_in down for the buffer delay.

## Fix
The feedback switch of the NMOS holder now sits at the VDD end, so hold_mid charges from VDD and not from buf_in, and Ccomp is gone. The low holder has an NMOS in series that stage1 releases one stage earlier than stage2, and that saturates near 0.1 V, so its pull after a rising edge no longer grows with buf_in. The two holders' sizes were then balanced against each other:

| Attempt | ss | skew_vdd_high | skew_vdd_low | tt | ff |
|---|---|---|---|---|---|
| switch at the VDD end, no Ccomp | -10.6 / -8.6 | +17.4 / +7.6 | lost 28 of 168 output edges, buf_in down to 224 mV | | |
| series NMOS of 1 fin, NMOS holder 2 fins | +14.9 / +6.7 | +36.7 / +22.3 | +9.0 / +3.0 | | |
| series NMOS of 2 fins, NMOS holder 1 fin | -12.8 / -9.6 | -8.8 / -8.1 | -13.3 / -10.2 | -25.3 / -16.4 | -31.7 / -19.3 |
| series NMOS of 1 fin, NMOS holder 2 fins, first stage 8 over 60 fins (built) | +0.4 / -1.7 | +11.0 / +3.0 | -1.6 / -2.8 | -7.7 / -6.2 | -13.0 / -8.3 |

Each cell gives the clock middle against the PRBS7 middle and the drift over the clock, in mV. The first three rows come from the bench's decks run outside signoff, the last two from `signoff sim signoff/brolane.toml frontend --corner CORNER` (2026-12-20). We kept a PMOS as the low holder, as the specification's receiver paragraph describes. An NMOS alone on stage1 in its place gave a similar balance (+11.2 mV at ss, +16.3 at skew_vdd_high, +7.5 at skew_vdd_low). The specification also names a compensation capacitor against feed-through. We tried 0.3 fF from stage2 to buf_in on the third attempt's circuit at ss and skew_vdd_low. It slowed both delays by 4 to 6 ps and moved the clock middle by 2.3 mV at most, so the built circuit has none. The remaining drift at skew_vdd_high (+3.0 mV over 64 bits, +11.0 mV of offset) is the NMOS holder, which is strongest at the high VDD.
