# Strobe merge: the duty trim cannot reach opposite 3-sigma trip offsets

The model bench runs the complementary strobe into rx_strobe with its two front ends at opposite 3-sigma trip offsets (the true one's trip 3 sigma up, the complement's 3 sigma down) and reads where ck and ck_b rise. With no offset ck_b rose 1.5 ps early against half a strobe period at tt. With the offsets it rose 14.9 ps late, and 16.3 ps early with the offsets swapped. At ss (`signoff sim signoff/brolane.toml model --corner ss --at wire_scale=1.0`, 2026-12-20) the spacing error was 20.9 ps. The tt figures come from the same strobe deck run at the three offsets from a scratch bench in a copy of the project, on the same date.

The merge alone moves its trimmed edge from -14.9 ps at trim 0 to +15.0 ps at trim 31 at ss (0.94 ps a code), so the logic's training ends at trim 0 at both corners and about 6 ps of the spacing error is left at ss. The model then takes the margins with that error in them.

The cause is the one that the architecture describes for L8, at a larger size. Each front end's offset moves its rising crossing by the offset over the slope at BUF_IN, and the two move the merged edge the same way. The architecture estimated about 6 ps at ss, and up to 14 ps on a slow strobe swing. The deck gives 15 ps at tt and 21 ps at ss.

No fix is made in this note. The trim range must reach at least about +/-22 ps at ss (one more bit, or a larger step), or the strobe front ends need a steeper edge at BUF_IN.
