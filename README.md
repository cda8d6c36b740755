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
| Far-end eye height at the blind sampling phase, trained codes | at least 30 mV | 85.6 mV | 74.8 mV | 97.6 mV | schematic, lane |
| Far-end eye width at ±15 mV about 0 V | at least 0.4 UI | 0.655 UI | 0.610 UI | 0.692 UI | schematic, lane |
| Far-end eye width at zero height | | 0.899 UI | 0.894 UI | 0.898 UI | schematic, lane |
| Sampling phase from the crossings, and the best height at any phase | | 0.466 UI, 89.4 mV | 0.484 UI, 76.7 mV | 0.491 UI, 103.7 mV | schematic, lane |
| Energy of every block of the slice on the IP supply | at most 1.4 pJ/bit at tt (0.9 stretch) | 0.389 pJ/bit | 0.313 pJ/bit | 0.508 pJ/bit | schematic, lane |
| Model eye height over the transistors' | 0.8 to 1.2 | 0.981 | 0.994 | 0.974 | model and schematic, lane |
| Model eye height less the transistors' | at most 3 mV (ours) | −1.58 mV | −0.48 mV | −2.51 mV | model and schematic, lane |
| AMI eye height over the transistors' | 0.8 to 1.2 | 0.935 | 0.885 | 0.937 | AMI and schematic, lane |
| Model and AMI eye heights at the same codes and bits | | 84.0, 80.0 mV | 74.3, 66.2 mV | 95.1, 91.4 mV | model and AMI, lane |
| Main 80 with post 48 against the sum of the nominal pulses, main cursor and worst other | within 1 %, at most 1 mV at tt (ours) | −0.14 %, 3.68 mV | −0.12 %, 3.64 mV | −0.16 %, 4.15 mV | schematic, model |
| The same against main and post sent alone at 80 and 48 | within 1 %, at most 1 mV (ours) | −0.46 %, 0.95 mV | −0.40 %, 0.95 mV | −0.47 %, 0.91 mV | schematic, model |
| Near end: deterministic jitter peak to peak, duty distortion, even-odd jitter | | 3.22, 0.10, −0.22 ps | 4.11, 0.12, −0.15 ps | 2.55, 0.10, −0.13 ps | schematic, lane |
| Clock path's trained codes dcc I, dcc Q, q, and its windows | | 30, 30, 15; 39.8 to 40.5 ps | 29, 29, 15; 39.8 to 40.3 ps | 31, 31, 15; 39.8 to 40.6 ps | schematic, lane |
| Eye width at 10^−12, 1 mV rms noise, 0.5 ps rms jitter | | 0.650 UI | 0.630 UI | 0.670 UI | model estimate, bathtub on the lane's pulses |
| Driver's output common mode, lane and driver bench | within 10 mV of each other (ours) | 0.4701, 0.4738 V (−3.6 mV) | 0.4359, 0.4401 V (−4.2 mV) | 0.5038, 0.5075 V (−3.7 mV) | schematic, lane |
| Tail headroom at the lane's held point, trained codes | | 183.2 mV | 132.4 mV | 226.9 mV | schematic, lane |
| Trained codes pre/main/post/null | inside the clamps | 5/86/30/7 | 6/86/33/3 | 4/86/28/10 | RTL on the model, model and lane |
| Units to the nearest clamp | 2 (R8) | 6 | 3 | 6 | RTL on the model, model |
| Blocks of training to DATA, D = 4 | at most 4096 | 89 | 154 | 218 | RTL on the model, model and lane |
| Onset over the bound, D = 0 | 0.9 to 1.1 | 1.069 | 1.069 | 1.060 | model, model |
| Onset over the bound, D = 1 | 0.9 to 1.1 | 0.998 | 0.998 | 0.998 | model, model |
| Onset over the bound, D = 4 | 0.9 to 1.1 | 0.998 | 0.998 | 0.998 | model, model |
| Bound at D = 0, 1, 4, units per 2 mV LSB | | 5.30, 2.65, 0.921 | 6.07, 3.03, 1.05 | 4.75, 2.38, 0.825 | model, model |
| Largest and smallest eigenvalue of A, mV per unit | | 0.754, 0.506 | 0.659, 0.414 | 0.842, 0.605 | model, model |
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

Every figure in this table comes from the CI run of commit c018f94 (`.ci/run` in a fresh clone with an empty HOME), except the bathtub's widths, which come from `python3 -m tunvik.bathtub` on that run's lane pulses and codes. Rows marked "ours" are rows of our own configuration in `signoff/tunvik.toml`, the others the specification's.

