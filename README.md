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
| Far-end eye height, trained codes | at least 30 mV | 89.1 mV | 71.8 mV | 103.2 mV | schematic, lane |
| Far-end eye width | at least 0.4 UI | 0.898 UI | 0.856 UI | 0.890 UI | schematic, lane |
| Energy of the data path and clock buffers | at most 1.4 pJ/bit at tt (0.9 stretch) | 0.386 pJ/bit | 0.310 pJ/bit | 0.504 pJ/bit | schematic, lane |
| Model eye height over the transistors' | 0.8 to 1.2 | 1.004 | 1.076 | 0.988 | model and schematic, lane |
| AMI eye height over the transistors' | 0.8 to 1.2 | 0.940 | 0.952 | 0.931 | AMI and schematic, lane |
| Model and AMI eye heights at the same codes and bits | | 89.5, 83.7 mV | 77.2, 68.4 mV | 101.9, 96.1 mV | model and AMI, lane |
| Eye width at 10^−12, 1 mV rms noise, 0.5 ps rms jitter | | 0.643 UI | 0.633 UI | 0.656 UI | model estimate, bathtub on the lane's pulses |
| Driver's output common mode, lane and driver bench | within 10 mV of each other (ours) | 0.4702, 0.4738 V (−3.6 mV) | 0.4359, 0.4401 V (−4.2 mV) | 0.5039, 0.5075 V (−3.6 mV) | schematic, lane |
| Tail headroom at the lane's held point, trained codes | | 183.2 mV | 133.5 mV | 225.9 mV | schematic, lane |
| Trained codes pre/main/post/null | inside the clamps | 4/86/31/7 | 6/85/34/3 | 3/87/28/10 | RTL on the model, model and lane |
| Units to the nearest clamp | 2 (R8) | 6 | 3 | 7 | RTL on the model, model |
| Blocks of training to DATA, D = 4 | at most 4096 | 89 | 218 | 218 | RTL on the model, model and lane |
| Onset over the bound, D = 0 | 0.9 to 1.1 | 1.069 | 1.069 | 1.069 | model, model |
| Onset over the bound, D = 1 | 0.9 to 1.1 | 0.998 | 0.998 | 0.998 | model, model |
| Onset over the bound, D = 4 | 0.9 to 1.1 | 0.998 | 0.998 | 0.998 | model, model |
| Bound at D = 0, 1, 4, units per 2 mV LSB | | 5.16, 2.58, 0.895 | 5.82, 2.91, 1.01 | 4.65, 2.32, 0.807 | model, model |
| Largest and smallest eigenvalue of A, mV per unit | | 0.776, 0.529 | 0.688, 0.441 | 0.860, 0.633 | model, model |
| Main-tap-only swing at the pads | at least 0.35 Vppd | 0.433 Vppd | 0.385 Vppd | 0.486 Vppd | schematic, driver |
| Post-cursor de-emphasis range | at least 8 dB | 11.1 dB | 10.6 dB | 11.4 dB | schematic, driver |
| Off-side share of the main tail, DC point | at most 4 % at ss | 1.55 % | 2.19 % | 1.68 % | schematic, driver |
| Driver supply current, main-only and main 80 with post 48 | unchanged | 9.02, 9.14 mA (1.3 %) | 7.48, 7.59 mA (1.5 %) | 11.34, 11.49 mA (1.3 %) | schematic, driver |
| Upper tail device's VDS − VDSAT, main 128 | at least 25 mV (ours) | 144.4 mV | 90.5 mV | 188.1 mV | schematic, driver |
| Main DAC current against 128 × 70 µA/rfac | within ±5 % (ours) | +0.99 % | +0.28 % | +1.57 % | schematic, driver |
| Main mux tail's VDS − VDSAT, and the replica loop's DC gain | at least 0 mV (ours) | 170.4 mV, 27.7 dB | 96.7 mV, 22.9 dB | 218.0 mV, 27.3 dB | schematic, driver |
| Supply rejection to the differential output, worse of 100 MHz and 1 GHz | at least 20 dB (ours) | 22.27 dB | 20.24 dB | 22.80 dB | schematic, driver |
| Channel loss at 12.5 GHz, pads included | 14.0 to 14.5 dB at tt | 14.25 dB | | | channel model, channel |
| Channel pulse against the inverse FFT of S21 | at most 5 % at tt | 0.0048 % | | | channel model, channel |
| DC current into the channel's ground, pins driven | at most 0.001 µA (ours) | 3.5·10⁻¹² µA | 3.5·10⁻¹² µA | 3.5·10⁻¹² µA | channel model, channel |

