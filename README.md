# brolane

brolane is one DQ bit of a 16 Gb/s single-ended die-to-die slice with its forwarded 8 GHz strobe, in the style of HBM, for chiplets and stacked memory on a silicon interposer. It is a pre-layout design on the ASAP7 predictive FinFET kit. The receiver is a transition-driven AC-coupled front end: a coupling capacitor passes only the edges of the line to an inverter buffer, a PMOS holder keeps the buffer input at VDDQ through runs of zeros and a feedback NMOS holder keeps it above the trip point through runs of ones. It needs no reference voltage and no termination. The driver is an unterminated N-over-N stage from VDDQ (0.3 V), so the line swings 0 to VDDQ, and it is calibrated against a 240 ohm reference through a replica and a clocked comparator.

The circuits are hand-written ngspice subcircuits on the kit's BSIM-CMG devices, one block a file in `circuits/`. The strobe is complementary: strobe_t and strobe_c cross their own pair of lines into two strobe front ends (the same front end with a duty loop that keeps their crossings in place), and rx_strobe_merge forms each clock edge from like pad edges of the two, with a 6-bit duty trim that training sets. Around the transistor lane stand the logic in SystemVerilog (`rtl/`: ZQ calibration, strobe training, DBI-AC, PRBS, sequencer and APB registers, at full width for 8 DQ and DBI) with its cocotb bench in `tb/`, and a Python link model in `model/`. At each corner the logic calibrates the driver on the transistor replica and comparator, trains the strobe on the model built from block simulations at the calibrated codes, and the transistor lane then runs on the codes it chose. The TX has an IBIS model (`ibis/brolane.ibs`) generated from the tt, ss and ff transistors and compared with them in its own bench, and the logic goes through the kit's stock OpenROAD flow in CI, placed and routed and timed at the slow and fast Liberty.

```
               logic (rtl/)              tx_clkbuf: 2 GHz and four 4 GHz phases
  16b @ 1 GHz +---------+ 8b @ 2 GHz +------------+ 4b @ 4 GHz +-----------+ 16 Gb/s +------------------+ pad_esd  3 mm coupled line  pad_esd +-------------+
  ----------->| 16:8,   |----------->| tx_mux8to4 |----------->| tx_mux4to1|-------->| tx_predriver,    |--||====================||---------->| rx_frontend |
              | DBI-AC, |            | retimed    |            | windows   |         | tx_driver (N/N)  |  neighbour lines on both sides       | Ctran,      |
              | PRBS    |            +------------+            +-----------+         +--------^---------+                                      | holders     |
              +---------+                                                                   | pu, pd codes                                   +------+------+
  zq_replica + zq_comparator --> ZQ calibration in the logic ------------------------------+                                                       | BUF_OUT
  strobe_t (1010) and strobe_c (0101): the same TX path twice, two lines,   +-----------------+ +----------+ ck, ck_b +------------------+  +---------------+
  two rx_strobe_frontend --------------------------------------------------->| rx_strobe_merge |>| rx_delay |-clkbuf-->| rx_sampler x2    |->| rx_demux1to4 x2|-> 8b @ 2 GHz
                                                       training: dtrim ---->| (duty trim)     | | 80 codes |<-code----| (rise, fall)     |  | on rx_div4    |   to the logic's 8:16
                                                                            +-----------------+ +----------+          +------------------+  +---------------+
```

## Results

Every figure below comes from `signoff run signoff/brolane.toml`, called by `bash .ci/run` on a clean clone of commit b98d412 with an empty HOME and CI=true, on 2026-12-22 on 8 cores (the clean run of b98d412). It ended SIGNOFF OPEN, exit 0, in 62.6 minutes and 454 CPU minutes (3,757 s wall, 26,891 s user and 358 s system): 56 minutes for the specification rows (75 of 77 met, the two front-end rows on the pending list) and 5.9 minutes for the faults (4 of 4 caught). Every figure of the rows it shares with the clean run of 439843e came out the same; the new row is the run test from the calibrated driver (frontend_driver bench), met at every corner with no wrong bit of 1,668 and the isolated bits 50.2 mV or more past the shifted trip point (52.3 to 83.0 mV at the calibrated codes). [Results by corner](doc/results.md), [margins](doc/margins.md), [drift after training](doc/drift.md) (ss) and the bathtub plot were made from this run. The drift at the other corners is in the [datasheet](doc/datasheet.md), from the drift bench run outside CI on the same commit. All are schematic: no layout exists for the analog blocks. A row marked pending is on `signoff/pending` with its reason. The [datasheet](doc/datasheet.md) describes the slice for its users.