Since the CI run of commit 816e909 the figures are taken as a receiver or a lab would take them. The far end samples where a bang-bang receiver locks, the median of the waveform's zero crossings plus half a UI, found without the bits, and counts its errors there by sign. The eye height is read at that phase, and the eye width is the span of phases at which every one lies at least 15 mV above 0 V and every zero 15 mV below (the receiver sensitivity that the 30 mV height implies), with the width at zero height beside it. The widths that the row judges are therefore 0.24 to 0.28 UI narrower than the figures at zero height, which stayed near 0.9 UI (`doc/lane.rst`). Each tap's pulse is the difference of a run with its lone one and a baseline with every stream at zero, at the 128 units that the driver always runs (pre 16, main 80, post 32, null 0). A tap's pulse per unit falls with its own code (post's is 4.4 to 5.0 % lower at its peak at 48 units than at 32), so the sum of the nominal pulses misses main 80 with post 48 by 3.7 mV on the first post-cursor, while main and post sent alone at those codes match it to 0.95 mV. The lane's model eye therefore takes its pulses again at the trained codes (`doc/model.rst`). The lane also trains its clock path's duty and I/Q codes with no offsets before it runs, as the dcc loop does at power-up. At the middle codes both pairs ran a little over 50 % duty, and window 2, where both phases are low, was 2 ps short at ss, which cost 5.6 mV of eye there and put the model 5.1 mV over the transistors (see the failure note on window 2 at ss). With the trained codes every window lies within 0.6 ps of 40 ps and the model sits 0.5 to 2.5 mV under the transistors at every corner, the figure that the PAM4 budget counts (R30). The energy now counts every block of the slice on the IP supply, the logic's 16 output-register flops, the flop that stands for `ck781`'s load and the clock path's two balance loads among them, which added 0.003 pJ/bit at tt, and the channel draws no DC. It leaves out the rest of the logic, whose power the flow reports as 4.90 mW at its slow corner and 7.81 mW at its fast one (0.20 and 0.31 pJ/bit at 25 Gb/s, see Logic layout below), the 50 µA reference current and the bench's clock sources. The trained post sits 3 units under the transistors' best eye at tt, since the logic aims at zero on cursors −1 to +1 and the main pulse's tail from +2 on is positive (`make lane-post-sweep`, 90.25 mV at post 33 against 87.58 mV at the trained 30, in runs with the clock path at its middle codes and the phase chosen with the bits, see the failure note on the trained post). The shift register's default stays 3, since 2^−3 is at most a quarter of the bound at D = 4 at tt and ff (ss alone would allow 2). The bisection works in fractions of each corner's bound, so the onset ratios agree to the digits shown wherever it made the same stable and unstable decisions.

The logic bench (`signoff sim signoff/tunvik.toml logic`, RTL) runs 15 NRZ cases and 5 PAM4 cases, with 0 failures in the same CI run: the nominal channel at D = 0, 1 and 4 reaches DATA (blocks 88, 87 and 89, codes 6/88/32/2, 6/88/32/2 and 6/86/32/4), the beyond-reach, open and flat channels end in FAIL with `ffe_timeout`, the back channel frozen at zero and at a mid value ends in FAIL with `bc_stuck`, and so does a payload frozen behind a live sequence number, now by the repeat watch (a payload unchanged across 16 code changes, block 193), the codes held in every case, repeats one and four messages old are not applied, runs of 7 and 10 lost messages are bridged (DATA at block 165) and 11 lost end in FAIL with `bc_stuck`. No output is unknown after reset. Every run that trains to DATA matches the onset loop's arithmetic and timing word for word on its first 64 updates and begins DATA with null in 2 to 10. Five more cases check the logic's PAM4 path, which the transistor lane does not have yet: NRZ unchanged bit for bit over 9836 words, PAM4 words of 64 consecutive PRBS bits, 4096 words Gray-decoded back to the bits sent with 0 word errors (the row `logic_pam4_word_errors`), known outputs in reset and FAIL, and mode switches in DATA with no lost or doubled symbol (`doc/logic.rst`). Its nominal channel is the channel's fit behind the driver's measured capacitance, 79 fF a side at tt with the 11-fin pairs against 42 fF before, and on it the R12 trace check now leaves out the liveness step's own blocks, where null reaches 0 on purpose (see the failure note on the logic cases on the new channel).

