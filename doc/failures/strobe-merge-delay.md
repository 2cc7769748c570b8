# rx_strobe_merge: the merge took 142 ps of the strobe path

Design review V1 asks for the strobe path from the merge input to the samplers to be at most 200 ps at ss at delay code 0, because its drift with VDD and temperature after training grows with its length. In the lane of V1 that path took about 570 ps at ss at code 40. rx_delay is being shortened on its own. This note covers the merge.

## What we measured

Design runs at ss on the stand-in inputs of the strobe bench's trim table (an 8/6-fin inverter behind 100 ohm, 15 ps edges, 76.4 ps high in each period), with rx_delay at code 0, rx_clkbuf and a 14-fin inverter on each clock behind the merge, ngspice, 2026-12-21. rx_delay and rx_clkbuf were also run on their own from an isolated edge.

| Part at ss, merge at code 32 | Set path (in_c rising) | Reset path (in_t rising) |
|---|---|---|
| input stage and eight loaded stages | 108.2 ps | 108.7 ps |
| two buffer inverters | 15.0 ps | 15.3 ps |
| stack, held node and output inverter | 18.5 ps | 18.4 ps |
| merge, input to `out` | 141.7 ps | 142.4 ps |

rx_delay took 370.6 ps at code 0 and rx_clkbuf 23.9 ps to the rising edge of ck (24.9 ps to ck_b), so the path from the merge input to ck was about 536 ps at code 0. The chains were 76 % of the merge.

## Cause

The chains were long because of the loads. A load was a PMOS gate on a chain node with source and drain on its enable. Off, such a gate still carries its overlap and fringe capacitance. On a 4-fin stage at ss, one fin of it added 0.12 ps off and 0.29 ps on, so every picosecond of trim brought 0.7 ps that no code takes away. The 4-fin stages could drive only about 32 fins a node within the 49 ps short phase of the stretched strobe, so the 44 ps of trim needed eight loaded stages, with their own delay on top.

A switch in series with a capacitor does better. The same stage saw 0.12 ps off and 0.36 ps on from a 1-fin transmission gate alone, and 0.06 ps off and 0.59 ps on (rising edge) from a 1-fin NMOS switch with 0.3 fF behind it. With the off load small, the whole trim fits on one node, and a strong stage can drive it.

## Attempts

All rows are design runs at ss of the bench's trim table code on the merge alone, ngspice, 2026-12-21. Each has one loaded stage on each path, with a fixed copy of the bank at code 32 on the set path. The first three were run at codes 0, 1, 31, 32, 33, 62 and 63 only. Delays are from in_c and in_t rising to `out` at code 32.

| Trim stage and bank | Steps (ps) | Below and above code 32 (ps) | Set and reset delay (ps) | Result |
|---|---|---|---|---|
| 4-fin stage, transmission gates of 1, 1, 1, 1, 2 and 4 fins with 0.1 fF a unit | 1.88 from code 0, -3.72 at 32 | 10.5 and 2.0 | 38.2 and 46.0 | steps too large, the carry to 32 goes back |
| the same with 0.045 fF a unit and gates of 1, 1, 1, 2, 4 and 8 fins | 1.65 from code 0, -2.47 at 32 | 12.9 and 6.6 | 46.4 and 51.8 | the gates and the wire of each bit's net are most of its load, so the weights are not binary |
| 8-fin stage, NMOS switches of 2^b fins, no capacitor | -2.64 from code 62 | 14.1 and 1.1 | | `trim` no longer reached ground in the short phase at high codes |
| 8-fin PMOS and 16-fin NMOS, transmission gates of 2^b fins, enable drivers of 1 to 8 fins | 0.54 to 0.74 | 22.4 and 18.9 | 62.4 and 67.1 | even, but 4 ps of duty error at code 32 and too slow |
| as above with 4-fin edge buffers, 6 and 8-fin stacks, 3-fin output and a 12-fin NMOS | 0.28 to 0.68 | 19.7 and 12.2 | | the steps shrink towards code 63, the NMOS is too weak to return `trim` |
| the same with a 24-fin NMOS and 4-fin inputs | 0.53 to 0.71 | 20.9 and 20.3 | 58.0 and 61.9 | even, but the trim rests on the wire estimate alone |
| 10-fin PMOS, 28-fin NMOS, 5-fin inputs, 0.06 fF a unit (kept) | 0.54 to 0.72 | 21.2 and 20.4 | 56.3 and 60.2 | kept |
| the same with a 1-fin PMOS gate to vdd in place of the capacitor | 0.55 to 0.67 | 20.2 and 19.2 | | 9.3 and 8.6 ps at ff, no better |
| the same with a 1-fin NMOS gate to vss in place of the capacitor | 0.47 to 0.65 | 18.6 and 17.8 | | 8.1 and 7.5 ps at ff, no better |
| 36-fin NMOS, 0.12 fF a unit | 0.71 to 0.89 | 25.4 and 25.1 | 62.1 and 66.2 | the largest step 0.11 ps from the limit |
| 32-fin NMOS, 0.09 fF a unit | 0.65 to 0.80 | 23.3 and 22.9 | 59.2 and 63.3 | the link model's trim deck lost the output at code 63 |
| the same with in_t through a NOR with a copy of itself two inverters later, so that `trim` returns later | | | | the bench's trim table lost falling edges near code 28, the short phase being too short for the return |

