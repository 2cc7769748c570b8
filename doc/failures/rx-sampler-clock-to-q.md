# rx_sampler: clock-to-q too long with rvt latch gates

## What failed

The first sampler had an rvt NAND set-reset latch and an rvt output inverter (three fins). In a
scratch deck at ss (0.665 V, 105 C, one sampler driving 1 fF, data 52 ps ahead of the clock,
run on 2026-12-19) the clock-to-q was 46.7 ps for a rising output and 36.6 ps for a falling one.
The StrongARM itself decided in about 11 ps. The rest was four gate delays of 10 to 14 ps each
in the latch and the output stage. With a 40 ps clock-to-q limit for the aperture this left no
room, and the rise to fall gap of 10 ps would come straight off the demux edge distance.

## Cause

At ss and 105 C an rvt gate with a fan-out of two takes about 10 ps, and the rising output goes
through three of them after the decision (set NAND, reset NAND, output inverter).

## Fix

The latch NANDs, the output inverter (now four fins) and the StrongARM devices are slvt. The same
scratch deck then gave 31.5 ps rising and 25.1 ps falling. The precharge devices stay rvt, since
they have half a strobe period to work in.