`doc/datasheet.rst` gathers these figures for a customer with the pins, registers, operating conditions and bring-up sequence. Plots: the far-end eyes in `doc/plots/eye_tt.png`, `eye_ss.png` and `eye_ff.png` (the lane runs above), the model's bathtub in `doc/plots/bathtub.png` (`python3 -m tunvik.bathtub` on the same lane runs' pulses and codes), the training trace at D = 4 on the nominal channel in `doc/plots/training_trace.png` (the logic bench of the same run), the channel's loss in `doc/plots/channel_loss.png` and the routed logic in `doc/plots/flow_routed.png` (`make flow`).

### Output views

The `output` bench holds the driver part as the lane runs it (`txbias`, the three muxes and `txdrv` on the IP supply, 128 units) with the 200 fF pads and 100 Ω across them, in three plain ngspice decks with `.meas` (`benches/output_port.sp`, `output_dac.sp` and `output_edges.sp`), and a script writes only their stimulus and reads their results (`doc/output.rst`). The near end's jitter comes from the crossings of the lane's own near-end waveform, over the 127 compared bits. We give no random jitter, since ngspice's devices add no noise in a transient.

| Figure | Limit | tt | ss | ff | Source, run |
|---|---|---|---|---|---|
| Differential return loss at 3.125, 6.25 and 12.5 GHz, 100 Ω reference | | 16.1, 11.5, 6.8 dB | 16.0, 10.4, 5.6 dB | 12.6, 10.8, 7.6 dB | schematic, output |
| Differential output impedance at 100 MHz | | 83.6 Ω | 99.9 Ω | 65.0 Ω | schematic, output |
| Output common mode, main 128 into 100 Ω | | 0.474 V | 0.440 V | 0.507 V | schematic, output |
| Rise and fall, 20 to 80 %, main only at the pads | | 10.95, 10.95 ps | 14.29, 14.28 ps | 8.41, 8.41 ps | schematic, output |
| Main DAC worst DNL and INL, codes 0 to 128 | DNL at most 0.5 LSB (ours) | 0.056, 0.79 LSB | 0.076, 1.62 LSB | 0.064, 0.69 LSB | schematic, output |
| Post DAC worst DNL and INL, codes 0 to 63 | DNL at most 0.5 LSB (ours) | 0.048, 0.60 LSB | 0.074, 0.98 LSB | 0.040, 0.49 LSB | schematic, output |

These come from the same CI run. The return loss at 12.5 GHz is set mostly by the pad, and at ss it lies under the 6.5 to 8.6 dB that the design review once measured on the 7-fin pairs, since the 11-fin pairs raised the die's own capacitance from 36 to 60 fF a side. The INL is a smooth compression of about 6 % from the bottom of the main DAC's range to the top as the swing grows, not a step, and the specification sets no limit on it, on the impedance or on the edges.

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
| CPU of the whole flow | 20 minutes in the budgets | 38.8 minutes in the CI run of c018f94, 56.0 in that of 816e909, 55.5 in our run on a quiet machine | flow, 8 cores |

These come from the CI run of commit c018f94, whose flow ran on 8 cores beside the lanes and the clock bench and gave the same slacks, cells, area and threshold shares to every digit as the CI run of 816e909, and our own run of `signoff sim signoff/tunvik.toml flow --out build/sim/m7-flow` on the same `flow/` and `rtl/` on an otherwise quiet machine gave the same slacks, cells, area and threshold shares to every digit. The logic gained the repeat watch on a frozen payload (72 bits of the last payload and a count, about 440 generic cells in `ffe_loop`), and the FFE update's path stays at 35 generic gates (`python3 -m tunvik.logic_depth`). The slow corner's setup slack fell from +34.8 to +20.2 ps and the flow's CPU rose from 36.1 to 55.5 CPU minutes on a quiet machine, most of it in the router's passes. The FFE update still runs from the back channel's fields to the codes in one clk cycle, because the onset row at D = 0 allows only one word of old codes in a block (a five-cycle update put it at 1.43, see the failure note on the sequential update's onset). The flow closes with regular threshold cells and low threshold ones on 14.2 % of the logic, and still assumes that the back channel's message comes from a register on clk beside the block (see the failure note on the FFE update path). It uses every core that the machine gives it. The power figures are the flow's final report at its two corners, the slow one at 100 °C, where leakage is largest.

### Planted faults

