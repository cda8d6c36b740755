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
 ck_i, ck_q ─► clkin ─► dcc x2 ─► clkbuf ─► p0..p3 ─► retime, pulse gates           channel: pad, RLGC
 (6.25 GHz)                                   └─► clkdiv /2 /2 /2 ─► ser16, logic    ladder, delay, pad,
                                                                                     100 Ω
```

## Results

Every figure below comes from the schematic: the blocks of `circuits/` as transistors on the ASAP7 models, with no layout. They were made by one run of `.ci/run` (so `signoff run signoff/tunvik.toml`) in a fresh clone of commit 2cbfdf2, whose circuits and scripts this commit keeps unchanged, each bench at its corner. The far-end eyes of that run are in `doc/plots/eye_tt.png` and `doc/plots/eye_ss.png`, and the channel's loss in `doc/plots/channel_loss.png`. The lane compares 127 bits of PRBS7 with those sent. That is a short run, so 0 errors says only that no bit of the run was wrong, and ngspice's devices add no noise in a transient.

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Channel loss at 12.5 GHz, pads included | 14.0 to 14.5 dB at tt | 14.25 dB | not judged | not judged | channel bench (channel model) |
| Channel pulse against the inverse FFT of S21 | at most 5 % at tt | 0.0046 % | not judged | not judged | channel bench (channel model) |
| Main-tap-only swing at the pads | at least 0.35 Vppd | 0.442 Vppd | 0.378 Vppd | 0.497 Vppd | driver bench |
| Post-cursor de-emphasis range | at least 8 dB | 11.0 dB | 10.1 dB | 11.3 dB | driver bench |
| Off-side share of the main tail, DC point | at most 4 % at ss | 1.66 % | 2.98 % | 1.56 % | driver bench |
| Driver supply current, main-only and main 80 with post 48 | unchanged | 9.08, 9.20 mA (1.3 %) | 7.35, 7.52 mA (2.4 %) | 11.48, 11.60 mA (1.1 %) | driver bench |
| PRBS7 bit errors at the far end | 0 | 0 | 0 | does not start | lane bench |
| Bits compared | at least 127 | 127 | 127 | does not start | lane bench |
| Far-end eye height, zero-forcing codes | at least 30 mV | 78.8 mV | 64.3 mV | does not start | lane bench |
| Far-end eye width | at least 0.4 UI | 0.873 UI | 0.879 UI | does not start | lane bench |
| Energy of the data path and clock buffers | at most 1.4 pJ/bit at tt (0.9 stretch) | 0.479 pJ/bit | 0.383 pJ/bit | does not start | lane bench |
| Codes pre/main/post/null | clamps | 5/87/31/5 | 6/84/33/5 | does not start | lane bench |

The stretch row with every wire load doubled gave 65.9 mV at ss. The ff lane does not start yet (see the pending list), and the lane's codes come from zero forcing on the transistor pulse responses, since the logic that will train them is not built. The model, the clock bench with its mismatch seeds, the logic, its flow and the IBIS-AMI model are not built yet. Each of their rows stands in `signoff/pending` with its reason.

## Run time

The design review asked for one timed lane and one timed driver run at ss before the benches grew. The driver bench at ss took 54 CPU seconds (29 s of wall time, its runs side by side), from `signoff sim signoff/tunvik.toml driver --corner ss`. The lane at ss took 34.5 CPU minutes in the CI run, far over the plan's 6. It holds about 1900 BSIM-CMG devices and needs a 1 ps step, so each nanosecond of the lane costs about 2 CPU minutes. The whole CI run took 32 minutes of wall time on 8 cores, against the 30 that it aims at.

## Running it

Two commands do all the set-up on a fresh machine, from the project's root:

| Command | What it does |
|---|---|
| `make lane` | The main job: the whole transistor lane at the typical corner (`make lane CORNER=ss` for another), printing its figures and writing the far-end eye to `build/plots/eye.png` |
| `make test` | The project's tests, then `signoff run signoff/tunvik.toml` over every bench and corner, then the pending list |

`make driver`, `make channel`, `make clockpath` and `make serial` run the block benches at one corner the same way. CI runs `.ci/run`, which installs the Python packages and calls `make test`.

The project needs these tools on the machine: ngspice 45 with OSDI, the ASAP7 kit under `$PDK_ROOT`, Python 3.11 with numpy, scipy, matplotlib and pytest (installed by the commands above), and `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list in `signoff/pending`, which CI prints after each run.

## Documents

| Document | Contents |
|---|---|
| `doc/conventions.rst` | Ports, phases, bit order and parameters that every block keeps |
| `doc/channel.rst` | The channel model and its fit |
| `doc/driver.rst` | txdrv, cmlmux4 and txbias |
| `doc/clock.rst` | clkin, dcc and clkbuf |
| `doc/serialiser.rst` | clkdiv, ser16 and retime |
| `doc/lane.rst` | The lane bench and its measurements |
| `doc/logic.rst` | Rules for the logic, which is not built yet |
| `doc/design_review.rst` | Faults found in the plan and the tests that cover them |
| `doc/failures/` | One note for each design failure met, with its cause and fix |
