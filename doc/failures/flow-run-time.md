# Logic flow: far over its 10-minute budget

## What failed

The flow must take at most 10 minutes wall on a quiet machine with two threads. The first
hand run on 2026-12-20 spent 3 min 11 s in synthesis, 1 min 31 s at the floorplan and 5 min
12 s in global placement, and was stopped in placement. The last run, `signoff sim
signoff/brolane.toml flow --corner tt` on the shared machine at a load of about 7, reached the
end of global routing after 24 minutes (14 min 1 s of it in global routing, 12 min 47 s in pin
access) and was stopped in detailed routing. No run has finished, so the bench's own
`flow: N CPU s, M s wall` line has not been printed yet.

## Cause

The logic is about 52,000 instances on ASAP7: 42,500 cells from synthesis, 6,000 tie cells for
the unused set pins of the reset flops (DFFASRHQNx1 is the only flop with an asynchronous reset)
and the buffers of repair. The strobe training alone is 13,500 generic cells, most of them the
pass maps of 9 lanes, 2 samplers and 80 codes. Timing repair at the floorplan worked on an
unbuffered netlist, the metrics reports timed every stage again, and timing-driven global
placement repaired the design several times over.

## Attempts

1. No repair at the floorplan (REMOVE_ABC_BUFFERS) and no metrics reports: the floorplan went
   from 91 s to 18 s.
2. Global placement without its timing and routability modes: 5 min 12 s to 1 min 1 s.
3. ABC's area script: synthesis from 2 min 45 s to 1 min 49 s, but it chained the counters'
   carry logic (1,133 ps), so it was dropped.
4. Repair after the tree bounded (100 setup iterations, TNS_END_PERCENT = 5, no incremental
   repair after global routing): it had run for more than 10 minutes.

## Status

Not met. Pin access in global and detailed routing is now the largest cost. Fewer instances
(tie cells shared through a buffer tree, a smaller pass map in the training logic) are the next
step, and the bench's limit is 90 minutes until then.
