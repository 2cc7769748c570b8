| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| bit errors (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| upper eye edge at BUF_IN above the trip point (transistors) | at least 55 | 75.574 | mV | ss | 75.574 | 75.574 | met on the schematic |
| trained timing margin at an estimated 1e-15 (model) | at least 0.2 | 0.2697 | UI | ss | 0.2697 | 0.51952 | met on the schematic |
| worst setup slack, slow corner, 5% derate | at least 0 |  | ps |  |  |  | not measured |
| bit errors with wire loads doubled (transistors) | at most 0 |  |  |  |  |  | not measured (stretch) |
| largest delay step with wire loads doubled (transistors) | at most 4 | 2.2813 | ps | ss wire_scale=2.0 | 2.2813 | 2.2813 | met on the schematic (stretch) |
| DC trip point minus the middle of the PRBS7 eye (transistors) | at least -5, at most 5 | -8.7996 | mV | ff | -8.7996 | 2.4997 | missed on the schematic |
| wrong outputs through 64-bit runs, slow devices at 0 C (transistors) | at most 0 | 0 |  | ss temp=0 | 0 | 0 | met on the schematic |