Every figure in this table comes from the CI run of commit 816e909 (`.ci/run` in a fresh clone with an empty HOME), except the bathtub's widths, which come from `python3 -m tunvik.bathtub` on that run's lane pulses and codes. Rows marked "ours" are rows of our own configuration in `signoff/tunvik.toml`, the others the specification's. Since the CI run of commit a47442f the channel has no DC path to ground (its DC loss of 2.12 dB now lies in 27.7 Ω of series resistance a side, `doc/channel.rst`), the tail DAC's replica follows the tap pairs' real source node, the pairs grew from 7 to 11 fins a unit and the unit to 56 over 84 fins, the upper tail gates sit on a `vbn` held by 55 pF of MOS capacitance, and the mux tails got 4-fin window switches over 40-fin RVT tails (`doc/driver.rst`). So the lane's driver now sits where its bench puts it, within 4.2 mV of the driver bench's common mode at every corner, where the first channel pulled it 80 to 90 mV down and leaked about 3.5 mA through the loads. The eye grew by 9.9, 7.7 and 13.4 mV at tt, ss and ff and the energy fell by a fifth, since the leak is gone. The link model now sits within 8 % of the transistors (1.116, 1.111 and 1.113 before), most of the old gap having been the channel's operating point, and the AMI run 5 to 7 % under them. The tail headroom at the lane's own held point is larger than the driver bench's at main 128, because the trained main codes carry less current through the same pairs. The shift register's default stays 3, since 2^−3 is at most a quarter of the bound at D = 4 at tt and ff (ss alone would allow 2). The bisection works in fractions of each corner's bound and made the same stable and unstable decisions at the three corners, so their onset ratios agree to the digits shown.

The logic bench (`signoff sim signoff/tunvik.toml logic`, RTL) runs 15 NRZ cases and 5 PAM4 cases, with 0 failures in the same CI run: the nominal channel at D = 0, 1 and 4 reaches DATA (blocks 88, 87 and 89, codes 6/88/32/2, 6/88/32/2 and 6/86/32/4), the beyond-reach, open and flat channels end in FAIL with `ffe_timeout`, the back channel frozen at zero and at a mid value ends in FAIL with `bc_stuck`, and so does a payload frozen behind a live sequence number, now by the repeat watch (a payload unchanged across 16 code changes, block 193), the codes held in every case, repeats one and four messages old are not applied, runs of 7 and 10 lost messages are bridged (DATA at block 165) and 11 lost end in FAIL with `bc_stuck`. No output is unknown after reset. Every run that trains to DATA matches the onset loop's arithmetic and timing word for word on its first 64 updates and begins DATA with null in 2 to 10. Five more cases check the logic's PAM4 path, which the transistor lane does not have yet: NRZ unchanged bit for bit over 9836 words, PAM4 words of 64 consecutive PRBS bits, 4096 words Gray-decoded back to the bits sent with 0 word errors (the row `logic_pam4_word_errors`), known outputs in reset and FAIL, and mode switches in DATA with no lost or doubled symbol (`doc/logic.rst`). Its nominal channel is the channel's fit behind the driver's measured capacitance, 79 fF a side at tt with the 11-fin pairs against 42 fF before, and on it the R12 trace check now leaves out the liveness step's own blocks, where null reaches 0 on purpose (see the failure note on the logic cases on the new channel).

`doc/datasheet.rst` gathers these figures for a customer with the pins, registers, operating conditions and bring-up sequence. Plots: the far-end eyes in `doc/plots/eye_tt.png`, `eye_ss.png` and `eye_ff.png` (the lane runs above), the model's bathtub in `doc/plots/bathtub.png` (`python3 -m tunvik.bathtub` on the same lane runs' pulses and codes), the training trace at D = 4 on the nominal channel in `doc/plots/training_trace.png` (the logic bench of the same run), the channel's loss in `doc/plots/channel_loss.png` and the routed logic in `doc/plots/flow_routed.png` (`make flow`).

### IBIS and AMI views

