# rx_delay: the delayline bench cost too much CPU

With the switch, capacitor and keeper load split over two nodes, a copy of rx_delay held 532 devices. One copy with rx_clkbuf, run for 1 ns at a 1 ps maximum step at tt, took 20 s of CPU (ngspice rusage, 2026-12-19), 17 s of it in device evaluation at about 7 us a device per iteration. Eighty codes would have taken close to half an hour a corner.

The load was changed to one PMOS gate capacitor per half, with source and drain on the enable, which brings a copy to 226 devices. Two further savings are in the bench. The operating point of a 14-copy deck fell back on gmin stepping and took 551 iterations, a fifth of the run, until every chain and clock buffer node got a `.nodeset` (6 iterations after). Codes 1 to 78 are measured on a single settled rising edge, and the end codes, which settle slowest, check on every run that the later edges agree with it to 0.05 ps. The first version used the second edge. That held at every nominal corner, but at ss with wire loads doubled the second edge at code 79 was still 0.3 ps slow and the check stopped the run (634.93 ps against 634.68 ps for the third edge and later, 2026-12-19). The bench now measures the third edge.

The bench still needs several CPU minutes a corner (see doc/delayline.md for the run times).

## Steps measured in one running line

Even at 226 devices a copy, the bench spent 7 to 13 CPU minutes a corner, because every code had to carry its own edge through the whole line (300 to 700 ps of insertion) in its own copy. We now measure each step where it happens. One copy runs with the strobe on while the enables are asserted one after another, and each step is the change in crossing time across its own pair of loads between the edge just before the enable switches and the edge just after. The enable times come from a short deck of codes 0 and 79, which the bench needs anyway for the range, duty and skew. The steps add up to the end-to-end range within 0.3 % at ss, and the largest and smallest steps agree with the old per-code table to 0.04 ps.

`signoff sim signoff/brolane.toml delayline --corner ss` (2026-12-20) now takes 119 CPU seconds, against 13 minutes before.
