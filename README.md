# Tunvik

Tunvik is a 25 Gb/s NRZ current-mode transmitter slice for the host link of a processor or accelerator, designed on the ASAP7 predictive FinFET kit at 0.7 V. It takes a 32-bit word at 781.25 MHz, serialises it at the quarter rate, and drives a 14 dB channel through a three-tap FFE whose codes the far end trains by delayed LMS over a back channel. The three cursor streams are formed at the quarter rate by retiming flops, and the four tail DACs share exactly 128 units of current, so the supply current and the output common mode stay put while the taps move. The logic also carries a PAM4 mode at the same 25 GBd, which takes 64-bit words and sends each Gray-coded symbol as an MSB and an LSB stream, though the transistor lane does not have the second path yet.

## Block diagram

```
             781.25 MHz              1.5625 GHz           6.25 Gb/s x4           6.25 GHz, 4 phases
 data[63:0] ─► logic ─► 16 kit DFFs ─► ser16 (CMOS 2:1 tree) ─► retime ─► pre, main, post x4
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

The far end trains the FFE itself. At each corner the bench measures each tap's far-end pulse on the transistors (the three muxes, bias, driver and channel in a short block deck), builds the bit-level link model from them, and trains the real RTL on that model in Icarus with the back channel 4 blocks late. The lane then sends the codes that the RTL found, and the PRBS7 words that its gearbox put out in DATA, through the whole transistor lane. The same codes and bits go through the IBIS-AMI model in pyibis-ami.

Figures marked schematic come from the blocks of `circuits/` as transistors on the ASAP7 models, with no layout. Model figures come from the link model on those transistor pulses, AMI figures from the IBIS-AMI model (the IBIS driver, the channel's impulse response and the FFE library), RTL figures from the logic in Icarus, and flow figures from the logic's routed layout. The lane compares 127 bits of PRBS7 with those sent. That is a short run, so 0 errors says only that no bit of the run was wrong, and ngspice's devices add no noise in a transient. The model and the AMI run are estimates with no noise and no jitter.

| Figure | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| PRBS7 bit errors at the far end | 0 | 0 | 0 | 0 | schematic, lane |
| Bits compared | at least 127 | 127 | 127 | 127 | schematic, lane |
| Far-end eye height, trained codes | at least 30 mV | 79.2 mV | 64.1 mV | 89.8 mV | schematic, lane |
| Far-end eye width | at least 0.4 UI | 0.867 UI | 0.850 UI | 0.850 UI | schematic, lane |
| Energy of the data path and clock buffers | at most 1.4 pJ/bit at tt (0.9 stretch) | 0.489 pJ/bit | 0.393 pJ/bit | 0.628 pJ/bit | schematic, lane |
| Model eye height over the transistors' | 0.8 to 1.2 | 1.116 | 1.111 | 1.113 | model and schematic, lane |
| AMI eye height over the transistors' | 0.8 to 1.2 | 1.136 | 1.152 | 1.145 | AMI and schematic, lane |
| Model and AMI eye heights at the same codes and bits | | 88.4, 90.0 mV | 71.2, 73.8 mV | 99.9, 102.8 mV | model and AMI, lane |
| Eye width at 10^−12, 1 mV rms noise, 0.5 ps rms jitter | | 0.653 UI | 0.628 UI | 0.664 UI | model estimate, bathtub on the lane's pulses |
| Trained codes pre/main/post/null | inside the clamps | 4/88/30/6 | 6/86/33/3 | 4/87/28/9 | RTL on the model, model and lane |
| Units to the nearest clamp | 2 (R8) | 6 | 3 | 7 | RTL on the model, model |
| Blocks of training to DATA, D = 4 | at most 4096 | 89 | 186 | 291 | RTL on the model, model and lane |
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

Every figure in this table comes from the CI run of commit a47442f (`.ci/run` in a fresh clone with an empty HOME), except the bathtub's widths, which come from `python3 -m tunvik.bathtub` on that run's lane pulses and codes. Its circuits are those of commit 02ad4c7, whose CI run gave the same driver, channel, clock and comparator figures to every digit. Its logic carries the PAM4 path and the reworked FFE update, which reaches the codes in the message's own cycle as before, while saturation, the scale step and the exit judgement follow in later cycles (see the failure note on the sequential update's onset). The exit is now judged on the codes after the message's own update, so training at ff ended later and at other codes than before (291 blocks and 4/87/28/9 against 186 and 3/87/28/10), which moved the ff eye from 90.9 to 89.8 mV. At ss the same codes went out with other PRBS words, and the eye moved from 63.9 to 64.1 mV. The shift register's default is 3, since 2^−3 is at most a quarter of the bound at D = 4 at every corner (ss alone would allow 2). The bisection works in fractions of each corner's bound and made the same stable and unstable decisions at the three corners, so their onset ratios agree to the digits shown. The AMI run sits 14 to 15 % above the transistors and the model 11 %. Both superpose linear pulses, and the AMI run also gives every tap the same pulse (`doc/ami.rst`).

The logic bench (`signoff sim signoff/tunvik.toml logic`, RTL) runs 15 NRZ cases and 5 PAM4 cases, with 0 failures in the same CI run: the nominal channel at D = 0, 1 and 4 reaches DATA (blocks 91, 83 and 89, codes 6/89/31/2, 6/87/30/5 and 5/86/30/7), the beyond-reach, open and flat channels end in FAIL with `ffe_timeout`, the back channel frozen at zero, at a mid value and with its payload frozen behind a live sequence number ends in FAIL with `bc_stuck`, the codes held in every case, repeats one and four messages old are not applied, runs of 7 and 10 lost messages are bridged (DATA at block 111) and 11 lost end in FAIL with `bc_stuck`. No output is unknown after reset. Every run that trains to DATA matches the onset loop's arithmetic and timing word for word on its first 64 updates and begins DATA with null in 2 to 10. Five more cases check the logic's PAM4 path, which the transistor lane does not have yet: NRZ unchanged bit for bit over 9836 words, PAM4 words of 64 consecutive PRBS bits, 4096 words Gray-decoded back to the bits sent with 0 word errors (the row `logic_pam4_word_errors`), known outputs in reset and FAIL, and mode switches in DATA with no lost or doubled symbol (`doc/logic.rst`).

`doc/datasheet.rst` gathers these figures for a customer with the pins, registers, operating conditions and bring-up sequence. Plots: the far-end eyes in `doc/plots/eye_tt.png`, `eye_ss.png` and `eye_ff.png` (the lane runs above), the model's bathtub in `doc/plots/bathtub.png` (`python3 -m tunvik.bathtub` on the same lane runs' pulses and codes), the training trace at D = 4 on the nominal channel in `doc/plots/training_trace.png` (the logic bench of the same run), the channel's loss in `doc/plots/channel_loss.png` and the routed logic in `doc/plots/flow_routed.png` (`make flow`).

### IBIS and AMI views

`ibis/tunvik.ibs` is written by `make ibis` from ngspice runs of the driver part at tt, ss and ff (typ, min and max), and pyibis-ami's parser reads it in the tests. The FFE's AMI library is built by `make ami` with g++ from `ami/tunvik_tx.cpp`, with its parameter file `ami/tunvik_tx.ami`. The lane bench loads it through pyibis-ami at each corner with the IBIS driver and the channel's impulse response. `doc/ibis.rst` and `doc/ami.rst` describe both.

| Figure | tt | ss | ff | Source, run |
|---|---|---|---|---|
| Pull-down current at vdd | 9.18 mA | 7.44 mA | 11.59 mA | schematic, ibis |
| Output resistance per pin, clamps included | 45.8 Ω | 54.4 Ω | 36.4 Ω | schematic, ibis |
| Swing into 100 Ω from the tables | 0.442 Vppd | 0.385 Vppd | 0.496 Vppd | schematic, ibis |
| Ramp, rising and falling | 13.9, 20.1 V/ns | 8.8, 13.8 V/ns | 18.6, 25.1 V/ns | schematic, ibis |
| C_comp, pads left out | 36.4 fF | 35.4 fF | 39.3 fF | schematic, ibis |

### Clock path, detectors and mismatch

The duty and I/Q loops close around the clock path with 20 mV sigma of threshold offset on every device of `clkin`, both `iqtrim`, both `dcc`, `clkbuf` and the three detectors, in the clock bench at ss (`make clock`, 16 seeds side by side, `doc/clock.rst`). The RTL's `dcc_loop` runs in Icarus on each seed's measured comparator tables and detector curves, and one more run of the transistors at the final codes measures the duty at the pulse-gate inputs.

| Figure | Limit | Value | Source, run |
|---|---|---|---|
| Duty error after correction, worst pair of 16 seeds | at most 2 % | 0.71 % | schematic with offsets, clock at ss |
| Seeds | at least 16 | 16 | clock at ss |
| I/Q skew after correction, worst seed | 3 ps (R16) | 0.54 ps | schematic with offsets, clock at ss |
| Window widths, all seeds | | 38.76 to 40.81 ps | schematic with offsets, clock at ss |
| Lane at ss with the worst seed's clocks (R9) | eye width at least 0.4 UI | 0 errors, 68.1 mV, 0.869 UI (seed 2) | schematic with offsets, `make lane-worst-seed` |
| dcdet balance, no offsets (tt, ss, ff) | at most 0.3 % | 0.079, 0.082, 0.077 % | schematic, detector |
| qdet balance, no offsets (tt, ss, ff) | within 1 ps of 90° | 0.059, 0.060, 0.057 ps | schematic, detector |
| Comparator trim range in offset sigmas (tt, ss, ff, ss at −20 °C) | at least 3.5 | 4.71, 4.90, 5.28, 3.53 | schematic, detector with offsets |
| I/Q skew at q = 16, no offsets (tt, ss, ff) | within 0.5 ps | 0.20, 0.23, 0.20 ps | schematic, clockpath |
| I/Q skew span and largest step (ss) | ±6 ps, at most 0.5 ps | ±7.11 ps, 0.467 ps | schematic, clockpath |
| Spine edge, 20 to 80 %, at ss with wire = 1 and 2 | at most 15 ps | 11.5, 13.95 ps | schematic, clockpath |

The clock-bench figures come from `TUNVIK_JOBS=3 signoff sim signoff/tunvik.toml clock --corner ss`, and the CI runs of commits a3614a3, ef0bf4c and 02ad4c7 gave the same, the detector figures from `signoff sim signoff/tunvik.toml detector --corner C` (with `TUNVIK_DETECTOR_OFFSETS=1` for the trim range) and the clock path's from `signoff sim signoff/tunvik.toml clockpath --corner C`, all on the circuits of commit c680030, which this commit keeps. The spine driver grew from 30P/28N to 36P/34N fins for the doubled wire loads, which adds 0.02 mW at tt, and the comparator's trim banks moved to SLVT devices for the crossed corner of slow and cold (see the failure notes on the spine's wire and on the cold trim).

### Crossed corners and wire loads

Every block bench ran once, outside CI, at slow transistors cold, fast transistors hot at 0.665 V, and with the resistors and capacitors spread against the transistors (`make crossed`, `doc/crossed_corners.rst`). The driver's mux tails starved where slow transistors met low resistors (off side 8.8 %, against at most 4 %), which the replica bias in `txbias` now fixes (3.75 %, see the failure note on the starved mux tails). Every other target held at every crossing. The two cases that a mend once carried are rows of our own configuration, which every sign-off run holds: the driver at ss with rfac = cfac = 0.8 (off side, gate swing, swing and de-emphasis), and the comparator's trim reach at ss and −20 °C through the `comparator` bench (`make comparator-cold`). `make wire-study` runs every bench at ss with every wire load doubled and writes `doc/wire_study.rst`. The clock path and detector benches ran again in both studies on the present spine driver and comparator, the spine edge at ss with doubled wires now takes 13.95 ps against 15, and the comparator's trim covers 3.53 offset sigmas at slow and cold against 3.5. The lane ran again in the wire study too (63.99 mV and 0.847 UI with doubled wires, against 63.90 mV and 0.869 UI). The channel, driver and serial benches' recorded runs are older, and each page says why they stand. The stretch row of the lane at ss with doubled wires also runs in CI.

### Logic layout

The logic (`rtl/`, top `tunvik_logic`) goes through the kit's stock OpenROAD flow for ASAP7 by `flow/run.sh`, with `flow/config.mk` and the constraints in `flow/constraint.sdc` (ps and fF): clk at 781.25 MHz and clk_fast at 1.5625 GHz for the gearbox's output register, synthesis at the slow corner, timing and repair at the slow and fast corners, a hold margin of 20 ps and a derate of 5 % early and late. The flow bench reads its verdict from the flow's own reports, and `doc/flow.rst` describes the settings and the runs.

| Figure | Limit | Value | Source, run |
|---|---|---|---|
| Routing and DRC violations | 0 | 0 | routed layout, flow |
| Setup slack, slow and fast corners | at least 0 | +34.8 ps, +350.8 ps | routed and extracted layout, flow |
| Hold slack, slow and fast corners | at least 0 | +51.7 ps, +18.4 ps | routed and extracted layout, flow |
| Derate | at least 5 % | 5 % | flow's final constraints |
| Cells, core area | | 12131, 3233 µm² | routed layout, flow |
| Low and super-low threshold cells | | 12.5 %, 0 % of the logic cells | routed layout, flow |
| Power of the logic at the slow corner | | 7.7 mW, 1.6 µW of it leakage | the flow's own report |
| CPU of the whole flow | 20 minutes in the budgets | 36.1 minutes | flow, 8 cores |

These come from our run of `signoff sim signoff/tunvik.toml flow --out build/sim/flow-final` on the `flow/` and `rtl/` of commit a47442f, on 8 cores of an otherwise quiet machine. The CI run of the same commit gave the same slacks, cells, area and threshold shares to every digit, and 47.1 CPU minutes by the step logs, beside the lanes and the clock bench. The FFE update still runs from the back channel's fields to the codes in one clk cycle, because the onset row at D = 0 allows only one word of old codes in a block (a five-cycle update put it at 1.43, see the failure note on the sequential update's onset). Its path is now 35 generic gates against 55 before (`python3 -m tunvik.logic_depth`), so the flow closes with regular threshold cells and low threshold ones on 12.5 % of the logic, where it needed super-low threshold cells throughout. The flow still assumes that the back channel's message comes from a register on clk beside the block (see the failure note on the FFE update path). It uses every core that the machine gives it.

### Planted faults

Six `[[fault]]` entries in `signoff/tunvik.toml` each apply a patch from `tests/faults/` to a copy of the project, and the sign-off requires the row they name to fail (`doc/faults.rst`). Two are circuit slips caught on the driver bench, one a circuit slip in the I/Q trim caught by the lane's model agreement, one a logic slip caught by the logic bench, one the link model's back channel one block too long (R6) caught by the onset row at D = 4, and one a layout slip caught by the flow bench. The trim fault reruns the lane at three corners, so its entry runs with `--release` only, and CI's `signoff run` applies the other five, the layout fault included, which reruns the whole flow. Their figures come from the lane and flow benches on copies of the project with the patch applied (`signoff sim signoff/tunvik.toml lane --corner C --at wire=1`, 45 CPU minutes for the three corners, and `signoff sim signoff/tunvik.toml flow` on 8 cores, 39.7 CPU minutes). With the layout fault the setup slack at the fast corner fell to −0.236 ns as well and the other rows held. With the trim fault the lane kept 0 bit errors while its eye fell to 69.3, 47.6 and 79.0 mV, and the link model, whose pulses come from a block deck with ideal phases, kept its own. No circuit slip that we found moves an onset row (`doc/attempts/fault-circuit-model.rst`).

| Fault | Slip | Row | Without (tt, ss, ff) | With (tt, ss, ff) |
|---|---|---|---|---|
| `replica_sized_as_unit` | `txbias`'s replica with the unit's fins, the tail mirror 1:1 | swing_main | 0.443, 0.383, 0.497 Vppd | 0.335, 0.295, 0.376 Vppd |
| `post_msb_half` | the post DAC's bit 5 with bit 4's fins | deemphasis | 11.06, 10.24, 11.30 dB | 6.70, 6.24, 7.00 dB |
| `sequence_wrap` | a message new only when its sequence number is greater | logic_failures | 0 of 20 | 16 of 20 |
| `long_backchannel_fifo` | every message one block later than D | onset_d4 | 0.998, 0.998, 0.998 | 0.819, 0.819, 0.819 |
| `iqtrim_msb_doubled` | the I/Q trim's bit-4 fingers at 8 fins, not 4 | model_agreement | 1.117, 1.113, 1.105 | 1.276, 1.492, 1.271 |
| `flow_fast_clock_in_ns` | clk_fast's period in ns in a constraint file in ps | flow_setup_slow | +0.035 ns | −0.404 ns |

### Open items

What the project misses is listed in `signoff/pending`, which CI prints. Each figure missed after three recorded attempts has its page in `doc/attempts/`, with what was tried, the runs and the best figure.

| Item | Best figure | Attempts |
|---|---|---|
| A circuit fault on a row of the model in CI | built, moves model agreement to 1.276, 1.492, 1.271, but runs with `--release` only, since it reruns the lane | caught in lane runs on patched copies; no slip moves an onset row, `doc/attempts/fault-circuit-model.rst` |
| Flow bench CPU, 20 minutes in the budgets | 36.1 CPU minutes in our run of the present logic on 8 cores, 47.4 in the CI run of a47442f beside the other benches | four whole runs and six trials on a stand-in, `doc/attempts/flow-cpu.rst` |
| Open faults of the review of the built lane (R22 to R28, R30, R31) | not built yet | `doc/design_review.rst` names the part that will cover each |

## Run time

The whole `.ci/run` of commit a47442f in a fresh clone with an empty HOME took 30.1 minutes of wall time on 8 cores and 167.1 CPU minutes (163.3 of user and 3.8 of system time, by `/usr/bin/time` around `.ci/run`), and ended SIGNOFF PASS with exit 0: 34 of 34 rows met in 1027 s of wall, 5 of 5 faults caught in 746 s, 810 tests passed, and Verilator, Yosys and the smoke test clean. The CI of commit d4b453d took 205 CPU minutes and 38.7 minutes of wall, so this is a fifth less CPU, with the layout fault's whole flow now inside it. On two cores those 167.1 CPU minutes imply at least 84 minutes of wall, against CI's limit of 120. Our second run of `.ci/run` in a fresh clone, of commit 4e08892, which changes only documents, plots and the pending list, gave the same figures to every digit in 29.0 minutes of wall and 159.8 CPU minutes (flow 43.1, lanes 8.3, 8.0, 13.8 and 7.8). A third, of commit 8538ffc, whose only code change is a shared reader of unknown outputs in the logic bench, again gave the same figures, in 30.0 minutes and 168.3 CPU minutes. The items of `signoff/pending` are the project's own and do not enter the verdict.

Every bench prints its own CPU as it ends (`bench NAME: ... CPU s`, the bench's process and every child it waited for), and the same CI run gave these, in CPU minutes:

| Bench | Runs | CPU |
|---|---|---|
| lane | tt, ss, ff, and ss with doubled wires | 8.9, 8.5, 14.9, 8.2 |
| flow | once, on 8 cores beside the other benches | 47.4 |
| clock | 16 seeds at ss | 12.8 |
| comparator | ss at −20 °C | 4.1 |
| model | tt, ss, ff | 1.2, 1.2, 1.2 |
| driver | tt, ss, ff, and ss with low R and C | 0.7 each |
| logic, channel | once | 0.5, 0.02 |
| faults | the layout fault's flow, the FIFO fault's three model runs, the two driver faults' six runs, the logic fault | 45.6, 4.1, 4.3, 0.3 |

The flow alone on an otherwise quiet machine took 36.1 CPU minutes (doc/flow.rst), so about a fifth of its CPU in CI is the load of the lanes and the clock bench beside it. It and the ff lane bound the wall time.

The lane bench repeats the model bench's block deck and training and then runs the whole lane twice, once to settle and once to send the PRBS. Its CPU a corner, in the same CI run:

| Run | tt | ss | ff |
|---|---|---|---|
| Block deck, three pulse runs | 62 s | 61 s | 64 s |
| Training in Icarus | 2 s | 2 s | 3 s |
| Settle, whole lane for 1.92 ns | 76 s | 72 s | 134 s |
| Driver operating point | 1 s | 1 s | 1 s |
| PRBS, whole lane | 391 s | 373 s | 688 s |
| Whole lane bench, the AMI run included | 8.9 min | 8.5 min | 14.9 min |

The CI run of commit ef0bf4c, on a more loaded machine, took 13.8, 13.3 and 21.6 minutes for the same runs, so these figures move with the machine's load. tt and ss run their whole-lane transients at a 2 ps step, which moved the eye by 0.74 mV and 0.0002 UI at tt and by 0.36 mV and 0.0003 UI at ss against 1 ps (`doc/lane.rst` has the runs). At ff a 2 ps step lost the PRBS run where a bench load of the clock path rang from step to step, and where the run went through it moved the eye by 1.2 mV, over the 1 mV that a step change may cost. With that load mended (commit 0f2e270), the 2 ps run now stops at a `dcc`'s input edge instead. So ff stays at 1 ps (see the failure note on the ff time step and the attempts on the lane's CPU). Here it came in under the plan's 17 CPU minutes, which it missed in every earlier CI run.

## Running it

Two commands do all the set-up on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make lane` | The main job: the whole transistor lane at the typical corner (`make lane CORNER=ss` for another), training the RTL on the corner's model first, printing its figures and writing the far-end eye to `build/plots/lane_eye_tt.png` |
| `make test` | The AMI library, the project's tests, then `signoff run signoff/tunvik.toml` over every bench and corner, then the pending list |

