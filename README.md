# brolane

brolane is one DQ bit of a 16 Gb/s single-ended die-to-die slice with its forwarded 8 GHz strobe, in the style of HBM, for chiplets and stacked memory on a silicon interposer. It is a pre-layout design on the ASAP7 predictive FinFET kit. The receiver is a transition-driven AC-coupled front end: a coupling capacitor passes only the edges of the line to an inverter buffer, a PMOS holder keeps the buffer input at VDDQ through runs of zeros and a feedback NMOS holder keeps it above the trip point through runs of ones. It needs no reference voltage and no termination. The driver is an unterminated N-over-N stage from VDDQ (0.3 V), so the line swings 0 to VDDQ.

The circuits are hand-written ngspice subcircuits on the kit's BSIM-CMG devices, one block a file in `circuits/`. The logic (calibration, strobe training, DBI-AC, PRBS, registers), the Python link model and the IBIS model are not built yet (see Status).

```
              bench words      tx_clkbuf: 2 GHz and four 4 GHz phases
  8b @ 2 GHz  +------------+  4b @ 4 GHz  +-----------+  16 Gb/s  +------------------+   pad_esd   3 mm coupled line   pad_esd  +-------------+
  ----------->| tx_mux8to4 |------------->| tx_mux4to1|---------->| tx_predriver,    |---||=====================||---------->| rx_frontend |
              | retimed    |              |           |           | tx_driver (N/N)  |   neighbour lines on both sides        | Ctran,      |
              +------------+              +-----------+           +------------------+                                        | holders     |
                                                                                                                              +------+------+
                                                                                                                                     | BUF_OUT
  strobe: the same TX path with 1010 words, its own line, its own rx_frontend               +------------+  ck, ck_b  +------------v------+  +--------------+
  ---------------------------------------------------------------------------------------->| rx_delay   |--rx_clkbuf->| rx_sampler x2   |->| rx_demux1to4 |-> 8b @ 2 GHz
                                                                                           | 80 codes   |            | (rise, fall)     |  | x2, on rx_div4|
                                                                                           +------------+            +------------------+  +--------------+
```

## Results

Every figure below comes from `signoff run signoff/brolane.toml` on the commit that carries this README, on schematics (no layout exists for the analog blocks, see kit notes), run on 2026-12-19. A row marked pending is on `signoff/pending` with its reason.

Binding rows of the specification:

| Row | Limit | Result | Status |
|---|---|---|---|
| Bit errors, 127 bits of PRBS7 at 16 Gb/s, both neighbours switching (transistors) | 0 at tt | 0 at tt (127 bits) | met |
| The same at every corner | 0 | 0 at tt and ff; 21 at skew_vdd_low; strobe lost at ss and skew_vdd_high | pending |
| Front end through 64-bit runs at a 3-sigma trip offset of either sign (transistors) | 0 wrong of at least 256 | 0 of 382 at all five corners | met |
| Upper BUF_IN eye edge above the trip point, ss (transistors) | 55 mV | 62.6 mV, driver at code 32 | met |
| Lower BUF_IN eye edge below the trip point, ss (transistors) | 55 mV | 31.5 mV, driver at code 32 | pending |
| BUF_OUT eye width, ss (transistors) | 0.6 UI | 0.15 UI, driver at code 32 | pending |
| Driver resistance at mid-swing, calibrated code (transistors) | 45 to 55 ohm | 50.0 and 50.0 ohm at tt with code 32; 62.8 and 61.0 ohm at ss, 41.0 and 41.8 ohm at ff | pending, no calibration yet |
| TX pad S11 from 0.1 to 8 GHz against 50 ohm (transistors) | -10 dB | -10.7 dB worst (ss), at the fixed code 32, not a calibrated code | met at code 32 |
| Strobe delay step, range, monotonic, every corner (transistors) | 4 ps, 70 ps, 0 | 2.27 ps worst (ss), 128.7 ps least (ff), 0 | met |
| Energy at tt with clock buffers and a ninth of the strobe path (transistors) | 0.5 pJ/bit | 0.034 pJ/bit | met |
| Trained margins at an estimated 1e-15 (model) | 0.2 UI, 10 mV | not built | pending |
| Model and IBIS eye against the transistors | 20 % | not built | pending |
| IBIS file, logic bench, OpenROAD flow | | not built | pending |

