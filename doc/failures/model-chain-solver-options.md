# Model chain: KLU and looser tolerances in the chain's other decks

The lane deck runs with KLU and with vntol and abstol ten times looser than ngspice's defaults, which gave it the same waveforms for about a fifth less CPU. We tried the same options on the model chain's other decks at tt, each deck run alone with ngspice on the decks of a model run (`signoff sim signoff/brolane.toml model --corner tt --at wire_scale=1.0`, 2026-12-21), twice with each solver and one run after the other, and compared what the chain measures from them.

| Deck | CPU s, default | CPU s, KLU and looser tolerances | Measured figures |
|---|---|---|---|
| delay table | 26.06, 26.10 | 18.46, 21.17 | table within 0.003 ps |
| trim table | 3.74, 3.50 | 2.94, 3.60 | table within 0.001 ps |
| edge deck | 3.34, 4.32 | 4.40, 4.79 | pulses within 10 uV, buffer delays within 0.001 ps |
| sampler sweep, coarse | 7.38, 5.85 | 6.81, 6.49 | setup and hold within 0.0003 ps |
| strobe measuring deck | 16.5 | 18.0 | instants within 0.002 ps |

The delay and trim tables now run with the options. The others keep the defaults. The sampler sweep had looked 30 % faster in a single earlier run (14.3 against 10.1 CPU s for the coarse and fine sweeps), and we took it in 64b26cd, but run back to back the two solvers came out alike, so the change was reverted. With KLU the delay table's operating point logs a few "singular matrix" warnings on internal device nodes before dynamic gmin stepping, which the default solver also needs there, and the tables came out the same.
