# Strobe duty trim: the range row and the step row cannot both hold

The trim has 5 bits, so there are 31 steps from code 0 to code 31, 16 below the middle code and 15 above it. With every step at most 1 ps the trim reaches at most 16 ps below code 16 and 15 ps above it, and both only if every step is exactly 1 ps. A range of at least 16 ps on each side at ss and a largest step of at most 1 ps therefore exclude each other for any real circuit, whose steps vary.

We sized the trim for the step row, because the step sets how close training can bring the duty cycle. At ss the trim table of the strobe bench (merge alone, `signoff sim signoff/brolane.toml strobe --corner ss`, 2026-12-20) gave a largest step of 0.95 ps and a reach of 14.39 ps below and 13.31 ps above code 16, so l8_strobe_trim_range is unmet at 13.31 ps. Raising the unit load by a tenth would give 15 ps of reach on the high side and steps up to about 1.05 ps.

The trim must cover the opposite 3-sigma trip offsets of the two strobe front ends plus the merge's own error at code 16 (0.3 ps at ss). The plan puts the offsets at about 6 ps at ss, up to about 14 ps on the slow strobe swing, which the present trim covers. A 6-bit trim would meet both rows, but the port list of rx_strobe fixes 5 bits.