Seven `[[fault]]` entries in `signoff/tunvik.toml` each apply a patch from `tests/faults/` to a copy of the project, and the sign-off requires the row they name to fail (`doc/faults.rst`). Two are circuit slips caught on the driver bench, one a slip in the channel model caught by its DC current into ground, one a circuit slip in the I/Q trim caught by the lane's model agreement, one a logic slip caught by the logic bench, one the link model's back channel one block too long (R6) caught by the onset row at D = 4, and one a layout slip caught by the flow bench. The trim fault reruns the lane at three corners, so its entry runs with `--release` only, and CI's `signoff run` applies the other six, the layout fault included, which reruns the whole flow. The driver, channel, logic and model figures below come from the fault runs of the CI run of commit c018f94, which gave the same as those of 816e909. The trim fault's figures come from the lane on copies of the first channel's project with the patch applied (`signoff sim signoff/tunvik.toml lane --corner C --at wire=1`, 45 CPU minutes for the three corners), where the lane kept 0 bit errors while its eye fell to 69.3, 47.6 and 79.0 mV, and the link model, whose pulses come from a block deck with ideal phases, kept its own. No circuit slip that we found moves an onset row (`doc/attempts/fault-circuit-model.rst`).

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
| Flow bench CPU, 20 minutes in the budgets | 55.5 CPU minutes in our run of the present logic on 8 cores of a quiet machine, 56.0 in the CI run of 816e909, 38.8 in that of c018f94 | four whole runs and six trials on a stand-in, `doc/attempts/flow-cpu.rst` |
| The mux's RC, 10 ps in the architecture, at ff with high R and C | 10.84 ps (8.69, 9.68 and 7.94 ps at tt, ss and ff) | not yet attempted; the 11-fin tap pairs that the tail headroom needs load the muxes more |
| Supply rejection at the crossings | 15.2 dB at ss with low R and C, 19.5 dB at ff hot with the low supply, against the 20 dB held at tt, ss and ff | not yet attempted; the tail stack's headroom, and with it its output resistance, is least there |
| The channel bench's zero-forcing spare at ss, 2 units (R8) | 1.64 units with the 11-fin pairs' 75 fF; the RTL's codes on the transistor pulses keep 3 | not yet attempted |
| Main 80 with post 48 against the sum of the nominal pulses, 1 mV at tt (R26) | 3.68 mV at the first post-cursor (0.95 mV against main and post sent alone at those codes) | not yet attempted; a tap's pulse per unit falls with its code, and the lane's model eye takes pulses at the trained codes, while the training still runs on the nominal ones |
| ff lane at a 2 ps step (R31) | the ringing is mended, but the 2 ps run stops at a `dcc` input edge, so ff keeps 1 ps | `doc/design_review.rst` |

## Run time

The whole `.ci/run` of commit c018f94 in a fresh clone with an empty HOME took 27.7 minutes of wall time on 8 cores and 169.0 CPU minutes (165.5 of user and 3.5 of system time, by `/usr/bin/time` around `.ci/run`), and ended SIGNOFF OPEN with exit 0: 49 of 50 rows met in 1004 s of wall, the one missed row (`superposition_cursors`) on the pending list, 6 of 6 faults caught in 627 s, 1044 tests passed, and Verilator, Yosys (8901 cells) and the smoke test clean. The CI run of commit 816e909 took 200.2 CPU minutes and 35.7 minutes of wall for 43 rows. This run added the output bench (2.5 to 3.0 CPU minutes a corner), a fourth baseline run and the superposition runs on the model bench, and four pulse runs at the trained codes and the clock path's training on each lane, about 28 CPU minutes in all, but its flow took 38.8 CPU minutes against 56.4 and its PRBS runs a quarter less, so the machine was quieter. On two cores these 169.0 CPU minutes imply at least 85 minutes of wall, and the 200 of a loaded machine 100, against CI's limit of 120. The items of `signoff/pending` are the project's own and do not enter the verdict, and SIGNOFF OPEN says that every miss is on that list.

The locked limits also hold rows that nothing builds yet: the model's eye on PRBS31 and the PAM4 rows of the lane, the driver and the model (bit errors, bits compared, eye height and width, level mismatch, energy and the model's agreement). Each of those that gates the verdict stands in `signoff/pending` as not built, and the two stretch rows among them are printed without a figure.

