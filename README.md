# Tunvik

Tunvik is a 25 Gb/s NRZ current-mode transmitter slice for the host link of a processor or accelerator, designed on the ASAP7 predictive FinFET kit at 0.7 V. It takes a 32-bit word at 781.25 MHz, serialises it at the quarter rate, and drives a 14 dB channel through a three-tap FFE whose codes the far end trains by delayed LMS over a back channel. The three cursor streams are formed at the quarter rate by retiming flops, and the four tail DACs share exactly 128 units of current, so the supply current and the output common mode stay put while the taps move.

## Block diagram

```
             781.25 MHz              1.5625 GHz           6.25 Gb/s x4           6.25 GHz, 4 phases
 data[31:0] ─► logic ─► 16 kit DFFs ─► ser16 (CMOS 2:1 tree) ─► retime ─► pre, main, post x4
               (gearbox, PRBS,              16 → 8 → 4                              │
                FFE and DCC loops,                                      cmlmux4 x3, 25% pulse gates
                sequencer)                                                          │ 25 Gb/s CML
                    ▲                                                   txdrv: pre, main, post, null
 back channel ──────┘                                                   128 x 70 µA, 2 x 50 Ω loads
                                                                                    │ txp, txn
 ck_i, ck_q ─► clkin ─► iqtrim x2 ─► dcc x2 ─► clkbuf ─► p0..p3 ─► retime,        channel: pad, RLGC
 (6.25 GHz)                                          │     pulse gates              ladder, delay, pad,
                                                     ├─► clkdiv /2 /2 /2 ─► ser16,   100 Ω
                                                     │   logic
                                                     └─► dcdet x2, qdet ─► logic (dcc_loop)
```

## Results

The far end trains the FFE itself. At each corner the bench measures each tap's far-end pulse on the transistors (the three muxes, bias, driver and channel in a short block deck), builds the bit-level link model from them, and trains the real RTL on that model in Icarus with the back channel 4 blocks late. The lane then sends the codes that the RTL found, and the PRBS7 words that its gearbox put out in DATA, through the whole transistor lane.

Figures marked schematic come from the blocks of `circuits/` as transistors on the ASAP7 models, with no layout. Model figures come from the link model on those transistor pulses, and RTL figures from the logic in Icarus. The lane compares 127 bits of PRBS7 with those sent. That is a short run, so 0 errors says only that no bit of the run was wrong, and ngspice's devices add no noise in a transient.

| Figure | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| PRBS7 bit errors at the far end | 0 | 0 | 0 | 0 | schematic, lane |
| Bits compared | at least 127 | 127 | 127 | 127 | schematic, lane |
| Far-end eye height, trained codes | at least 30 mV | 79.2 mV | 63.8 mV | 90.8 mV | schematic, lane |
| Far-end eye width | at least 0.4 UI | 0.864 UI | 0.867 UI | 0.862 UI | schematic, lane |
| Energy of the data path and clock buffers | at most 1.4 pJ/bit at tt (0.9 stretch) | 0.488 pJ/bit | 0.392 pJ/bit | 0.627 pJ/bit | schematic, lane |
| Model eye height over the transistors' | 0.8 to 1.2 | 1.116 | 1.115 | 1.105 | model and schematic, lane |
| Model eye height at the same codes and bits | | 88.4 mV | 71.1 mV | 100.4 mV | model, lane |
| Trained codes pre/main/post/null | inside the clamps | 4/88/30/6 | 6/86/33/3 | 3/87/28/10 | RTL on the model, model and lane |
| Units to the nearest clamp | 2 (R8) | 6 | 3 | 7 | RTL on the model, model |
| Blocks of training to DATA, D = 4 | at most 4096 | 89 | 186 | 186 | RTL on the model, model and lane |
| Onset over the bound, D = 0 | 0.9 to 1.1 | 1.060 | 1.069 | 1.069 | model, model |
| Onset over the bound, D = 1 | 0.9 to 1.1 | 0.998 | 0.998 | 0.998 | model, model |
| Onset over the bound, D = 4 | 0.9 to 1.1 | 0.998 | 0.998 | 0.998 | model, model |
| Bound at D = 0, 1, 4, units per 2 mV LSB | | 5.29, 2.64, 0.918 | 6.12, 3.06, 1.06 | 4.69, 2.34, 0.814 | model, model |
| Largest and smallest eigenvalue of A, mV per unit | | 0.757, 0.493 | 0.653, 0.405 | 0.854, 0.587 | model, model |
| Main-tap-only swing at the pads | at least 0.35 Vppd | 0.443 Vppd | 0.383 Vppd | 0.497 Vppd | schematic, driver |
| Post-cursor de-emphasis range | at least 8 dB | 11.1 dB | 10.2 dB | 11.3 dB | schematic, driver |
| Off-side share of the main tail, DC point | at most 4 % at ss | 1.43 % | 2.09 % | 1.50 % | schematic, driver |
| Driver supply current, main-only and main 80 with post 48 | unchanged | 9.07, 9.20 mA (1.4 %) | 7.33, 7.51 mA (2.5 %) | 11.47, 11.60 mA (1.1 %) | schematic, driver |
| Channel loss at 12.5 GHz, pads included | 14.0 to 14.5 dB at tt | 14.25 dB | | | channel model, channel |
| Channel pulse against the inverse FFT of S21 | at most 5 % at tt | 0.0046 % | | | channel model, channel |

