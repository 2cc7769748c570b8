# ZQ comparator: a capacitor offset trim was neither linear nor wide enough

The comparator's own offset is 32.6 mV sigma at tt (33.6 mV at ss), input-referred, so the trim must cover about 100 mV in each sign with steps under 1.5 mV. Three trims were tried in bisection decks run outside signoff at tt, ss and ff on 2026-12-20, before the driver bench existed.

1. Seven bits of switched capacitors on one integrating node (dp), 0.03 fF a unit, the other node fixed at the middle code. With the decision latch mended (see the failure note on the comparator's decision latch) the threshold ran from +61 mV at code 0 to -43 mV at code 127 at tt, with steps from 1.2 mV at the low end to 0.63 mV at the high end. The range missed 3 sigma and the steps were uneven, because the load on dp itself changed with the code.
2. Eight bits, a capacitor on dp when a bit is set and its twin on dn when it is clear, so the total load stays constant. At tt the threshold jumped by 25.8 mV from code 127 to 128 against about 1 mV a code elsewhere. Each switch leaves a floating node between capacitor and switch, and that node carries its 0.15 fF wire load, which is the size of the smallest capacitors. The small bits therefore barely trim while the largest trims almost fully, and no choice of unit size under a few fF fixes it.
3. A binary resistor DAC on the input side (the design now). The code bits drive resistors of 1 to 128 Mohm into inn_i, and inp_i gets the same conductance from VDD/2. The trim is set by resistor ratios and VDD only. At six codes from 0 to 255 the thresholds matched the resistor ratios to within the 0.4 mV resolution of that deck, at tt, ss and ff alike, and the step was 1.1 mV at tt.

The bit count follows from the sigma. The DAC attenuates the input by 1/(1 + 0.4), so the range of +/-0.2 VDD must cover 3 sigma at the lowest VDD (0.665 V, 133 mV against 101 mV at ss) while a step of 0.4 VDD/255 stays under 1.5 mV at the highest (1.15 mV at 0.735 V). With 7 bits the step would be 2.3 mV for the same range, and no attenuation both covers 3 sigma at 0.665 V and keeps the step under 1.5 mV at 0.735 V unless sigma is below 22 mV, which the input pair alone (21.2 mV) nearly uses up. The trim has 8 bits, and the logic must be built with `OS_BITS = 8`.
