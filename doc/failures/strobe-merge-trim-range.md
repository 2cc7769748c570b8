# Strobe merge: the duty trim cannot reach opposite 3-sigma trip offsets

The model bench runs the complementary strobe into rx_strobe with its two front ends at opposite 3-sigma trip offsets (the true one's trip 3 sigma up, the complement's 3 sigma down) and reads where ck and ck_b rise at delay code 0 and trim 16. A separate deck gives the merge's trim table. In the last runs of `make corners` on 2026-12-20 (`signoff sim signoff/brolane.toml model --corner CORNER --at wire_scale=1.0`) ck_b rose late against half a strobe period by more than the trim can take back:

| Corner | ck_b late at trim 16 (ps) | trim 0 (ps) | left after trim 0 (ps) | trained margin (UI) |
|---|---|---|---|---|
| tt | 16.0 | -12.2 | 3.7 | 0.304 |
| ss | 20.7 | -15.0 | 5.7 | 0.159 |
| ff | 12.2 | -10.9 | 1.3 | 0.496 |
| skew_vdd_high | 14.1 | -12.6 | 1.5 | 0.499 |
| skew_vdd_low | 19.5 | -12.7 | 6.9 | 0.196 |

The logic's training ends at trim 0 at every corner. At tt the same strobe deck was also run with no offset and with the offsets swapped, from a scratch bench in a copy of the project on the same date and with the front end's earlier first stage (6 over 72 fins). It gave 1.5 ps early with no offset, 14.9 ps late with the offsets as above and 16.3 ps early with them swapped, so the offsets cause nearly all of it.

The cause is the one that the architecture describes for L8, at a larger size. Each front end's offset moves its rising crossing by the offset over the slope at BUF_IN, and the two move the merged edges apart the same way. The architecture estimated about 6 ps at ss, and up to 14 ps on a slow strobe swing.

No fix is made in this note. The trim range must reach at least about 22 ps each way at ss (one more bit, or a larger step), or the strobe front ends need a steeper edge at BUF_IN. The timing margin at ss and skew_vdd_low stays below 0.2 UI until then.
