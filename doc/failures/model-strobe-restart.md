# Model chain: restarting the strobe deck from a settled state

The model chain's strobe deck ran both strobe TX paths and lines into rx_strobe for 48 strobe periods, so that the two front ends' duty loops could pull opposite 3-sigma trip offsets in. It took 473 CPU s at tt in the clean CI run of 0c11d0b (2026-12-21, a loaded machine) and about 118 s on a quiet one, in every one of the 14 chains of a CI run. Most of it went to the 79 stages of rx_delay, which only have to run for the last few periods. We now settle the loops in a deck of the TX paths, lines, front ends and merge alone and run the whole deck only for the last periods, from the settled state. Several tries failed on the way.

## Node voltages through .ic with uic

The first measuring deck took every node voltage of the settling deck through `.ic` and started with `uic`. The duty node of the true front end started 54 mV away from its .ic value (strobe_samples() of `benches/linkmodel.py` run alone on the tt corner of a model run, codes 32 and 33, 2026-12-21). With `uic`, ngspice takes a node's .ic into the linear capacitors on it, but the kit's BSIM-CMG devices (loaded through OSDI) start their charges from zero volts on every terminal. A small deck showed it: a drain held at 0.7 V by .ic started at 3 mV, and an inverter output with a capacitor and .ic 0 was kicked to 0.11 V in the first 4 fs. The measuring deck now starts without `uic`. Its operating point holds every node given by .ic at its value, so the devices' charges and internal nodes start consistent with it.

## Lines started flat

Without `uic` an inductor is a short in the operating point, so an .ic on the nodes on both sides of one drives whatever current their difference gives. We first left every node of the lines to the operating point, which starts each line flat at its near-end voltage with no current. The lines are never quiet, since both strobes switch every half period and the skin-effect sections hold current for about 100 ps, so no moment of the last period was within 16 mV of flat. The restart threw the duty loops off (the true front end's duty node dropped by 35 mV in the first period), and they moved by 10.6 and 13.3 mV over the measured periods at tt (the same run alone). The measuring deck now holds the lines' charged nodes as well and starts each inductor from its own current. A current source beside each inductor adds, during the operating point, what the held nodes do not drive through it, and steps to zero in the first 10 fs. The currents that the held nodes drive come from an operating point of the two lines alone. The first version of that deck used `.op`, which ignores .ic, so every held current came out zero and the far end of the true line was thrown from 31 to 539 mV in 10 ps (tt, the same run alone). It now takes the first point of a 10 fs transient.

## Replaying the merge output

A second approach replayed the settling deck's merge output into rx_delay, rx_clkbuf and rx_div4 alone. Through a pwl source it put ck and ck_b 0.8 ps early at tt, because the source puts a breakpoint at every recorded point and the integration restarts at first order after each. Through a behavioural source it agreed within 0.16 ps at tt and ss at about a third of the CPU time. Neither was taken, since the replay is an ideal source between the merge and the delay line, which the specification rules out.

## Result

`signoff sim signoff/brolane.toml model --corner CORNER --at wire_scale=1.0` on 0c11d0b (before) and on dac727b, the split decks with KLU in the delay and trim tables (after), on the same machine on 2026-12-21. The strobe decks' CPU is ngspice's own analysis time summed over the settling deck, the held lines, the rest deck and the measuring deck.

| Corner | Figure | Before | After |
|---|---|---|---|
| tt | strobe decks, CPU s | 117.7 | 44.3 |
| tt | delay table, CPU s | 25.2 | 19.9 |
| tt | model chain (cpu_s) | 189.5 | 108.4 |
| tt | sample_even_ps, sample_odd_ps | -16.044, -12.516 | -16.039, -12.521 |
| tt | delay code, dtrim | 11, 24 | 11, 24 |
| tt | margin_ui, margin_high_mv, margin_low_mv | 0.3581, 26.694, 60.685 | 0.3579, 26.688, 60.678 |
| ss | strobe decks, CPU s | 105.8 | 43.4 |
| ss | delay table, CPU s | 20.2 | 14.5 |
| ss | model chain (cpu_s) | 165.8 | 100.0 |
| ss | sample_even_ps, sample_odd_ps | -10.462, -3.381 | -10.514, -3.360 |
| ss | delay code, dtrim | 17, 22 | 17, 22 |
| ss | margin_ui, margin_high_mv, margin_low_mv | 0.2650, 22.720, 25.512 | 0.2657, 22.742, 25.535 |
| ff | strobe decks, CPU s | 135.9 | 51.8 |
| ff | delay table (retried at 2 ps in both), CPU s | 29.4 | 19.1 |
| ff | model chain (cpu_s) | 244.1 | 135.0 |
| ff | sample_even_ps, sample_odd_ps | 1.632, 3.483 | 1.689, 3.504 |
| ff | delay code, dtrim | 31, 25 | 31, 25 |
| ff | margin_ui, margin_high_mv, margin_low_mv | 0.4958, 39.854, 83.127 | 0.4964, 39.873, 83.148 |

At skew_vdd_low and skew_vdd_high the split decks passed their checks and training chose the codes of the clean CI run of 15f09f0 (8 and 17, 10 and 27), with margins of 0.2760 and 0.5450 UI. At ss with every wire load doubled the chain stops in its trim table as before (the merge at trim 48 toggled too few times). The split decks ahead of it passed their checks there, with the duty nodes within 1.0 mV over the settling deck's last periods and 0.27 mV over the measuring deck's.

The drift bench (`signoff sim signoff/brolane.toml drift --corner ss`, same day) runs the chain and then its own decks, which did not change, so every move and sensitivity came out the same. The tolerated steps follow the trained margins and moved a little: VDD up 18.81 to 18.86 mV, VDD down 25.34 to 25.49 mV, temperature up 79.15 to 79.62 C and down 42.95 to 43.05 C, and the retrain interval 1.218 to 1.221 s. The bench took 285 CPU s against 354.

The instants moved by 0.06 ps at most and the margins by 0.0007 UI and 0.03 mV at most. The strobe decks take 38 to 41 % of the single deck, not the third that was aimed at. The settling deck alone costs a fifth to a quarter of the single deck, since the TX paths, lines, front ends and merge hold about a quarter of its devices and still run 41 periods, and the measuring deck needs 7 periods at ss, where ck_b's first edge after the restart comes late enough that 6 periods gave only four of the five rising edges that the phase check wants. A strobe of 40 periods took the decks to 33 % at tt (34 settling and 6 measuring periods) and 36 % at ss (33 and 7), but the duty nodes still moved by up to 1.2 mV over the settling deck's last periods at ss and the instants moved by 0.09 ps there, so the strobe keeps its 48 periods.

A settling deck with a largest time step of 2 ps was also tried at tt. Its time step collapsed and the retry at 0.5 ps cost more than the whole deck at 1 ps. At 1.5 ps it ran, and the strobe decks took 37.9 CPU s at tt (32 %) and 37.1 s at ss (35 %), with the instants within 0.02 ps of the single deck at tt and 0.10 ps at ss. But the loops settle to a slightly different point at the coarser step, and the duty nodes then moved by 0.4 to 0.65 mV over the measuring deck's last periods, against 0.04 mV or less from a settling deck at 1 ps. The settling deck keeps the 1 ps step, so that the measuring deck finds the loops settled.
