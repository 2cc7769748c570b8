# Model chain: the stretch points stopped before training

In the clean CI run of commit d516b64 on 2026-12-20 the model chain stopped at both stretch points, so the lane bench never reached the transistor lane there.

| Point | Where it stopped |
|---|---|
| tt at 20 Gb/s | strobe deck: "v(ck) has not settled: its phase spreads over 25.19 ps" |
| ss with every wire load doubled | trim table: "the trim must move only the falling edge of the merge, later for a larger code" |

## 20 Gb/s

The strobe deck and the trim table drove the strobe at a fixed 125 ps period while the phases were folded into the 50 ps UI of 20 Gb/s. Three clock edges 125 ps apart fold to phases 25 ps apart, which is the spread the check reported. Both decks now take the period from the corner's rate (two UI), so the check was right and the bench was wrong. At 16 Gb/s the decks are unchanged.

With that fix `signoff sim signoff/brolane.toml model --corner tt --at rate_gbps=20 --at wire_scale=1.0` (2026-12-20) ran to the end in 264 CPU s. Training finished and the model gave 0.192 UI, 17.2 mV above and 47.7 mV below the trip point. The stretch row at 20 Gb/s asks for error-free operation, which only the lane bench can show, and the lane bench now reaches its transistor deck there.

## ss with every wire load doubled

The trim table is measured on copies of rx_strobe_merge driven by stand-in inputs with exactly half a period between the two rising edges. At the end codes that leaves the output only about 40 ps low (code 63) or high (code 0). In the clean run's trim deck the merge's rising edge, which the trim must not move, came 2.4 ps late at code 63 and 0.5 ps early at code 0, 2.9 ps over the five codes against the 1.5 ps the chain allows. The falling edges were in order (-23.7, -11.7, 0, +11.8 and +23.6 ps). With the set pulse arriving so soon after the reset pulse, the held node and the output inverter have not finished the previous edge.

In use the trim cancels an error of the merge's inputs, so the output stays near half a period high at the code that training picks. The same deck with the true input of each copy early by 0.74 ps a code from 32, so that every copy's output stayed 64.0 to 64.5 ps high (ngspice, ss with every wire load doubled, 2026-12-20), moved the rising edge by 0.03 ps over the five codes, and the falling edge, taken back by the input's lead, by -24.0, -11.9, 0, +12.0 and +22.6 ps. The cause is therefore in the measurement, which asks the merge for a duty cycle it never has to give.

A chain with led trim inputs was then run at this point (`signoff sim signoff/brolane.toml model --corner ss --at wire_scale=2.0 --at rate_gbps=16`, 2026-12-20). It got past the strobe decks and the trim table and stopped at the sampler sweep: "the sweep does not reach clean captures on both sides of the window". Every capture of rising data was late, because rx_sampler's output rose 40.8 to 41.7 ps after the clock against the 40 ps after which the sampler bench counts a decision as unresolved. Falling data resolved in 31.6 to 37 ps. That is a weakness of the sampler with every wire load doubled at ss, and the limit is not eased. A stronger pull-up at the sampler's output, checked by the sampler bench at every corner and at this point, is the next step. It is not built, and the led trim inputs were not taken into the chain, since the chain would still stop one deck later.

Status: open at ss with wire loads doubled. The wire2x lane and model rows have no figure, and the delay-step row there is measured by the delay-line bench.