Every bench prints its own CPU as it ends (`bench NAME: ... CPU s`, the bench's process and every child it waited for), and the same CI run gave these, in CPU minutes:

| Bench | Runs | CPU |
|---|---|---|
| lane | tt, ss, ff, and ss with doubled wires | 9.8, 9.6, 14.5, 9.3 |
| flow | once, on 8 cores beside the other benches | 39.1 |
| clock | 16 seeds at ss | 11.3 |
| comparator | ss at −20 °C | 3.7 |
| model | tt, ss, ff | 2.7 to 2.8 each |
| output | tt, ss, ff | 2.5 to 3.0 each |
| driver | tt, ss, ff, and ss with low R and C | 0.6 to 0.7 each |
| logic, channel | once, three corners | 0.5, 0.02 each |
| faults | the layout fault's flow, the FIFO fault's three model runs, the two driver faults' six runs, the channel fault's three runs, the logic fault | 39.5, 7.4, 3.5, 0.1, 0.2 |

The flow alone on an otherwise quiet machine took 55.5 CPU minutes once (run m7-flow) and 38.8 here beside the other benches, so its CPU moves with more than the load, and it and the ff lane bound the wall time.

The lane bench repeats the model bench's block deck and training, trains its clock path's codes, measures the pulses again at the trained codes for the model's eye, and then runs the whole lane twice, once to settle and once to send the PRBS. Its CPU a corner, in the same CI run:

| Run | tt | ss | ff |
|---|---|---|---|
| Block deck, three pulse runs and their baseline | 77 s | 76 s | 81 s |
| Training in Icarus | 1 s | 2 s | 2 s |
| Clock path's codes: trim search, curves, loop, verifying run | 46 s | 47 s | 48 s |
| Driver part's state for the settle run | 1 s | 1 s | 1 s |
| Settle, whole lane for 1.92 ns | 70 s | 68 s | 123 s |
| Driver operating point | 1 s | 1 s | 1 s |
| PRBS, whole lane | 317 s | 308 s | 536 s |
| Pulses at the trained codes, four runs | 77 s | 76 s | 79 s |
| Whole lane bench, the AMI run included | 9.8 min | 9.6 min | 14.5 min |

These figures move with the machine's load (the CI run of 816e909 took 426, 411 and 761 s for the PRBS runs). tt and ss run their whole-lane transients at a 2 ps step, which moved the eye by 0.74 mV and 0.0002 UI at tt and by 0.36 mV and 0.0003 UI at ss against 1 ps on the first lane (`doc/lane.rst` has the runs). At ff a 2 ps step lost the PRBS run where a bench load of the clock path rang from step to step. That load now drives a `dcc` input as the real trims do, which ends the ringing, but the 2 ps run then stops at a `dcc`'s input edge for a cause not yet found, so ff stays at 1 ps (see the failure note on the ff time step and the attempts on the lane's CPU).

## Running it

Two commands do all the set-up on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make lane` | The main job: the whole transistor lane at the typical corner (`make lane CORNER=ss` for another), training the RTL on the corner's model first, printing its figures and writing the far-end eye to `build/plots/lane_eye_tt.png` |
| `make test` | The AMI library, the project's tests, then `signoff run signoff/tunvik.toml` over every bench and corner, then the pending list |

While a bench runs, these targets print each ngspice run and the training as they start and end, with the time of day, from the log that signoff keeps in the run folder (`build/sim/lane-tt` for `make lane`), and a target fails when its bench fails.

`make model`, `make pulse`, `make driver`, `make channel`, `make clockpath`, `make detector` and `make serial` run the other benches at one corner the same way, `make logic` runs the logic bench, `make flow` the logic's OpenROAD flow, `make ibis` the IBIS bench at three corners and the IBIS file, `make ami` builds the AMI library, and `make rtl` lints and synthesises the logic and runs its smoke test in Icarus. `make clock` runs the 16-seed clock bench at ss, `make comparator-cold` the comparator's trim reach at ss and −20 °C, `make lane-worst-seed` the lane of R9 with its worst seed, `make output` the output views at one corner, `make lane-post-sweep` the lane's PRBS run at post moved by −2 to +2 units, and `make crossed` and `make wire-study` the two studies. Of these, `signoff run` holds the lane, model, driver, output, channel, clock, comparator, logic and flow benches to their rows. CI runs `.ci/run`, which installs the Python packages of `requirements.txt` and calls `make test`.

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
| `doc/lane.rst` | The lane bench, the pulse block deck and their measurements: the blind sampling phase, the widths and the near end's jitter |
| `doc/output.rst` | The output bench: return loss, output impedance, common mode, edges and DAC linearity |
| `doc/model.rst` | The link model, the step bound, the onset rows and the model bench |
| `doc/ibis.rst` | The IBIS view and how its tables are made |
| `doc/ami.rst` | The FFE's AMI library and the AMI run in the lane bench |
| `doc/logic.rst` | The logic: modules, ports, registers, the back channel's message and the training rules |
| `doc/flow.rst` | The logic through the OpenROAD flow |
| `doc/faults.rst` | The planted faults and what each shows |
| `doc/design_review.rst` | Faults found in the plan and the tests that cover them |
| `doc/attempts/` | Figures still missed, each with its attempts |
| `doc/failures/` | One note for each design failure met, with its cause and fix |