Every figure in this table comes from the CI run (`.ci/run` in a fresh clone with an empty HOME) of commit dde74f7, whose circuits, RTL and scripts this commit keeps: its lane, model, driver and channel benches at each corner. The lane now carries both `iqtrim` at q = 16 and the three detectors on its spines, and `txbias` biases the mux tails from a replica slice, which together moved the ss eye from 66.2 to 63.8 mV and the tt energy from 0.479 to 0.488 pJ/bit against the lane before them. The shift register's default is 3, since 2^−3 is at most a quarter of the bound at D = 4 at every corner (ss alone would allow 2). The bisection works in fractions of each corner's bound and made the same stable and unstable decisions at the three corners, so their onset ratios agree to the digits shown.

The logic bench (`signoff sim signoff/tunvik.toml logic`, RTL) runs 12 cases with 0 failures: the nominal channel at D = 0, 1 and 4 reaches DATA (blocks 91, 83 and 89, codes 6/89/31/2, 6/87/30/5 and 5/86/30/7), the beyond-reach, open and flat channels end in FAIL with `ffe_timeout`, and the back channel frozen at zero, at a mid value and with its payload frozen behind a live sequence number ends in FAIL with `bc_stuck`, the codes held in every case. No output is unknown after reset. Every nominal run's first 64 updates match the onset loop's arithmetic and timing word for word.

Plots: the far-end eyes in `doc/plots/eye_tt.png`, `eye_ss.png` and `eye_ff.png` (lane runs above), the training trace at D = 4 on the nominal channel in `doc/plots/training_trace.png` (written by `make logic`), and the channel's loss in `doc/plots/channel_loss.png`.

### Clock path, detectors and mismatch

The duty and I/Q loops close around the clock path with 20 mV sigma of threshold offset on every device of `clkin`, both `iqtrim`, both `dcc`, `clkbuf` and the three detectors, in the clock bench at ss (`make clock`, 16 seeds side by side, `doc/clock.rst`). The RTL's `dcc_loop` runs in Icarus on each seed's measured comparator tables and detector curves, and one more run of the transistors at the final codes measures the duty at the pulse-gate inputs.

| Figure | Limit | Value | Source, run |
|---|---|---|---|
| Duty error after correction, worst pair of 16 seeds | at most 2 % | 0.74 % | schematic with offsets, clock at ss |
| Seeds | at least 16 | 16 | clock at ss |
| I/Q skew after correction, worst seed | 3 ps (R16) | 0.58 ps | schematic with offsets, clock at ss |
| Window widths, all seeds | | 39.08 to 41.02 ps | schematic with offsets, clock at ss |
| Lane at ss with the worst seed's clocks (R9) | eye width at least 0.4 UI | 0 errors, 65.96 mV, 0.839 UI | schematic with offsets, `make lane-worst-seed` |
| dcdet balance, no offsets (tt, ss, ff) | at most 0.3 % | 0.080, 0.074, 0.085 % | schematic, detector |
| qdet balance, no offsets (tt, ss, ff) | within 1 ps of 90° | 0.061, 0.057, 0.066 ps | schematic, detector |
| I/Q skew at q = 16, no offsets (tt, ss, ff) | within 0.5 ps | 0.21, 0.23, 0.20 ps | schematic, clockpath |
| I/Q skew span and largest step (ss) | ±6 ps, at most 0.5 ps | ±7.11 ps, 0.469 ps | schematic, clockpath |

The clock-bench figures come from `signoff sim signoff/tunvik.toml clock --corner ss --out build/sim/clock`, and the CI run of commit dde74f7 gave the same worst duty error, and the R9 lane from `make lane-worst-seed`, the detector figures from `signoff sim signoff/tunvik.toml detector --corner C` and the trim's from `signoff sim signoff/tunvik.toml clockpath --corner C`, all on the circuits of this commit.

### Crossed corners and wire loads

Every block bench ran once, outside CI, at slow transistors cold, fast transistors hot at 0.665 V, and with the resistors and capacitors spread against the transistors (`make crossed`, `doc/crossed_corners.rst`). The driver's mux tails starved where slow transistors met low resistors (off side 8.8 %, against at most 4 %), which the replica bias in `txbias` now fixes (3.75 %, see the failure note on the starved mux tails). Every other target held at every crossing. The comparator's trim range shrinks to 3.0 of its offset sigmas at slow and cold, short of its page's 3.5, and stays on the pending list. `make wire-study` runs every bench at ss with every wire load doubled and writes `doc/wire_study.rst`.

