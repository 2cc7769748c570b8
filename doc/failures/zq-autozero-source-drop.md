# ZQ calibration: auto-zero was replayed on thresholds taken at the sources

At two crossings of the specification's ranges (`make crossed` on 2026-12-20) the shorted comparator, run again on transistors, did not turn from 0 to 1 at the os_code the logic chose:

| Crossing | Comparator | os_code chosen | Residual at the sources (mV) | Shorted decisions at os_code - 1, os_code |
|---|---|---|---|---|
| ss at 0 C | -3 sigma | 39 | +1.037 | 1, 1 |
| ff at 105 C, VDD 0.665 V, VDDQ 0.285 V | +3 sigma | 227 | +0.031 | 0, 0 |

In both cases the comparator's threshold at the turn lay within 0.1 mV of zero, so we first checked for a metastable decision and for a table that moved between runs. Neither was the cause. Every decision resolved cleanly (exactly one latch input fell), and a rerun of the bisection at ss 0 C code 39 gave -1.037 mV against -1.022 mV in the table, which is inside its 31 uV resolution. The trim steps were monotonic at both crossings.

The cause was a difference between what the table measured and what the replay assumed. The bench bisects the comparator through its sources (inp through 100 ohm, inn through 500 ohm, the reference divider) and takes the threshold as the source level. The replay then answered each auto-zero decision as a zero input against that table. The comparator's inputs draw current, though, because each input resistor leads to the trim DAC or the VDD/2 divider. On the inn side this is up to about 0.6 uA and depends on os_code. Across the 500 ohm source it shifts inn by a fraction of a millivolt. With the inputs shorted, both sides of the comparator hang off inn, so that drop is common and the shorted comparator sees its threshold at its own pins. We ran the ss 0 C comparator at os_codes 37 to 39 outside signoff and printed v(inp) - v(inn) at the pins. At code 38 the threshold was +0.088 mV at the sources but about -0.17 mV at the pins, so the shorted comparator already decided 1 there, while the replay expected 0 and went on to code 39. Near code 227 the DAC current into inn is small and the inp side dominates, so the shift has the other sign (+0.09 mV at ff hot), and the shorted comparator had not turned yet at the code the replay chose.

The comparator and the RTL are unchanged, and the fix took two attempts, both in the bench.

1. Every bisection decision now also prints v(inp) - v(inn) at the pins at the operating point, so each trim measurement gives a threshold at the sources and one at the pins. The replay answered shorted decisions from the pin table and the pull-up and pull-down decisions from the source table, and the codes measured again around the turn were those of the pin table. Both crossings then passed, but the five corners, run again on 2026-12-20, failed at skew_vdd_high (run finished 04:47 UTC) (-3 sigma, os_code 43). The pin threshold there was -0.004 mV in the table and between -0.005 and +0.027 mV in the rerun, so its sign was inside the bisection's resolution, and the shorted comparator decided 0 at code 43.
2. Around the turn of the pin table, the shorted comparator itself is now run at each code, widening the range until it has decided 0 below and 1 above. The replay answers shorted decisions from those decisions, and from the sign of the pin table away from the turn. A shorted decision resets inp to the reference first, so the check after the search runs the comparator in the same state as the table. The residual row stays on the source table, because that is the offset the two searches see. The part of it that auto-zero cannot remove is printed on its own as zq_input_current_offset_plus3_mv and zq_input_current_offset_minus3_mv.

After the second attempt, `signoff sim CONFIG driver -j 1` (CONFIG as in the results of the driver document) gave:

| Crossing | Comparator | os_code chosen | Residual at the sources (mV) | Input-current offset (mV) | Turn errors | Run |
|---|---|---|---|---|---|---|
| ss at 0 C | -3 sigma | 38 | -0.072 | -0.237 | 0 | `--corner ss --at temp=0`, 2026-12-20 04:54 UTC |
| ff at 105 C, VDD 0.665 V, VDDQ 0.285 V | +3 sigma | 228 | +1.007 | +0.092 | 0 | `--corner ff --at temp=105 --at vdd=0.665 --at vddq=0.285`, 2026-12-20 04:55 UTC |

skew_vdd_high now chooses os_code 44 at -3 sigma and turns there (residual +0.95 mV, run finished 04:52 UTC). Note that the residual at the sources can now be negative, and that the input-current offset widens its possible range beyond one trim step by up to about 0.3 mV. The worst residual over all runs is in the results of the driver document.