Binding rows of the specification, at every corner unless a corner is named:

| Row | Limit | Result | Status |
|---|---|---|---|
| Bit errors, 127 bits of PRBS7 at 16 Gb/s, both neighbours switching, trained codes (transistors) | 0 | 0 at all five corners, 127 bits compared, 127 or 128 neighbour edges | met |
| Front end through 64-bit runs at a 3-sigma trip offset of either sign (transistors) | 0 wrong of at least 256 | 0 of 382 at all five corners | met |
| BUF_IN eye edges from the trip point, ss (transistors) | 55 mV each | 76.1 mV above, 86.5 mV below | met |
| BUF_OUT eye width, ss (transistors) | 0.6 UI | 0.78 UI | met |
| Driver resistance at mid-swing, calibrated code (transistors) | 45 to 55 ohm | pull-up 49.97 to 50.50, pull-down 48.92 to 49.58 ohm | met |
| TX pad S11 from 0.1 to 8 GHz, calibrated code (transistors) | -10 dB | -12.07 dB worst (skew_vdd_low) | met |
| Strobe delay step, range, monotonic (transistors) | 4 ps, 70 ps, 0 | 2.16 ps worst (ss), 121.4 ps least (ff), 0 | met |
| Energy at tt with clock buffers and a ninth of the strobe path (transistors) | 0.5 pJ/bit | 0.045 pJ/bit | met |
| Trained timing margin at an estimated 1e-15 (model) | 0.2 UI | 0.290 tt, 0.211 ss, 0.459 ff, 0.461 skew_vdd_high, 0.237 skew_vdd_low | met |
| Trained voltage margins above and below the trip point at an estimated 1e-15 (model) | 10 mV each | 17.2 mV above and 20.0 mV below worst (ss) | met |
| Model eye height and width against the transistors | 20 % | 1.6 % and 8.4 % worst | met |
| IBIS file loaded by pyibis-ami's parser, tt, ss and ff | 1 | 1 | met |
| IBIS eye height and width at BUF_IN against the transistors, tt, ss and ff | 20 % | 3.5 % and 0.59 % worst (ss) | met |
| Logic bench: failures, tests run, unknown outputs after reset (Icarus) | 0, 10, 0 | 0, 28, 0 | met |
| OpenROAD flow of the logic: setup and hold slack at slow and fast with a 5 % derate, route violations | 0 ps, 0 | setup +55.6 ps slow, +243.1 ps fast; hold +17.3 and +9.8 ps; 0 violations; 24,113 instances after placement | met |