The logic's OpenROAD flow, the IBIS-AMI model, the planted faults and the datasheet are not built yet. Each of their rows stands in `signoff/pending` with its reason.

## Run time

The lane bench repeats the model bench's block deck and training and then runs the whole lane twice, once to settle and once to send the PRBS. Its CPU a corner, from the lane runs above:

| Run | tt | ss | ff |
|---|---|---|---|
| Block deck, three pulse runs | 124 s | 108 s | 123 s |
| Training in Icarus | 5 s | 6 s | 6 s |
| Settle, whole lane for 1.92 ns | 144 s | 135 s | 254 s |
| Driver operating point | 2 s | 3 s | 3 s |
| PRBS, whole lane | 706 s | 648 s | 1149 s |
| Whole lane bench | 16.3 min | 15.0 min | 25.6 min |

These come from the CI run of commit dde74f7. The whole-lane runs grew by about a sixth against the lane without the trims and detectors (14.7, 13.9 and 22.6 minutes), for the two trims and the detectors' gates and RC pairs; the lane leaves the detectors' comparators out, since behind the RC they load nothing that it measures. The settle run and the block deck with the training go side by side. tt and ss run their whole-lane transients at a 2 ps step, which moved the eye by 0.74 mV and 0.0002 UI at tt and by 0.36 mV and 0.0003 UI at ss against 1 ps (`doc/lane.rst` has the runs). At ff a 2 ps step lost the PRBS run where a bench load of the clock path rang from step to step, and where the run went through it moved the eye by 1.2 mV, over the 1 mV that a step change may cost. So ff stays at 1 ps and misses the plan's 17 CPU minutes (see the failure note on the ff time step, and `lane-cpu` in the pending list). The model bench takes about 3.2 CPU minutes a corner, the logic bench about 1 CPU minute, and the clock bench 58 CPU minutes for its 16 seeds in the same CI run, against the plan's 30 (`clock-cpu` in the pending list).

That whole `.ci/run` of commit dde74f7 took 31.2 minutes of wall time on 8 cores, 30.2 of them in `signoff run`, bound by the ff lane, while the wire-load study's runs shared the machine. It ended SIGNOFF OPEN with every failing item on the pending list, 508 tests passed and Verilator, Yosys and the smoke test were clean. The stretch lane at ss with every wire load doubled took 14.9 CPU minutes and kept 63.9 mV and 0.846 UI. A later run of commit 8d021cb on the same machine lost the ff lane to signoff's 40-minute time-out while the clock bench's seeds took every core, and ended SIGNOFF FAIL. Its other figures equalled these. The clock bench now takes half the cores and both time-outs are 100 minutes (see the failure note on the lane's time-out); no full CI run has been made since.

## Running it

Two commands do all the set-up on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make lane` | The main job: the whole transistor lane at the typical corner (`make lane CORNER=ss` for another), training the RTL on the corner's model first, printing its figures and writing the far-end eye to `build/plots/lane_eye_tt.png` |
| `make test` | The project's tests, then `signoff run signoff/tunvik.toml` over every bench and corner, then the pending list |

`make model`, `make pulse`, `make driver`, `make channel`, `make clockpath`, `make detector` and `make serial` run the other benches at one corner the same way, `make logic` runs the logic bench, and `make rtl` lints and synthesises the logic and runs its smoke test in Icarus. `make clock` runs the 16-seed clock bench at ss, `make lane-worst-seed` the lane of R9 with its worst seed, and `make crossed` and `make wire-study` the two studies, none of them part of `make test` except the clock bench, which `signoff run` holds to its rows. CI runs `.ci/run`, which installs the Python packages and calls `make test`.

The project needs these tools on the machine: ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog 13, Verilator and Yosys with `read_slang`, Python 3.11 with numpy, scipy, matplotlib, pytest and cocotb (installed by the commands above), and `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`, which CI prints after each run.

## Documents

| Document | Contents |
|---|---|
| `doc/conventions.rst` | Ports, phases, bit order and parameters that every block keeps |
| `doc/channel.rst` | The channel model and its fit |
| `doc/driver.rst` | txdrv, cmlmux4 and txbias |
| `doc/clock.rst` | clkin, iqtrim, dcc and clkbuf, the clock bench with its mismatch seeds, and the eye-width budget |
| `doc/detectors.rst` | The comparator, dcdet, qdet and the detector bench |
| `doc/crossed_corners.rst` | Every block bench at the crossed corners (generated by `make crossed`) |
| `doc/wire_study.rst` | Every margin with the wire loads doubled (generated by `make wire-study`) |
| `doc/serialiser.rst` | clkdiv, ser16 and retime |
| `doc/lane.rst` | The lane bench, the pulse block deck and their measurements |
| `doc/model.rst` | The link model, the step bound, the onset rows and the model bench |
| `doc/logic.rst` | The logic: modules, ports, registers, the back channel's message and the training rules |
| `doc/design_review.rst` | Faults found in the plan and the tests that cover them |
| `doc/failures/` | One note for each design failure met, with its cause and fix |