`ibis/tunvik.ibs` is written by `make ibis` from ngspice runs of the driver part at tt, ss and ff (typ, min and max), on the circuits of commit bddf93d, and pyibis-ami's parser reads it in the tests. The wider tap pairs made its edges slower and its C_comp larger than before (13.9 and 20.1 V/ns and 36.4 fF at tt). The FFE's AMI library is built by `make ami` with g++ from `ami/tunvik_tx.cpp`, with its parameter file `ami/tunvik_tx.ami`. The lane bench loads it through pyibis-ami at each corner with the IBIS driver and the channel's impulse response. `doc/ibis.rst` and `doc/ami.rst` describe both.

| Figure | tt | ss | ff | Source, run |
|---|---|---|---|---|
| Pull-down current at vdd | 9.12 mA | 7.54 mA | 11.47 mA | schematic, ibis |
| Output resistance per pin, clamps included | 45.5 Ω | 54.3 Ω | 35.9 Ω | schematic, ibis |
| Swing into 100 Ω from the tables | 0.438 Vppd | 0.391 Vppd | 0.488 Vppd | schematic, ibis |
| Ramp, rising and falling | 10.4, 20.0 V/ns | 7.1, 13.9 V/ns | 14.7, 27.4 V/ns | schematic, ibis |
| C_comp, pads left out | 59.5 fF | 59.2 fF | 65.0 fF | schematic, ibis |

### Clock path, detectors and mismatch

The duty and I/Q loops close around the clock path with 20 mV sigma of threshold offset on every device of `clkin`, both `iqtrim`, both `dcc`, `clkbuf` and the three detectors, in the clock bench at ss (`make clock`, 16 seeds side by side, `doc/clock.rst`). The RTL's `dcc_loop` runs in Icarus on each seed's measured comparator tables and detector curves, and one more run of the transistors at the final codes measures the duty at the pulse-gate inputs.

| Figure | Limit | Value | Source, run |
|---|---|---|---|
| Duty error after correction, worst pair of 16 seeds | at most 2 % | 0.71 % | schematic with offsets, clock at ss |
| Seeds | at least 16 | 16 | clock at ss |
| I/Q skew after correction, worst seed | 3 ps (R16) | 0.54 ps | schematic with offsets, clock at ss |
| Window widths, all seeds | | 38.76 to 40.81 ps | schematic with offsets, clock at ss |
| Lane at ss with the worst seed's clocks (R9) | eye width at least 0.4 UI | 0 errors, 78.0 mV, 0.869 UI (seed 2) | schematic with offsets, the lane of `make lane-worst-seed` on the present circuits with the CI run's clock seeds |
| dcdet balance, no offsets (tt, ss, ff) | at most 0.3 % | 0.079, 0.082, 0.077 % | schematic, detector |
| qdet balance, no offsets (tt, ss, ff) | within 1 ps of 90° | 0.059, 0.060, 0.057 ps | schematic, detector |
| Comparator trim range in offset sigmas (tt, ss, ff, ss at −20 °C) | at least 3.5 | 4.71, 4.90, 5.28, 3.53 | schematic, detector with offsets |
| I/Q skew at q = 16, no offsets (tt, ss, ff) | within 0.5 ps | 0.20, 0.23, 0.20 ps | schematic, clockpath |
| I/Q skew span and largest step (ss) | ±6 ps, at most 0.5 ps | ±7.11 ps, 0.467 ps | schematic, clockpath |
| Spine edge, 20 to 80 %, at ss with wire = 1 and 2 | at most 15 ps | 11.5, 13.95 ps | schematic, clockpath |