The model assumes 0.5 ps rms strobe jitter and 1.5 mV rms noise at BUF_IN and trains with the two strobe front ends at opposite 3-sigma trip offsets (3 sigma of 15 mV on each device of the first stage, 32.4 to 35.2 mV over the corners, which the row frontend_trip_sigma holds within 3 % of the linear estimate from both devices' sensitivities), so every margin above is an estimate at 1e-15 (Q of 7.94 on each side). The model's strobe deck now runs at the lane's 1 ps time step. At 3 ps it had put the clocks about 7 ps away from where the lane puts them, so the lane sampled 12 to 19 ps after the early edge of its BUF_OUT eye. With the same step the lane's samplers sit 18.2 to 30.4 ps from the early edge and 20.0 to 32.9 ps from the late one in the clean run of 439843e (failure note "Model chain: the strobe deck's time step moved the clocks by 7 ps").

The lane, at the codes the logic chose on the model of the same corner:

| Corner | pu, pd | delay code, dtrim | BUF_IN above, below (mV) | BUF_OUT (UI) | RX pad crossings p-p (ps) | ck, ck_b from the early eye edge (ps) | from the late edge (ps) | energy (pJ/bit) | model height, width error |
|---|---|---|---|---|---|---|---|---|---|
| tt | 32, 33 | 12, 20 | 82.0, 112.5 | 0.79 | 7.3 | 27.8, 20.9 | 21.1, 28.3 | 0.045 | 0.7 %, 4.5 % |
| ss | 55, 53 | 17, 21 | 76.1, 86.5 | 0.78 | 10.5 | 27.8, 22.0 | 20.0, 26.3 | 0.042 | 0.1 %, 8.4 % |
| ff | 16, 18 | 32, 21 | 94.4, 130.7 | 0.83 | 5.8 | 28.3, 23.1 | 23.0, 28.5 | 0.053 | 1.6 %, 7.2 % |
| skew_vdd_high | 34, 36 | 10, 24 | 92.9, 111.2 | 0.87 | 5.4 | 27.5, 23.7 | 26.3, 30.3 | 0.047 | 1.6 %, 8.3 % |
| skew_vdd_low | 34, 33 | 8, 12 | 102.0, 84.6 | 0.82 | 9.3 | 30.4, 18.2 | 20.4, 32.9 | 0.044 | 0.3 %, 0.8 % |

Stretch rows, printed and gating nothing:

| Row | Limit | Result |
|---|---|---|
| Bit errors at 20 Gb/s, tt, bench-fed words | 0 | 0 of 127, codes 32, 33, 23, 21; BUF_IN 68.9 and 100.1 mV, BUF_OUT 0.70 UI; the model's margin there is 0.086 UI |
| Bit errors, BUF_IN edges and BUF_OUT eye at ss with every wire load doubled | 0, 55 mV each, 0.6 UI | no figure: the model chain stops in its trim table, where the merge's single trim node no longer returns within the short phase from trim code 48 up (doc/failures/strobe-merge-delay.md); before the merge was shortened it stopped there for a bench cause and then at the sampler sweep (doc/failures/model-chain-stretch-points.md) |
| Delay step at ss with wire loads doubled | 4 ps | 2.47 ps |
| Trained timing margin at ss with wire loads doubled (model) | 0.2 UI | no figure, as above |
| BUF_IN edges at the two skew corners | 55 mV each | 92.9 mV or more above, 84.6 mV or more below |

[Margins with every wire load doubled](doc/margins.md) sets each margin there beside plain ss. From the same run, [the model's bathtub](doc/bathtub.png) at the five corners and, from the ss corner file of the model run of 2026-12-22 07:1x UTC on the circuits of 439843e, the logic's [training trace](doc/training_trace.png):

![Link model bathtub at the five corners](doc/bathtub.png)

![BUF_IN and BUF_OUT eyes at tt](doc/eye_tt.png)

The eye plot is written by `make lane` from the lane bench at tt (doc/lane.md names its run).

Rows of the project's own, from the design review and the crossed corners (doc/design_review.rst, doc/crossed-corners.md):

| Row | Limit | Result |
|---|---|---|
| Notches, per-input skew and bits out of order at the 4:1 output, ss and ff | 0, 2 ps, 0 | 0, 0.69 ps, 0 |
| 4:1 output edges, ss | 15 ps | 5.45 ps rise, 5.54 ps fall |
| Serializer jitter under PRBS7 and rise minus fall delay, ss and ff | 4 ps, 2 ps | 1.46 ps, 0.40 ps |
| Data edge to capturing edge and wrong bits in the 1:4 demux, ss and ff, clock 2 ps off 50 % | 40 ps, 0 | 52.6 ps, 0 |
| Sampler aperture, ss | 8 ps | 7.89 ps |
| Wrong outputs after a start latched high and a reset, every corner | 0 | 0 |
| Predriver edge at the driver gates, ss (and ff with the passives at 1.15) | 15 ps | 10.3 ps (7.1 ps) |
| Comparator offset left after auto-zero, at +3 and -3 sigma, every corner (and ff hot at low supplies) | 1.5 mV | 1.08 mV worst (1.01 mV) |
| Auto-zero turn, RZQ open and shorted flagged, unflagged end codes, every corner and two crossings | 0, 2, 0 | 0, 2, 0 |
| Divider periods off while the delay code walks one step at a time | 0 | 0 |
| Front-end rise minus fall delay, ss | 5 ps | +0.88 ps |
| Front-end trip point against the middle of the PRBS7 eye, ss and both skew corners | 5 mV | +2.5 ss, +3.6 skew_vdd_high, -8.8 skew_vdd_low (pending) |
| Front-end holder time constant and static current, every corner | 250 ps, 10 uA | 2.28 ns, 8.4 uA |
| Front-end run test with slow devices at 0 C | 0 | 21 wrong of 382 (pending) |
| Front-end trip sigma of the seeded draw over the linear estimate from both devices, every corner | 0.97 to 1.03 | 0.994 to 0.996 |
| Strobe duty trim step and monotonicity, every corner | 1 ps, 0 | 0.72 ps, 0 |
| Strobe duty trim reach, ss | 16 ps | 20.4 ps |
| Strobe duty after trim and ck to ck_b spacing, strobe front ends at opposite 3-sigma offsets | 2 ps, 4 ps | -1.60 ps and -3.13 ps worst (skew_vdd_low) |
| Strobe path from the merge inputs to ck, ss, at delay code 0 and at the trained code | 200 ps, 340 ps | 192.2 ps, 226.2 ps |
| rx_delay from in to out at code 0, ss | 110 ps | 104.5 ps |
| VDD and temperature steps the trained codes take, ss (model) | 10 mV, 10 C either way | 15.1 mV up, 24.7 mV down, 76.6 C up, 34.0 C down |
| Merged strobe pulses missing or extra after the 20-period preamble, and merged high time error, from reset and after 20 us of idle, ss and skew_vdd_high | 0, 2 ps | ss 0 and -1.53 ps, skew_vdd_high 0 and -0.17 ps |

All four planted faults are caught in CI: the front end without its reset device (f8_frontend_start_high, 12 to 26 wrong outputs), the NMOS holder's switch netlisted as nmos_rvt (the trained timing margin at ss falls to 0.010 UI, judged on trained_margin_time_ss, a row of our own that holds the specification's 0.2 UI at ss, so that the faults check runs one model chain instead of five), a training that writes the delay code to the window's centre in one step (logic_failures, 10 of 28 cases fail), and the corner settings left out of the flow's configuration. The flow stops that last one after global routing, at a slow setup estimate of -140.7 ps, and prints the best slack that routing could give, -90.7 ps, so flow_setup_slow fails on its value (doc/flow.md).

CPU seconds of the same run, summed over each bench's points: lane 6,134 (six lane points of 791 to 1,182 s, each its model chain of 150 to 238 s and its deck, and the point at ss with doubled wire loads, which stops in its chain at 132 s), flow 4,216 (1,257 s wall on six threads) and its fault 364, model 1,064 and its fault 113, delayline 832 (117 to 157 s a point), strobe 645 (115 to 142 s a corner), delaystep 584 (113 to 127 s), driver 410, drift 362, frontend 189 and its fault 115, ibis 155, logic 128 and its fault 87, demux 129, strobeidle 125, txmux 105, sampler 51. The lane deck prints its CPU seconds a compared bit (cpu_s_per_bit): 5.04 to 7.43 s at 16 Gb/s in this run.

The same check took 26.4 minutes and 182 CPU minutes in the clean run of d542390 on 2026-12-21. This run's changes (the front end's output inverter, the strobe front end's damping resistor, the frontend bench's mismatch sweep with four more copies) add no deck, and the unchanged benches took about 1.2 to 1.7 times their CPU time then: the flow 4,216 against 3,085 s, the delay-line bench 832 against 491 s, the sampler bench 51 against 30 s, the lane deck 5.04 to 7.43 against 4.40 to 4.84 s a bit. The run took 95 minutes and 567 CPU minutes on the loaded machine of the run of 0c11d0b, before the four CPU changes recorded in doc/failures/model-strobe-restart.md, doc/failures/delay-strobe-bench-cpu-2.md and the lane bench document.

