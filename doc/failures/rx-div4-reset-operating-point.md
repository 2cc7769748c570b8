# rx_div4: operating point fails with the counter in reset

## What failed

The first divider flop applied reset through a NOR in the master and a NAND and a NOR as the
slave keepers, each reset device in series with the data devices. With rst high, ngspice found
no operating point for two or more of these flops: gmin and source stepping failed and every
node went to nan (scratch decks with static clocks, tt, 2026-12-19). One flop alone converged.

## Cause

In reset, each flop had four to six stack nodes held only by two off devices. Tying them to
ground through 1 Gohm in a scratch copy made the operating point converge, so the floating
nodes are the cause. The kit's BSIM-CMG models through OSDI seem to get no gmin on such nodes.

## Fix

The slave keepers are plain clocked inverters again and reset drives the slave nodes directly,
with a two-fin PMOS on s1 and a two-fin NMOS on s2 that override the one-fin keeper stacks. The
master keeps its NOR. There is no static fight in reset, because the master is cleared too and
the slave then drives the same levels as the reset devices.

This cured the small decks but not the full receiver (clock buffer, two samplers, divider and
two demuxes) in reset, which still failed after 276 s of gmin stepping. The demux bench
therefore starts its runs from zero with uic and holds rst high for the first 150 ps. A bench
that includes rx_div4 with rst high at time zero will meet the same failure.
