# Crossed corners

The five locked corners move process, supplies and temperature together. Each block bench was also run once, outside CI, at four crossings that the specification's ranges allow: slow devices cold, fast devices hot with both supplies at their low limit, and the passives spread against the transistors in both directions. The runs are `make crossed`, which calls `signoff sim signoff/brolane.toml BENCH` with these settings and writes to build/crossed/CASE/BENCH.

| Case | Settings |
|---|---|
| ss_cold | `--corner ss --at temp=0` |
| ff_hot_low | `--corner ff --at temp=105 --at vdd=0.665 --at vddq=0.285` |
| ss_passives_low | `--corner ss --at res_scale=0.85 --at cap_scale=0.85` |
| ff_passives_high | `--corner ff --at res_scale=1.15 --at cap_scale=1.15` |

A row whose bench failed at a crossing was mended and, where its bench stays under 3 CPU minutes, kept as a row of our own at that crossing in signoff/brolane.toml. The lane and model benches are not block benches and were not run at the crossings.

## Results

All runs are schematic. The frontend and strobe rows come from runs on 2026-12-22, the frontend on commit 8334c12 (its driver run test on 8ad9b46, which repeated the other frontend figures) and the strobe on 439843e, with the trip offset at 3 sigma of 15 mV a device. The other rows come from runs on 2026-12-20 between 04:12 and 05:40 UTC, on main as it stood then (the driver and sampler before the serializer and model work were merged, which does not touch them), and none of their benches takes the trip offset or a circuit changed since. Rows marked "first run" failed there and were mended afterwards.

| Bench | ss_cold | ff_hot_low | ss_passives_low | ff_passives_high |
|---|---|---|---|---|
| driver | first run: auto-zero turn missed at -3 sigma; after the fix 50.96 / 50.12 ohm, S11 -12.0 dB | first run: auto-zero turn missed at +3 sigma; after the fix 49.92 / 48.86 ohm, S11 -14.4 dB | 50.33 / 49.83 ohm, S11 -14.2 dB | first run: switching deck aborted; after the fix 49.15 / 48.98 ohm, S11 -12.5 dB |
| sampler (aperture) | 7.43 ps | 4.32 ps | 6.80 ps | 4.35 ps |
| txmux (DDJ, rise minus fall, skew) | 1.16, 0.19, 0.57 ps | 1.19, 0.23, 0.63 ps | 1.42, 0.40, 0.65 ps | 0.89, 0.17, 0.70 ps |
| delayline (largest step, range) | 1.97, 153.7 ps | 2.08, 162.2 ps | 2.26, 176.5 ps | 1.65, 128.2 ps |
| delaystep (divider period errors) | 0 | 0 | 0 | 0 |
| demux (edge distance, wrong bits) | 52.9 ps, 0 | 54.7 ps, 0 | 53.3 ps, 0 | 55.0 ps, 0 |
| frontend (3-sigma offset) | 21 wrong of 382 in the run test (missed), rise minus fall +9.6 ps, trip minus PRBS7 middle +22.2 mV (32.7 mV) | run test 0 of 382, start-high 0, rise minus fall -1.5 ps, trip -7.9 mV (34.2 mV) | run test 0 of 382, start-high 0, rise minus fall +0.1 ps, trip +1.7 mV (34.2 mV) | run test 0 of 382, start-high 0; rise minus fall +11.9 ps and trip +26.9 mV printed, since those rows bind at ss and the skew corners (33.5 mV) |
| frontend, driver run test (calibrated pu, pd; wrong bits of 1,668; smallest isolated-bit margin) | 48, 47; 20 (missed); 40.3 mV | 23, 23; 0; 73.2 mV | 39, 35; 0; 70.9 mV | 32, 37; 0; 54.8 mV |
| strobe (trim step, trim range; duty after trim, ck to ck_b spacing) | 0.68 ps, 18.7 ps; -1.28 ps, -2.96 ps | 0.38 ps, 10.1 ps; -0.20 ps, -0.81 ps | 0.59 ps, 16.6 ps; -0.24 ps, -0.47 ps | 0.38 ps, 9.8 ps; -0.13 ps, -1.14 ps |

The figure in parentheses after each frontend entry is the 3-sigma trip offset of that run. The frontend's run test uses the bench's 50 ohm source with 15 ps edges. The driver run test (the frontend_driver bench, part of the frontend bench in these runs) takes the TX predriver and driver at the codes that the logic's calibration gives at the crossing and at one and two codes weaker on both sides, at both 3-sigma offsets; its row comes from `signoff sim` on copies of the project at commit 8ad9b46 on 2026-12-22 (ss_cold from the ss run, which runs that point). At ss_cold all 20 wrong bits are at +3 sigma, from the weakness of the listed run-test miss there (listed with the row frontend_runs_ss_cold on the pending list). At ff_passives_high, the 1010 burst after 64 ones with the driver at 30 and 35 and +3 sigma, which a deck with two pad_esd on the RX pad had lost, was read at five of eight sampling phases an eighth of a UI apart with the design's one pad (a deck outside the bench, failure note "Front-end bench: the run test never driven by the TX driver"). Every other row of each bench was met at every crossing. The strobe bench's trim range binds at ss only, where it is 20.4 ps, and at the fast crossings it is 9.8 to 10.1 ps.

The run test at 0 C also fails with typical devices at VDD 0.735 V and VDDQ 0.285 V (the skew_vdd_high supplies): 5 wrong of 382 (`signoff sim signoff/brolane.toml frontend --corner skew_vdd_high`, which runs the row frontend_runs_ss_cold's point at that corner, on 8334c12 and on the commit before it, 2026-12-22). It is the same weakness as ss_cold, and it is not a point of the configuration.

## What failed and what was done

| Bench, case | What failed | Cause and fix | Kept as |
|---|---|---|---|
| driver, ss_cold and ff_hot_low | the shorted comparator rerun on transistors did not turn at the os_code the logic chose | the replay of the search answered shorted decisions from thresholds taken at the sources, but the comparator's input current drops up to 0.3 mV across the reference; the replay now answers them from the shorted comparator's own decisions (doc/failures/zq-autozero-source-drop.md) | rows zq_autozero_turn_minus3_cold, zq_autozero_turn_plus3_hot_low, zq_residual_offset_plus3_hot_low |
| driver, ff_passives_high | the switching deck aborted with a time step too small on the VDD branch | the ideal supplies took every edge's charge at once; the deck now feeds VDD and VDDQ through 0.5 ohm onto 5 pF (doc/failures/driver-switching-supplies.md) | row predriver_edge_passives_high |
| frontend, ss_cold | the small_signal deck's operating point failed, so no row had a figure; once it ran, the run test gave 10 wrong bits at +3 sigma (21 at the 3-sigma offset of 15 mV a device), rise minus fall +7.6 ps and the trip 22.2 mV off the PRBS7 middle | the deck now solves each front-end copy on its own (doc/failures/frontend-crossed-corners.md). The misses are the front end's own: at 0 C the ss trip point is 19 mV higher and the input NMOS deeper in weak inversion, so ones after a zero reach BUF_OUT 110 to 121 ps after the pad edge. Not mended | row frontend_runs_ss_cold, on the pending list |
| frontend, ff_hot_low | the plain-inverter reference sweep of review case R1 stopped with a rising transfer curve | its first point converged to a false solution; the trip sweeps now start from every output at 0 V and refuse an output outside the rails (doc/failures/frontend-crossed-corners.md) | nothing further: the front end's own rows were met once it ran |