At tt the lane bench gave BUF_IN edges of 88.8 mV above and 92.2 mV below the trip point (445 mV) and a BUF_OUT eye of 0.71 UI, and 128 edges of the two neighbours fell inside the compared bits. The energy splits into 25 fJ/bit for the TX, 2.7 fJ/bit for the RX data path and 5.9 fJ/bit for a ninth of the strobe path. One lane run simulates 216 bits and cost 4.6 CPU seconds a bit at tt in the last clean run (5.7 in the run before, on a busier machine), and the whole check took 37 minutes on 8 cores. The strobe delay code is held at 34 and the driver's trim at 32 at every corner, since neither training nor calibration exists yet, and the runs away from tt show what that costs (doc/failures/lane-strobe-duty.md, doc/failures/lane-ss-eye.md).

Stretch rows, printed and gating nothing:

| Row | Limit | Result |
|---|---|---|
| Bit errors at 20 Gb/s, tt, bench-fed words | 0 | 4 of 127, with the 16 Gb/s delay code 34 |
| Bit errors at ss with every wire load doubled | 0 | 127, strobe lost as at ss |
| BUF_IN edges at ss with wire loads doubled | 55 mV each | 46.1 mV above, -9.9 mV below |
| BUF_OUT eye at ss with wire loads doubled | 0.6 UI | 0.15 UI |
| Delay step at ss with wire loads doubled | 4 ps | 2.26 ps |
| BUF_IN edges at the two skew corners | 55 mV each | 89.8 mV or more above, 70.0 mV or more below |

![BUF_IN and BUF_OUT eyes at tt](doc/eye_tt.png)

The eye plot is written by `make lane` from the lane bench at tt.

Rows of the project's own, from the design review (all met):

| Row | Limit | Result |
|---|---|---|
| Notches at the 4:1 output, both ends of the 2 GHz phase tolerance, ss and ff | 0 | 0 |
| Per-input skew at the 4:1 output, ss and ff | 2 ps | 0.86 ps |
| 4:1 output edges, ss | 15 ps | 7.2 ps rise, 7.9 ps fall |
| Bits out of order at both ends of the phase tolerance, ss and ff | 0 | 0 |
| Data edge to capturing edge in the 1:4 demux, ss and ff | 40 ps | 50.5 ps |
| Wrong bits in the retimed words, ss and ff | 0 | 0 |
| Sampler aperture, ss | 8 ps | 7.87 ps |
| Wrong outputs after a start latched high and a reset, every corner | 0 | 0 |
| Predriver edge at the driver gates, ss | 15 ps | 10.3 ps |

## Sign-off

The project is judged by `signoff`, the machine's sign-off command (read `signoff help`), which the project needs but does not contain. It runs the benches in `benches/` at the five corners of `signoff/brolane.limits.toml` (tt, ss, ff and two corners with VDD and VDDQ at opposite extremes) and holds every figure to the specification. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list, `signoff/pending`, which `make check` prints at the end.

## Use

Two commands do all the set-up on a fresh machine that has ngspice, signoff and the kit under `$PDK_ROOT`:

| Command | What it does |
|---|---|
| `make lane` | installs the Python packages, runs the model chain and the lane once at tt, prints the figures and the rows (unmet ones as missed), and writes `doc/eye_tt.png`; a crashed run or a missing figure fails |
| `make check` | the whole CI check: the pytest tests, then `signoff run` on every configuration in `signoff/`, then the pending list |
| `make bench BENCH=frontend CORNER=ss` | one bench at one corner while designing |
| `make channel` | regenerates `channel/channel.sp` from its generator |

CI runs `bash .ci/run`, which installs what it uses and calls `make check`.

## Layout

| Folder | Contents |
|---|---|
| circuits/ | one block a file; circuits/top/ holds the lane levels (tx_lane, rx_lane, rx_strobe) |
| channel/ | the coupled RLGC generator and the netlist it writes |
| benches/ | the bench scripts that signoff runs, and their measurement code |
| signoff/ | the configuration, the locked limits copy and the pending list |
| tests/ | pytest for the measurement code and the channel; tests/faults/ holds planted bugs |
| doc/ | block notes, the design review table, failure notes and plots |

## Status

The first step of the plan is done: the whole lane carries PRBS7 on transistors at the typical corner. Not built yet: the calibration comparator and replica, the logic and its cocotb bench, the OpenROAD flow, the link model, the IBIS model and the datasheet. Until the strobe training exists, the lane runs every corner with one fixed delay code, chosen at tt, and the driver runs with trim code 32.
