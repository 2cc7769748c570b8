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

## Status after the sixth trim bit

The trim now has 6 bits with the middle at code 32, and its chain eight stages (the note "Strobe duty trim: the range row and the step row cannot both hold" gives the layout and the trim table at ss, tt and ff). The model bench was rerun at the two corners that missed, with `signoff sim signoff/brolane.toml model --corner ss` and `--corner skew_vdd_low` on 2026-12-20 (schematic, wire loads as in the corner):

| Corner | ck_b late at trim 32 (ps) | trim 0 (ps) | trained trim | left after it (ps) | trained margin (UI) | margin above and below trip (mV) |
|---|---|---|---|---|---|---|
| ss | 19.8 | -23.6 | 6 | +0.5 | 0.250 | 22.2, 25.0 |
| skew_vdd_low | 19.3 | -19.7 | 0 | -0.4 | 0.282 | 46.1, 25.3 |

Both now meet the 0.2 UI row. At ss the training stops inside the range, six codes above its end. At skew_vdd_low it still ends at trim 0, which over-corrects by 0.4 ps. The range just covers the error there, and a larger offset at that corner would be left partly uncorrected. With every wire load doubled, skew_vdd_low gave 0.198 UI, again at trim 0, and ss stopped in the strobe deck because the phase of ck still spread over 3.01 ps in the measured periods.

The trim table of the link model comes from the merge alone at codes 0, 16, 32, 48 and 63. There the merge's rising edge moved by up to 1.38 ps with the code at ss, against a limit of 1.5 ps in the bench. It moves at code 0, where the ideal inputs of that deck leave a high time of only 40 ps, and it moved by the same amount in the fourth period as in the second.
