# Logic flow: far over its run-time budget

## What failed

The plan gives the flow bench at most 15 minutes wall on two threads on a quiet machine. In the
clean CI run of ecca9b8 it took 56 minutes wall and 92 CPU minutes on two threads, 40 minutes of
them in detailed routing, and since signoff starts it about 17 minutes into the run it was the
longest path of the whole check (88 minutes against 60).

The first version of the logic was worse still. At about 52,000 instances, with pass maps in
the training logic and an asynchronous reset on every flop, no run got past detailed routing.
Taking out the maps and most resets (V7, V8) and moving the word logic to 1 GHz clocks (V6)
brought the block to 24,113 instances after placement, and the padded placement below took
pin access from about 10 minutes to 10 s.

## Cause

Detailed routing costs about an hour of CPU at this size on ASAP7, whatever the settings. Its
first two passes route every net, and each takes 24 to 29 CPU minutes. The stock flow's own
ASAP7 reference design aes, with 22,865 cells at synthesis against our 21,785, records 3,115 CPU
s of detailed routing in its reference metrics (OpenROAD-flow-scripts, asap7 aes base metadata),
so ours is in line with it. The router is deterministic, so every run of the same settings
below repeated the same violation counts (4,346, 257, 76, 1, 1 and 0 after its six passes).

## Attempts

Each ran on the flow files of b73b718 on 2026-12-21, beside one to three other flow runs on the
8-core machine, from the same synthesis.

| Attempt | Passes 1 and 2 | Detailed routing | Result |
|---|---|---|---|
| Padded placement, 30 % utilization, two threads (the committed floorplan) | 12.2 and 14.5 min, 24.2 and 28.7 CPU min | 1,918 s wall, 3,640 CPU s | slack and violations as in the CI run |
| Utilization 50 %, density 0.65 | 12.6 and 16.0 min, 24.8 and 31.6 CPU min | 2,291 s wall, 4,467 CPU s | 23,572 instances, setup +69.4 ps slow, slower routing, dropped |
| Global-routing layer adjustment of 0.8 on M2 and M3 | 13.7 min and 27.0 CPU min for the first pass | stopped after the first pass | global-routing demand on M2 and M3 about halved and moved to M4 and M5, 3,700 violations after the first pass against 4,346, no saving, dropped |
| Four threads | 8.4 and 9.2 min, 32.1 and 35.4 CPU min | 1,271 s wall, 4,577 CPU s | a third less wall time for a quarter more CPU, kept |

## Fix

The bench runs the flow on six threads, so that it ends sooner once signoff starts it, about 17
minutes into CI. A block
whose setup estimate after global routing already misses by more than the estimate's error is
not routed at all, which keeps the planted layout fault at about 6 minutes. Neither brings the
flow within 15 minutes on two threads, which would need about half the instances, so the
figure stays on the pending list with the time of the last clean run. In the clean CI run of
9ef57e1 the flow took 27 minutes wall and 87 CPU minutes on six threads, ended last, and the whole
check took 49 minutes on 8 cores.
