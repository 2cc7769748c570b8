# Strobe merge: the duty trim cannot reach opposite 3-sigma trip offsets

The model bench runs the complementary strobe into rx_strobe with its two front ends at opposite 3-sigma trip offsets (the true one's trip 3 sigma up, the complement's 3 sigma down) and reads where ck and ck_b rise at delay code 0 and trim 16. A separate deck gives the merge's trim table. In the runs of `make corners` on 2026-12-20 (`signoff sim signoff/brolane.toml model --corner CORNER --at wire_scale=1.0`) ck_b rose late against half a strobe period by more than the trim can take back:

| Corner | ck_b late at trim 16 (ps) | trim 0 (ps) | left after trim 0 (ps) | trained margin (UI) |
|---|---|---|---|---|
| tt | 15.5 | -12.4 | 3.1 | 0.302 |
| ss | 20.0 | -15.0 | 5.0 | 0.173 |
| ff | 11.6 | -11.0 | 0.6 | 0.497 |
| skew_vdd_high | 13.5 | -12.6 | 0.9 | 0.513 |
| skew_vdd_low | 19.4 | -12.7 | 6.7 | 0.200 |

The logic's training ends at trim 0 at every corner. At tt the same strobe deck was also run with no offset and with the offsets swapped, from a scratch bench in a copy of the project on the same date, and gave 1.5 ps early and 16.3 ps early.

The cause is the one that the architecture describes for L8, at a larger size. Each front end's offset moves its rising crossing by the offset over the slope at BUF_IN, and the two move the merged edges apart the same way. The architecture estimated about 6 ps at ss, and up to 14 ps on a slow strobe swing.

No fix is made in this note. The trim range must reach at least about 22 ps each way at ss (one more bit, or a larger step), or the strobe front ends need a steeper edge at BUF_IN. The ss timing margin stays below 0.2 UI until then.