## Sign-off

The project is judged by `signoff`, the machine's sign-off command (read `signoff help`), which the project needs but does not contain. It runs the benches in `benches/` at the five corners of `signoff/brolane.limits.toml` (tt, ss, ff and two corners with VDD and VDDQ at opposite extremes) and holds every figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `make check` prints at the end.

## Use

Two commands do all the set-up on a fresh machine that has ngspice, signoff and the kit under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, runs the model chain and the lane once at tt while showing the chain's steps and the lane deck's progress, prints the figures and the rows (unmet ones as missed), and writes `doc/eye_tt.png`; a crashed run or a missing figure fails |
| `make check` | the whole CI check: the pytest tests, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make bench BENCH=frontend CORNER=ss` | one bench at one corner while designing |
| `make channel` | regenerates `channel/channel.sp` from its generator |
| `make logic` | the logic bench: the cocotb cases around the model and the Icarus reset test |
| `make corners` | runs the model bench at the five corners and writes `model/corners/CORNER.json`, each corner's model parameters as the logic sees them; the logic bench's corner cases read these files, and each names the run that wrote it |
| `make crossed` | each block bench at the crossed corners of doc/crossed-corners.md, outside CI |
| `make ibis` | the IBIS bench's columns at tt, ss and ff, and `ibis/brolane.ibs` written again from them |
| `make flow` | the logic's OpenROAD flow at the slow and fast Liberty, with its slack, route and instance figures (the flow bench of CI) |
| `make datasheet BUILD=... RUN="..."` | `doc/results.md`, every row at every corner, from a finished signoff run |
| `make margins`, `make drift`, `make bathtub` | `doc/margins.md` (ss against ss with every wire load doubled), `doc/drift.md` (the supply and temperature steps the trained codes take) and `doc/bathtub.png` from a finished signoff run |
| `make training-trace` | `doc/training_trace.png`, the logic's training on one corner's model parameters in Icarus |

`make lane` forces the one point of 16 Gb/s with plain wire loads, and signoff still prints the lane's stretch rows (20 Gb/s, and ss with every wire load doubled) judged at that point. Those lines are not results at their own rate or wire load, so a stretch row shown as met there says nothing about the stretch. Their own points run in `make check`.

CI runs `bash .ci/run`, which installs what it uses and calls `make check`.

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one block a file; circuits/top/ holds the lane levels (tx_lane, rx_lane, rx_strobe) |
| channel/ | the coupled RLGC generator and the netlist it writes |
| benches/ | the bench scripts that signoff runs, their measurement code, and the model chain (benches/linkmodel.py) |
| docgen/ | the generators of the results table, the margin table and the plots in doc/, which read finished runs |
| model/ | the link model: pulse responses and peak distortion, noise and margins, strobe path and training rule |
| rtl/ | the logic in SystemVerilog, top brolane_logic |
| tb/ | the cocotb bench around the model, the Icarus reset test, the training entry the model chain calls, and the replay bench in which the zq bench runs the calibration RTL |
| flow/ | the OpenROAD configuration of the logic and its one script |
| ibis/ | the IBIS generator, its model code and the generated file brolane.ibs |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | pytest for the measurement code, the model and the channel; tests/cases/ holds inputs we wrote, tests/faults/ the planted bugs |
| doc/ | the datasheet, block notes, the design review table, the crossed corners, failure notes and plots |

## Status

The second step of the plan stands as far as the pending list says: the logic calibrates and trains at every corner on the model, the lane carries PRBS7 without error on transistors at all five corners with the codes it chose, and every binding row of that step is met. Of the later steps, the IBIS model is built and held against the transistors at tt, ss and ff, the datasheet is written, the lane is error-free at 20 Gb/s at tt, and the logic runs on 1 GHz word clocks, trains without pass maps, has a tracking mode and goes through the OpenROAD flow in CI with its five rows met. The strobe path from the merge inputs to the samplers is cut from about 570 ps to 192 ps at ss at code 0 (rx_delay with switched loads and an enable driver for each, the merge with one trim node a path), so the trained codes at ss take 15.1 mV of VDD and 34.0 degrees either way (clean run of 439843e), and the strobe front ends keep their duty loops through 20 us of idle with a stated preamble of 20 strobe periods. All four planted faults are built and caught in CI.

Still open:
- The whole check took 62.6 minutes and 454 CPU minutes on 8 cores in the clean run of b98d412, over the plan's 60 minutes and the specification's aim of 30 (38.1 minutes and 269 CPU minutes for 439843e). The new frontend_driver bench took 1,953 CPU s of it, 386 to 395 a corner, and ran beside the flow's detailed routing; the benches that did not change took 1.5 to 1.6 times their CPU of the run of 439843e (flow 6,828 against 4,216 CPU s, lane 9,261 against 6,134), so part of the rise is the machine. Both figures are on the pending list.
- The logic's OpenROAD flow meets its rows in CI but took 37 minutes wall and 114 CPU minutes on six threads in the clean run of b98d412, starting 20 minutes into it (21 minutes and 70 CPU minutes in that of 439843e), against a plan of 15 minutes on two. Its detailed routing needs about an hour of CPU at 24,113 instances, in line with the stock flow's own ASAP7 reference of that size, and neither a higher utilization nor a larger layer adjustment cut it (doc/failures/flow-run-time.md).
- At ss with every wire load doubled the model chain stops in its trim table, so those stretch rows have no figure. The shortened merge carries its whole trim on one node, which no longer returns within the short phase from trim code 48 up with doubled loads; before, the chain stopped there for a bench cause and then at the sampler sweep, where rx_sampler's rising output is too slow with doubled wire loads, which is not mended either.
- The front end's trip point sits 8.8 mV below the middle of the PRBS7 eye at skew_vdd_low, and with slow devices at 0 C its run test loses 21 of 382 bits at the full 3-sigma offset of 15 mV a device (10 at the narrower offset of earlier runs). Eleven recorded attempts at the cold run test met it only by breaking another front-end row (doc/failures/frontend-crossed-corners.md). The specification's compensation capacitor is not built: the undershoot it would cancel turned out to be mostly a drift of the high level through runs of ones, which a capacitor cannot remove (doc/failures/frontend-compensation-capacitor.md).