The clock-bench figures come from `TUNVIK_JOBS=3 signoff sim signoff/tunvik.toml clock --corner ss`, and the CI runs of commits a3614a3, ef0bf4c and 02ad4c7 gave the same, the detector figures from `signoff sim signoff/tunvik.toml detector --corner C` (with `TUNVIK_DETECTOR_OFFSETS=1` for the trim range) and the clock path's from `signoff sim signoff/tunvik.toml clockpath --corner C`, all on the circuits of commit c680030, which this commit keeps. The spine driver grew from 30P/28N to 36P/34N fins for the doubled wire loads, which adds 0.02 mW at tt, and the comparator's trim banks moved to SLVT devices for the crossed corner of slow and cold (see the failure notes on the spine's wire and on the cold trim).

### Crossed corners and wire loads

Every block bench ran once, outside CI, at slow transistors cold, fast transistors hot at 0.665 V, and with the resistors and capacitors spread against the transistors (`make crossed`, `doc/crossed_corners.rst`). The driver's mux tails starved where slow transistors met low resistors (off side 8.8 %, against at most 4 %), which the replica bias in `txbias` fixed (3.10 % now, see the failure note on the starved mux tails). The driver ran again there on the present circuits (`make crossed STUDY_BENCHES=driver`): every row's target holds at every crossing, with at least 35.6 mV of tail headroom, 13.7 mV on the mux tail and the DAC within 2.6 % of its current, but two figures outside the rows miss. The mux's RC reaches 10.84 ps with fast transistors and high R and C against the architecture's 10 ps, and the supply rejection is 15.2 dB at ss with low R and C and 19.5 dB at ff hot with the low supply, against the 20 dB that the row holds at the locked corners. Both stand in the pending list. The other benches held every target at every crossing in their earlier runs. The cases that a mend once carried are rows of our own configuration, which every sign-off run holds: the driver at ss with rfac = cfac = 0.8 (off side, gate swing, swing, de-emphasis, tail headroom, DAC current and mux tail margin), and the comparator's trim reach at ss and −20 °C through the `comparator` bench (`make comparator-cold`). `make wire-study` runs every bench at ss with every wire load doubled and writes `doc/wire_study.rst`. The clock path and detector benches ran again in both studies on the present spine driver and comparator, the spine edge at ss with doubled wires now takes 13.95 ps against 15, and the comparator's trim covers 3.53 offset sigmas at slow and cold against 3.5. The lane ran again in the wire study too (63.99 mV and 0.847 UI with doubled wires, against 63.90 mV and 0.869 UI). The channel, driver and serial benches' recorded runs are older, and each page says why they stand. The stretch row of the lane at ss with doubled wires also runs in CI.

### Logic layout

The logic (`rtl/`, top `tunvik_logic`) goes through the kit's stock OpenROAD flow for ASAP7 by `flow/run.sh`, with `flow/config.mk` and the constraints in `flow/constraint.sdc` (ps and fF): clk at 781.25 MHz and clk_fast at 1.5625 GHz for the gearbox's output register, synthesis at the slow corner, timing and repair at the slow and fast corners, a hold margin of 20 ps and a derate of 5 % early and late. The flow bench reads its verdict from the flow's own reports, and `doc/flow.rst` describes the settings and the runs.

| Figure | Limit | Value | Source, run |
|---|---|---|---|
| Routing and DRC violations | 0 | 0 | routed layout, flow |
| Setup slack, slow and fast corners | at least 0 | +20.2 ps, +351.0 ps | routed and extracted layout, flow |
| Hold slack, slow and fast corners | at least 0 | +53.7 ps, +18.1 ps | routed and extracted layout, flow |
| Derate | at least 5 % | 5 % | flow's final constraints |
| Cells, core area | | 12733, 3414 µm² | routed layout, flow |
| Low and super-low threshold cells | | 14.2 %, 0 % of the logic cells | routed layout, flow |
| Power of the logic, slow and fast corners | | 4.90 mW (32.9 µW leakage), 7.81 mW (1.8 µW leakage) | the flow's own report |
| CPU of the whole flow | 20 minutes in the budgets | 56.0 minutes in CI, 55.5 in our run on a quiet machine | flow, 8 cores |

These come from the CI run of commit 816e909, whose flow ran on 8 cores beside the lanes and the clock bench, and our own run of `signoff sim signoff/tunvik.toml flow --out build/sim/m7-flow` on the same `flow/` and `rtl/` on an otherwise quiet machine gave the same slacks, cells, area and threshold shares to every digit. The logic gained the repeat watch on a frozen payload (72 bits of the last payload and a count, about 440 generic cells in `ffe_loop`), and the FFE update's path stays at 35 generic gates (`python3 -m tunvik.logic_depth`). The slow corner's setup slack fell from +34.8 to +20.2 ps and the flow's CPU rose from 36.1 to 55.5 CPU minutes on a quiet machine, most of it in the router's passes. The FFE update still runs from the back channel's fields to the codes in one clk cycle, because the onset row at D = 0 allows only one word of old codes in a block (a five-cycle update put it at 1.43, see the failure note on the sequential update's onset). The flow closes with regular threshold cells and low threshold ones on 14.2 % of the logic, and still assumes that the back channel's message comes from a register on clk beside the block (see the failure note on the FFE update path). It uses every core that the machine gives it. The power figures are the flow's final report at its two corners, the slow one at 100 °C, where leakage is largest.

