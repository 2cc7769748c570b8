# demux and sampler benches: first versions far too slow

## What failed

The first demux bench ran nine receivers side by side, one per data shift, each for 127 bits.
At tt it had simulated 5 ns of the 10.9 ns after 21 minutes of CPU and was stopped. The first
sampler bench ran 36 copies at a 0.25 ps step limit, and its coarse deck alone took 494 s at tt
(2026-12-19).

## Cause

One full receiver (about 530 devices) costs about 16 s of CPU per simulated ns with a 1 ps step
limit, and finding the operating point adds about 12 s.

## Fix

The demux bench now runs one receiver and moves the data phase through the sweep in time, two
words at each shift, so reset and settling are paid once. The sampler bench runs 11 coarse points
at 5 ps and then 0.5 ps steps across the window, with the data edges on the second and fourth
strobe edges and a 0.5 ps step limit.
