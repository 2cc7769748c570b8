# ZQ comparator: the decision latch read both outputs as set

In the PMOS-input StrongARM both outputs (xp and xn) rise together by about 0.2 V before the cross-coupled NMOS pair pulls the losing side back. The first comparator fed them straight into a NOR set-reset latch, whose inputs trip near VDD/2. In a bisection deck at tt on 2026-12-20 the threshold read -22.49 mV at every code from 62 to 65 and was not monotonic in the code (+16.4 mV at code 80, +3.4 mV at code 127), because the latch saw both inputs high for part of the decision and its final state depended on which fell first.

We now read xp and xn through inverters with a 3-fin slvt pull-up and a 1-fin rvt pull-down, which trip well above VDD/2, and hold the decision in a NAND latch on their active-low outputs. The thresholds then fell steadily with the code at tt, ss and ff.

The bench has a hazard of its own here. The latch has no reset, and its operating point at the start of a one-decision transient is metastable (out at about 0.35 V at tt). At ss the latch resolved by itself before the comparator decided, which moved the measured thresholds by up to 60 mV. Every comparator deck now starts out at 0 with `.ic`, and the bench accepts a decision only when exactly one of the latch's inputs has fallen and out agrees with it.