### Planted faults

Seven `[[fault]]` entries in `signoff/tunvik.toml` each apply a patch from `tests/faults/` to a copy of the project, and the sign-off requires the row they name to fail (`doc/faults.rst`). Two are circuit slips caught on the driver bench, one a slip in the channel model caught by its DC current into ground, one a circuit slip in the I/Q trim caught by the lane's model agreement, one a logic slip caught by the logic bench, one the link model's back channel one block too long (R6) caught by the onset row at D = 4, and one a layout slip caught by the flow bench. The trim fault reruns the lane at three corners, so its entry runs with `--release` only, and CI's `signoff run` applies the other six, the layout fault included, which reruns the whole flow. The driver, channel, logic and model figures below come from the fault runs of the CI run of commit 816e909. The trim fault's figures come from the lane on copies of the first channel's project with the patch applied (`signoff sim signoff/tunvik.toml lane --corner C --at wire=1`, 45 CPU minutes for the three corners), where the lane kept 0 bit errors while its eye fell to 69.3, 47.6 and 79.0 mV, and the link model, whose pulses come from a block deck with ideal phases, kept its own. No circuit slip that we found moves an onset row (`doc/attempts/fault-circuit-model.rst`).

| Fault | Slip | Row | Without (tt, ss, ff) | With (tt, ss, ff) |
|---|---|---|---|---|
| `replica_sized_as_unit` | `txbias`'s replica with the unit's fins, the tail mirror 1:1 | swing_main | 0.433, 0.385, 0.486 Vppd | 0.326, 0.289, 0.369 Vppd |
| `post_msb_half` | the post DAC's bit 5 with bit 4's fins | deemphasis | 11.11, 10.64, 11.44 dB | 6.99, 6.56, 7.16 dB |
| `channel_shunt_to_ground` | one 408.7 Ω shunt to ground back in the channel's ladder | channel_dc_ground | 3.5·10⁻¹² µA | 2325 µA |
| `sequence_wrap` | a message new only when its sequence number is greater | logic_failures | 0 of 20 | 16 of 20 |
| `long_backchannel_fifo` | every message one block later than D | onset_d4 | 0.998, 0.998, 0.998 | 0.819, 0.819, 0.819 |
| `iqtrim_msb_doubled` | the I/Q trim's bit-4 fingers at 8 fins, not 4 | model_agreement | 1.117, 1.113, 1.105 (first channel) | 1.276, 1.492, 1.271 (first channel) |
| `flow_fast_clock_in_ns` | clk_fast's period in ns in a constraint file in ps | flow_setup_slow | +0.020 ns | −0.407 ns |

### Open items

What the project misses is listed in `signoff/pending`, which CI prints. Each figure missed after three recorded attempts has its page in `doc/attempts/`, with what was tried, the runs and the best figure.

| Item | Best figure | Attempts |
|---|---|---|
| A circuit fault on a row of the model in CI | built, moves model agreement to 1.276, 1.492, 1.271 on the first channel, but runs with `--release` only, since it reruns the lane | caught in lane runs on patched copies; no slip moves an onset row, `doc/attempts/fault-circuit-model.rst` |
| Flow bench CPU, 20 minutes in the budgets | 55.5 CPU minutes in our run of the present logic on 8 cores of a quiet machine, 56.0 in the CI run of 816e909 | four whole runs and six trials on a stand-in, `doc/attempts/flow-cpu.rst` |
| The mux's RC, 10 ps in the architecture, at ff with high R and C | 10.84 ps (8.69, 9.68 and 7.94 ps at tt, ss and ff) | not yet attempted; the 11-fin tap pairs that the tail headroom needs load the muxes more |
| Supply rejection at the crossings | 15.2 dB at ss with low R and C, 19.5 dB at ff hot with the low supply, against the 20 dB held at tt, ss and ff | not yet attempted; the tail stack's headroom, and with it its output resistance, is least there |
| The channel bench's zero-forcing spare at ss, 2 units (R8) | 1.64 units with the 11-fin pairs' 75 fF; the RTL's codes on the transistor pulses keep 3 | not yet attempted |
| Open faults of the review (R26 to R28, R30, R31) | not built yet, except that R31's ringing is mended and ff stays at 1 ps | `doc/design_review.rst` names the part that will cover each |