Bit b is 2^b units in the last four rows. In the netlist a bit is one gate of 2^b fins with one capacitor and 2^b wire loads, because each unit is a net of its own, so the weights stay binary when the wire estimate changes. Two sizes of enable driver were tried with an 8-fin PMOS and a 12-fin NMOS in the trim stage. With 1 or 2 fins on every bit the step into code 32 was 0.17 ps, because 32 fins of gate pump their channel charge into the enable of bit 5. Drivers that grow with the bit brought it to 0.54 ps.

## Fix

The kept layout replaces the eight-stage chains: in_t goes through a 5-fin inverter and in_c through a 5-fin pass gate into a trim stage of a 10-fin PMOS and a 28-fin NMOS (roles swapped on the set path), a 4-fin edge buffer, the pulse generator and 6 and 8-fin stacks, with a 3-fin output inverter. The merge has 80 devices instead of 148. The strobe document gives its design and delays at every corner.

At ss the merge now takes 56.3 ps from in_c and 60.2 ps from in_t at code 32 on stand-in inputs, against 141.7 and 142.4 ps. rx_clkbuf is unchanged. In the strobe bench, with the real front ends at opposite 3-sigma offsets and the merge at its trimmed code, the delay from in_c at the merge to ck at delay code 0 came out as follows (`signoff sim signoff/brolane.toml strobe --corner CORNER`, 2026-12-21):

| Corner | merge input to ck, code 0 | of which merge | merge input to ck, code 79 |
|---|---|---|---|
| ss | 456.4 ps | 58.0 ps | 632.2 ps |
| tt | 323.7 ps | 42.3 ps | 465.2 ps |
| ff | 241.9 ps | 31.9 ps | 370.0 ps |
| skew_vdd_high | 309.1 ps | 39.8 ps | 456.9 ps |
| skew_vdd_low | 355.6 ps | 47.1 ps | 500.9 ps |

The row v1_strobe_path_code0 (at most 200 ps at ss) is missed by 256 ps and stays on the pending list. With rx_delay at about 110 ps at code 0 instead of 371 ps, the same path would be about 195 ps at ss, just inside it.

The trim's reach now shrinks more from ss to the fast corners than it did with the gate loads, because the step is set by one PMOS against a fixed capacitance. Gates in place of the capacitors did not change that. On stand-in inputs the kept layout reaches 8.1 ps above and 8.7 ps below code 32 at ff (the eight-stage merge reached 16.1 and 17.3 ps), 12.4 and 13.2 ps at tt, and 14.6 and 15.2 ps at skew_vdd_low.

A larger unit was tried for more reach at the fast corners. With 0.09 fF the strobe bench met every strobe row at all five corners (`signoff sim signoff/brolane.toml strobe`, 2026-12-21), and the model bench at skew_vdd_low trained dtrim to 19 with a margin of 0.262 UI. But in the link model's trim deck at ss, whose inputs are high for only half a period, the output stopped at code 63, because all of the trim sits on one node. Its rising edge crosses at code 63 about 58 ps after in_t rises at ss, and the falling edge of t that follows starts to pull it back before it gets there. Delaying that return with a NOR of in_t and a late copy of it left too little of the short phase for the return itself. With 0.06 fF the deck runs at every corner, and the merge's set edge moves by up to 1.43 ps at ss there (1.38 ps with the eight-stage merge) against the 1.5 ps allowed.

## Open: wire loads doubled

The same limit shows with every wire load doubled, the kit's stand-in for layout. At ss with wire_scale 2 the link model's trim deck loses the output at code 48, and the strobe bench's trim table, whose true input is high for 76.4 ps, loses it near code 63 (design runs, 2026-12-21). In `signoff sim signoff/brolane.toml model --corner ss` the stretch row wire2x_margin_time therefore has no figure, as in the clean run, where the strobe deck had stopped it for another reason. Each unit's own wire load is 0.15 fF next to 0.06 fF of capacitor, so doubled wires lengthen the trim by about half, and at the top codes the rising edge of `trim` no longer crosses before t falls. One wire load a bit instead of one a unit did not help: at wire_scale 2 the deck still lost code 63, and the table went back at four carries.

Two loaded nodes in series, each with half the bank, were tried for this on the merge alone at ss (design runs, 2026-12-21):

| Two-node layout | Bench trim table at ss | Link model trim deck at ss |
|---|---|---|
| first node pulled by a 7-fin NMOS, second by a 10-fin PMOS, 16-fin return devices | steps 0.65 to 0.91, 26.3 and 24.2 ps, 0 back | lost code 63 |
| the same with symmetric inverters (7 and 10 fins both ways) | lost falling edges near code 50 | met, but 5.8 ps from code 48 to 63 against 10 ps from 32 to 48, and lost code 63 with wires doubled |
| symmetric inverters of 11 and 16 fins, 6-fin inputs | six steps back, 6.5 ps above code 32 | met with wires doubled |
| 10 and 14-fin active devices, 16 and 24-fin return devices, 6-fin inputs | steps 0.49 to 0.65, 18.7 and 18.2 ps, 0 back | lost code 63 with wires doubled |

With strong returns the falling edge of t passes the first node quickly and catches the slow rising edge at the second, so nothing is gained. With symmetric stages both edges are slow, and each node must swing within the 49 ps short phase, which is what made the old chain eight stages long. A two-node merge needs stages strong enough for half the bank in the short phase, probably with a larger input stage in front, and it was not finished.
