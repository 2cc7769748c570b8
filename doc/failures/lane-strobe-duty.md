# Lane: the strobe loses its duty cycle away from tt

The first whole-lane runs at every corner (`signoff run signoff/brolane.toml`, 2026-12-19, delay code 34, driver code 32) passed at tt and ff and failed at the other three corners, all in the strobe path.

| Corner | What the lane showed |
|---|---|
| ss | The delay line stopped passing edges 0.7 ns after the strobe arrived (last rising edge at its output at 4.09 ns), so the divider and samplers stopped |
| skew_vdd_high | ck_b rose 86.8 ps after ck on average (62.5 ps ideal), and the strobe stopped at 10.2 ns |
| skew_vdd_low | ck_b rose 27.9 to 74.7 ps after ck, and 21 of 127 bits were wrong |
| tt | ck_b rose 60.6 to 69.4 ps after ck (65.0 ps mean) |

A debug run of the ss deck that saved the strobe path's inner nodes (5 ns, same netlist) showed where the duty cycle goes. The strobe's 1010 pattern never settles at the RX pad, which swings between 0.063 V and 0.239 V and is above VDDQ/2 for 77 ps of each 125 ps period. At `buf_in` of the strobe front end the low level rises to 0.346 V (L is VDDQ, 0.285 V, after long runs), because the compensation capacitor tops the node up after every falling edge and the 8 GHz pattern gives it a falling edge every period. The trip point (0.410 V) then sits 64 mV above the low level of a 171 mV swing, and the front end's output was high for 90 ps of 125 ps. Through 33 loaded stages at ss the 35 ps low pulse shrinks until it disappears.

The data front end sees the same effect as pattern-dependent jitter, but no 1010 run lasts long enough to stop it. The block benches did not show it, because the frontend bench checks levels after 64-bit runs and the delayline bench drives the line with a 50 % clock.

The fix is not built yet. The strobe path needs a duty-cycle correction ahead of the delay line, the front end's top-up must not pump under a clock pattern, and the delay line must be checked with the duty error the front end can give. The lane rows at these corners stay on the pending list meanwhile.