## Run time

The whole `.ci/run` of commit 816e909 in a fresh clone with an empty HOME took 35.7 minutes of wall time on 8 cores and 200.2 CPU minutes (195.2 of user and 5.1 of system time, by `/usr/bin/time` around `.ci/run`), and ended SIGNOFF PASS with exit 0: 43 of 43 rows met in 1254 s of wall, 6 of 6 faults caught in 836 s, 929 tests passed, and Verilator, Yosys (8901 cells) and the smoke test clean. The CI of commit a47442f, before this work on the lane's operating point, took 167.1 CPU minutes and 30.1 minutes of wall, so the nine new rows, the channel fault and the larger flow cost a fifth more CPU. On two cores those 200.2 CPU minutes imply at least 100 minutes of wall, against CI's limit of 120. A second `.ci/run` in a fresh clone, of commit 045164d, whose changes after 816e909 are documents, the pending list and the crossed-corner page's note, gave the same figures to every digit in 33.6 minutes of wall and 190.6 CPU minutes (43 of 43 rows in 1169 s, 6 of 6 faults in 808 s, 929 tests). A third, of commit 0c7c0ea, in which the lane's headroom reading reuses the driver bench's functions, again gave the same figures to every digit, in 31.0 minutes of wall and 172.2 CPU minutes (43 of 43 rows in 1052 s, 6 of 6 faults in 768 s, 929 tests). The items of `signoff/pending` are the project's own and do not enter the verdict.

Every bench prints its own CPU as it ends (`bench NAME: ... CPU s`, the bench's process and every child it waited for), and the same CI run gave these, in CPU minutes:

| Bench | Runs | CPU |
|---|---|---|
| lane | tt, ss, ff, and ss with doubled wires | 10.4, 10.1, 17.3, 9.9 |
| flow | once, on 8 cores beside the other benches | 56.4 |
| clock | 16 seeds at ss | 17.1 |
| comparator | ss at −20 °C | 5.2 |
| model | tt, ss, ff | 1.7, 1.7, 1.8 |
| driver | tt, ss, ff, and ss with low R and C | 0.9 to 1.1 each |
| logic, channel | once, three corners | 0.8, 0.03 each |
| faults | the layout fault's flow, the FIFO fault's three model runs, the two driver faults' six runs, the channel fault's three runs, the logic fault | 51.2, 5.0, 5.6, 0.1, 0.4 |

The flow alone on an otherwise quiet machine took 55.5 CPU minutes (run m7-flow), nearly what it took in CI, so its growth from 36.1 is the logic's, not the load. It and the ff lane bound the wall time.

The lane bench repeats the model bench's block deck and training and then runs the whole lane twice, once to settle and once to send the PRBS. Its CPU a corner, in the same CI run:

| Run | tt | ss | ff |
|---|---|---|---|
| Block deck, three pulse runs | 86 s | 86 s | 86 s |
| Training in Icarus | 2 s | 3 s | 3 s |
| Driver part's state for the settle run | 1 s | 1 s | 2 s |
| Settle, whole lane for 1.92 ns | 100 s | 97 s | 176 s |
| Driver operating point, and the driver bench's DC point | 1 s, 2 s | 1 s, 2 s | 2 s, 2 s |
| PRBS, whole lane | 426 s | 411 s | 761 s |
| Whole lane bench, the AMI run included | 10.4 min | 10.1 min | 17.3 min |

The CI run of commit ef0bf4c, on a more loaded machine, took 13.8, 13.3 and 21.6 minutes for the same runs, so these figures move with the machine's load, and the present driver's larger devices add about a sixth to every run against the CI run of a47442f (8.9, 8.5 and 14.9 minutes). tt and ss run their whole-lane transients at a 2 ps step, which moved the eye by 0.74 mV and 0.0002 UI at tt and by 0.36 mV and 0.0003 UI at ss against 1 ps on the first lane (`doc/lane.rst` has the runs). At ff a 2 ps step lost the PRBS run where a bench load of the clock path rang from step to step. That load now drives a `dcc` input as the real trims do, which ends the ringing, but the 2 ps run then stops at a `dcc`'s input edge for a cause not yet found, so ff stays at 1 ps (see the failure note on the ff time step and the attempts on the lane's CPU). Here the ff lane took 17.3 CPU minutes, just over the plan's 17.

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