While a bench runs, these targets print each ngspice run and the training as they start and end, with the time of day, from the log that signoff keeps in the run folder (`build/sim/lane-tt` for `make lane`), and a target fails when its bench fails.

`make model`, `make pulse`, `make driver`, `make channel`, `make clockpath`, `make detector` and `make serial` run the other benches at one corner the same way, `make logic` runs the logic bench, `make flow` the logic's OpenROAD flow, `make ibis` the IBIS bench at three corners and the IBIS file, `make ami` builds the AMI library, and `make rtl` lints and synthesises the logic and runs its smoke test in Icarus. `make clock` runs the 16-seed clock bench at ss, `make comparator-cold` the comparator's trim reach at ss and −20 °C, `make lane-worst-seed` the lane of R9 with its worst seed, and `make crossed` and `make wire-study` the two studies. Of these, `signoff run` holds the lane, model, driver, channel, clock, comparator, logic and flow benches to their rows. CI runs `.ci/run`, which installs the Python packages of `requirements.txt` and calls `make test`.

The project needs these tools on the machine: ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Icarus Verilog 13, Verilator and Yosys with `read_slang`, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` and KLayout, g++, Python 3.11 with the packages of `requirements.txt` (numpy, scipy, matplotlib, pytest, cocotb and pyibis-ami, installed by the commands above), and `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`, which CI prints after each run.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | What a customer reads: pins, registers, operating conditions, bring-up and every figure |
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
| `doc/ibis.rst` | The IBIS view and how its tables are made |
| `doc/ami.rst` | The FFE's AMI library and the AMI run in the lane bench |
| `doc/logic.rst` | The logic: modules, ports, registers, the back channel's message and the training rules |
| `doc/flow.rst` | The logic through the OpenROAD flow |
| `doc/faults.rst` | The planted faults and what each shows |
| `doc/design_review.rst` | Faults found in the plan and the tests that cover them |
| `doc/attempts/` | Figures still missed, each with its attempts |
| `doc/failures/` | One note for each design failure met, with its cause and fix |
