Tunvik transmitter slice
========================

Tunvik is a 25 Gb/s NRZ current-mode transmitter slice on the ASAP7 predictive FinFET kit at 0.7 V, for the host link of a processor or accelerator. It takes a 32-bit word at 781.25 MHz and drives a board trace and package of 14 dB loss at 12.5 GHz, pads included, into 100 Ω. A three-tap FFE (pre, main and post cursor) shapes the line, and its codes are trained by the far end over a back channel by delayed LMS, so the slice equalises itself after power-up. The four tail DACs of the driver share exactly 128 units of 70 µA, so the supply current and the output common mode stay put while the taps move. The slice ships with an IBIS view and an IBIS-AMI model of its FFE.

Every figure on this page is from simulation. Schematic figures come from the circuits as transistors on the ASAP7 models with no layout, model figures from the bit-level link model built on those transistors' pulses, AMI figures from the IBIS-AMI model run through pyibis-ami, RTL figures from the logic in Icarus, and flow figures from the logic's routed layout in the stock OpenROAD flow. Each table names the run.

Operating conditions
--------------------

============================  =========================================================  ======================================
Parameter                     Value                                                      Note
============================  =========================================================  ======================================
Data rate                     25 Gb/s NRZ, UI 40 ps
Supply ``vdd``                0.665 to 0.735 V, 0.700 V typical                          one supply for the whole slice
Junction temperature          −20 to 105 °C
Process corners               tt, ss, ff of the kit, with on-die R and C ±20 %           table below
Clock inputs                  6.25 GHz, I and Q in quadrature, each complementary        rail-to-rail CMOS, 15 ps edges
Bias reference ``iref``       50 µA, scaled as 1/rfac                                    from a reference across an on-die R
Word clock ``clk``            781.25 MHz                                                 from the slice's own divider
Line termination              100 Ω differential at the far end
Channel                       14.25 dB loss at 12.5 GHz, pads included                   the design channel
============================  =========================================================  ======================================

========  =======  ========  ============  ==========
Corner    Process  vdd       Temperature   rfac, cfac
========  =======  ========  ============  ==========
tt        tt       0.700 V   25 °C         1.0
ss        ss       0.665 V   105 °C        1.2
ff        ff       0.735 V   −20 °C        0.8
========  =======  ========  ============  ==========

At 0.665 V the slow corner is slower hot than cold, so the slow corner is hot.

Pins
----

The analog pins of the slice:

===========  =========  ======================================================================
Pin          Direction  Meaning
===========  =========  ======================================================================
txp, txn     out        line outputs, 50 Ω loads to ``vdd`` on die, current-mode
ckip, ckin   in         I clock, 6.25 GHz, complementary
ckqp, ckqn   in         Q clock, 6.25 GHz, 40 ps after I, complementary
iref         in         bias reference current, 50 µA at typical
vdd, vss     supply     0.7 V and ground
===========  =========  ======================================================================

The logic's ports face the host. The full list is on the logic page. These are the ones an integrator wires:

==================  =========  =====  ================================================================
Port                Direction  Width  Meaning
==================  =========  =====  ================================================================
rst_n               in         1      reset, low active, asynchronous assertion
data_in             in         64     payload word, ``data_in[0]`` sent first, bits 31:0 in NRZ
reg_addr            in         8      register address
reg_write           in         1      write strobe, taken at the rising edge of ``clk``
reg_wdata           in         16     write data
reg_rdata           out        16     register at ``reg_addr`` of the previous cycle
bc_valid            in         1      one-cycle strobe of a back-channel message
bc_r_pre            in         16     the far end's correlation r(−1), signed Q7.8, and likewise
bc_r_main           in         16     r(0)
bc_r_post           in         16     r(+1)
bc_mean_error       in         16     mean \|e\| over the block
bc_level            in         8      far end's level g in 2 mV steps, rounded from the 1/16 LSB level that its error is formed on
bc_sequence         in         4      far end's block number
state               out        3      sequencer state
bias_timeout        out        1      BIAS_WAIT timed out, also in FLAGS
dcc_timeout         out        1      DCC_TRIM or DCC_LOCK timed out
iq_timeout          out        1      IQ_TRIM timed out
ffe_timeout         out        1      FFE_TRAIN timed out
bc_stuck            out        1      back channel stuck, or the liveness check failed
==================  =========  =====  ================================================================

The back channel delivers one message for each far-end block of 1024 bits. A message is new when its sequence number is 1 to 11 ahead of the last one taken, modulo 16, so a late repeat is ignored and up to 10 lost messages in a row are bridged. The logic page gives each field's format.

Registers
---------

The registers sit on a simple synchronous bus on ``clk``. A write takes effect at the edge that sees ``reg_write``, and ``reg_rdata`` shows the register addressed in the previous cycle. The ones that bring-up uses are below, and the logic page lists every register with its bits.

=======  ====================  ========  ===================================================================
Address  Name                  Reset     Use
=======  ====================  ========  ===================================================================
0x00     CONTROL               0x000f    ``run`` (bit 0), ``bias_ready``, ``dcc_track``, payload, checker,
                                         ``pam4`` (bit 6, 0 on this NRZ slice)
0x01     OVERRIDE              0         manual FFE, DCC, I/Q codes and trims
0x02     STEP_SHIFT            3         LMS step 2^−s units per error LSB
0x0a     FFE_TIMEOUT           4096      FFE_TRAIN time-out in blocks
0x0e     BC_LATENCY            4         the back channel's latency D in blocks
0x13     LEVEL_FLOOR           8         smallest far-end level for convergence, 2 mV steps
0x18     MANUAL_PRE            0         pre code under override
0x19     MANUAL_MAIN           120       main code under override
0x1a     MANUAL_POST           0         post code under override
0x40     STATE                 0         sequencer state
0x41     FLAGS                 0         time-outs, ``bc_stuck``, failed liveness check, ``bias_enable``
0x42     CODE_PRE              0         pre code in use
0x43     CODE_MAIN             120       main code in use
0x44     CODE_POST             0         post code in use
0x45     CODE_NULL             8         null code in use
0x55     PRBS_ERRORS           0         checker's bit errors, any write clears
0x56     PRBS_LOCK             0         checker locked
=======  ====================  ========  ===================================================================

Bring-up
--------

After ``rst_n`` is released the sequencer walks through its states by itself, as long as ``run`` (CONTROL bit 0, set at reset) stays set. Each state has a time-out, and a time-out sets its flag and ends in FAIL with every code held.

==========  ====  ===========================================================  ==================  ==============
State       Code  Leaves when                                                  Time-out, default   Flag
==========  ====  ===========================================================  ==================  ==============
RESET       0     16 cycles have passed and ``run`` is set                     none
BIAS_WAIT   1     BIAS_WAIT cycles have passed and ``bias_ready`` is set       1024 cycles         bias_timeout
DCC_TRIM    2     the three comparator trims are found                         2048 cycles         dcc_timeout
DCC_LOCK    3     both duty-cycle codes are found and tracked                  4096 cycles         dcc_timeout
IQ_TRIM     4     the I/Q skew code is found                                   2048 cycles         iq_timeout
FFE_TRAIN   5     the taps have converged and the back channel answered        4096 blocks         ffe_timeout
DATA        6     never, the loop goes on tracking
FAIL        7     never
==========  ====  ===========================================================  ==================  ==============

At the defaults the slice reaches FFE_TRAIN 3.9 µs after reset. FFE_TRAIN then needs at least 64 updates, and at the three corners the design channel took 89 to 218 blocks (at most 9 µs) with the back channel 4 blocks late. A back channel that stops (no new sequence number for 3 windows of 4 blocks), whose payload stays the same bit for bit across 16 changes of the codes, or that stops answering a deliberate step of the post tap sets ``bc_stuck`` and ends in FAIL. A channel beyond the FFE's reach, or one whose far end sees no signal, times out with ``ffe_timeout``. To run again, clear ``run`` and set it: the sequencer returns to RESET and clears the flags and the loops.

The host should read STATE until it shows DATA (6) or FAIL (7), and on FAIL read FLAGS. A host that loops received words back to ``data_in`` can use the PRBS checker (CONTROL payload PRBS7 or PRBS31, then PRBS_LOCK and PRBS_ERRORS).

Performance
-----------

Every figure in these tables comes from the sign-off run in CI of commit c018f94 (``.ci/run`` in a fresh clone), except the eye width at 10^−12, which comes from the model's bathtub on that run's lane pulses and codes. Limits are the specification's, and the energy limit holds at tt. The far end samples where a bang-bang receiver locks, the median of the waveform's zero crossings plus half a UI, found without the bits, and the eye width is the span of phases at which every one lies at least 15 mV above 0 V and every zero 15 mV below. The energy counts every block of the slice on the IP supply, the logic's output register and the clock path's balance loads included. It leaves out the rest of the logic (4.90 mW at the flow's slow corner and 7.81 mW at its fast one, 0.20 and 0.31 pJ/bit, from the flow's power report), the 50 µA reference current and the bench's clock sources. The clock bench carries 20 mV sigma of threshold offset on every device of the clock path and its detectors.

=====================================================  ======================  ============  ============  ============  ==========================
Figure                                                 Limit                   tt            ss            ff            Source, run
=====================================================  ======================  ============  ============  ============  ==========================
PRBS7 bit errors at the far end, 127 bits              0                       0             0             0             schematic, lane
Far-end eye height at the sampling phase               at least 30 mV          85.6 mV       74.8 mV       97.6 mV       schematic, lane
Far-end eye width at ±15 mV                            at least 0.4 UI         0.655 UI      0.610 UI      0.692 UI      schematic, lane
Far-end eye width at zero height                                               0.899 UI      0.894 UI      0.898 UI      schematic, lane
Energy, every block of the slice                       at most 1.4 pJ/bit      0.389 pJ/bit  0.313 pJ/bit  0.508 pJ/bit  schematic, lane
Main-tap-only swing at the pads into 100 Ω             at least 0.35 Vppd      0.433 Vppd    0.385 Vppd    0.486 Vppd    schematic, driver
Post-cursor de-emphasis range                          at least 8 dB           11.1 dB       10.6 dB       11.4 dB       schematic, driver
Driver supply current, main-only                                               9.02 mA       7.48 mA       11.34 mA      schematic, driver
Output common mode, driver bench at main 128                                   0.474 V       0.440 V       0.507 V       schematic, driver
Output common mode in the lane, less the bench's       within 10 mV            −3.6 mV       −4.2 mV       −3.7 mV       schematic, lane
Supply rejection, 100 MHz and 1 GHz, worse of the two  at least 20 dB          22.3 dB       20.2 dB       22.8 dB       schematic, driver
Duty-cycle error after correction, worst of 16 seeds   at most 2 %                           0.71 %                      schematic, clock
I/Q skew after correction, worst of 16 seeds           3 ps                                  0.54 ps                     schematic, clock
Trained codes pre/main/post/null                                               5/86/30/7     6/86/33/3     4/86/28/10    RTL on the model
Blocks of training to DATA, D = 4                      at most 4096            89            154           218           RTL on the model
Onset over the bound, D = 0                            0.9 to 1.1              1.069         1.069         1.060         model
Onset over the bound, D = 1                            0.9 to 1.1              0.998         0.998         0.998         model
Onset over the bound, D = 4                            0.9 to 1.1              0.998         0.998         0.998         model
Model eye height over the transistors'                 0.8 to 1.2              0.981         0.994         0.974         model, lane
Model eye height less the transistors'                 at most 3 mV            −1.58 mV      −0.48 mV      −2.51 mV      model, lane
AMI eye height over the transistors'                   0.8 to 1.2              0.935         0.885         0.937         AMI, lane
Eye width at 10^−12, estimate                                                  0.650 UI      0.630 UI      0.670 UI      model bathtub
Channel loss at 12.5 GHz, pads included                14.0 to 14.5 dB         14.25 dB                                  channel model
=====================================================  ======================  ============  ============  ============  ==========================

The eye width at 10^−12 is an estimate from the model's bathtub below, on the lane runs' pulses and codes, with 1 mV rms of Gaussian noise at the far end's sampler and 0.5 ps rms of Gaussian random jitter on its phase. Those are assumptions about the receiver, not measurements. The lane itself has no noise and no jitter.

Two crossings that the specification's ranges allow, outside the locked corners, once made a block miss its target, and after the mends they are held as rows of their own in every sign-off run (the page on crossed corners has every block at four crossings). The off-side share, the gate swing and the two tail margins are the Tunvik architecture's targets, the DAC current the design review's, and the trim reach is the detector page's. At that crossing the supply rejection is 15.2 dB, under the 20 dB held at the locked corners, and with fast transistors and high R and C the mux's RC is 10.84 ps against 10 ps. Both stand in the project's pending list.

=====================================================  ======================  ==================  ==========================
Figure                                                 Limit                   Value               Source, run
=====================================================  ======================  ==================  ==========================
Main-tap-only swing, ss with rfac = cfac = 0.8         at least 0.35 Vppd      0.461 Vppd          schematic, driver
Post-cursor de-emphasis range, the same                at least 8 dB           10.70 dB            schematic, driver
Off-side share of the tail current, the same           at most 4 %             3.10 %              schematic, driver
Mux swing at the unit's gates, the same                at least 0.45 Vppd      0.520 Vppd          schematic, driver
Tail DAC's upper device VDS − VDSAT, the same          at least 25 mV          35.6 mV             schematic, driver
Tail DAC current against design, the same              within ±5 %             −0.19 %             schematic, driver
Mux tail's VDS − VDSAT, the same                       at least 0 mV           13.7 mV             schematic, driver
Comparator trim reach over offset sigma, ss at −20 °C  at least 3.5            3.54                schematic, comparator
=====================================================  ======================  ==================  ==========================

The logic closes timing in its routed layout at both corners of the kit's libraries with a 5 % derate:

======================================  ======================  ==================  ==========================
Figure                                  Limit                   Value               Source, run
======================================  ======================  ==================  ==========================
Routing and DRC violations              0                       0                   routed layout, flow
Setup slack, slow and fast corners      at least 0              +20.2, +351.0 ps    extracted layout, flow
Hold slack, slow and fast corners       at least 0              +53.7, +18.1 ps     extracted layout, flow
Derate, early and late                  at least 5 %            5 %                 flow's constraints
Cells and core area                                             12733, 3414 µm²     routed layout, flow
======================================  ======================  ==================  ==========================

The slow and fast corners of the flow are the kit's WC and BC libraries (0.63 V at 100 °C and 0.77 V at 25 °C), at 781.25 MHz for the control logic and 1.5625 GHz for the gearbox's output register. The flow assumes that the back channel's message comes from a register on ``clk`` beside the block, which leaves the FFE update most of the cycle. The block uses regular threshold cells, with low threshold ones on 14.2 % of its logic cells and no super-low threshold cell, and the flow's power report gives 4.90 mW at the slow corner (32.9 µW of it leakage, at 100 °C) and 7.81 mW at the fast one (1.8 µW of leakage).


Output
------

These are the views of the driver at its pads that a TX datasheet gives. The output bench holds the driver part as the lane runs it (``txbias``, the three muxes and ``txdrv`` on the IP supply, 128 units in the tail DACs) with the 200 fF·cfac pads and 100 Ω across them, no path to ground. Its figures come from the output bench in the sign-off run in CI of commit c018f94, schematic, and ``signoff sim signoff/tunvik.toml output --corner CORNER`` gave the same before it. The supply rejection comes from the driver bench and the near end's jitter from the lane bench in the same run, schematic. The output page describes how each figure is taken.

=====================================================  ======================  ============  ============  ============  ==========================
Figure                                                 Limit                   tt            ss            ff            Source, run
=====================================================  ======================  ============  ============  ============  ==========================
Differential return loss at 3.125 GHz, 100 Ω ref.                              16.1 dB       16.0 dB       12.6 dB       schematic, output
Differential return loss at 6.25 GHz                                           11.5 dB       10.4 dB       10.8 dB       schematic, output
Differential return loss at 12.5 GHz                                           6.8 dB        5.6 dB        7.6 dB        schematic, output
Differential output impedance at 100 MHz                                       83.6 Ω        99.9 Ω        65.0 Ω        schematic, output
Output common mode, main 128 into 100 Ω                                        0.474 V       0.440 V       0.507 V       schematic, output
Rise, 20 to 80 %, main only at the pads                                        10.95 ps      14.29 ps      8.41 ps       schematic, output
Fall, 20 to 80 %, main only at the pads                                        10.95 ps      14.28 ps      8.41 ps       schematic, output
Main DAC, worst \|DNL\|, codes 0 to 128                at most 0.5 LSB         0.056 LSB     0.076 LSB     0.064 LSB     schematic, output
Main DAC, worst \|INL\|, end-point fit                                         0.79 LSB      1.62 LSB      0.69 LSB      schematic, output
Post DAC, worst \|DNL\|, codes 0 to 63                 at most 0.5 LSB         0.048 LSB     0.074 LSB     0.040 LSB     schematic, output
Post DAC, worst \|INL\|, end-point fit                                         0.60 LSB      0.98 LSB      0.49 LSB      schematic, output
Supply rejection, 100 MHz and 1 GHz, worse of the two  at least 20 dB          22.27 dB      20.24 dB      22.80 dB      schematic, driver
Near-end deterministic jitter, peak to peak                                    3.22 ps       4.11 ps       2.55 ps       schematic, lane
Near-end duty-cycle distortion                                                 0.10 ps       0.12 ps       0.10 ps       schematic, lane
Near-end even-odd jitter                                                       −0.22 ps      −0.15 ps      −0.13 ps      schematic, lane
=====================================================  ======================  ============  ============  ============  ==========================

The DNL limits are our own rows: a step within half a unit of the mean keeps each DAC monotonic with margin. Each DAC code is taken as a lab would, the output with the tap's streams high less that with them low, over two, with the total held at 128 units. The INL is a smooth compression of the output as the swing grows, not a step. The return loss at high frequency is set mostly by the pad, and the specification sets no limit on it, on the impedance or on the edges. The near-end jitter comes from the zero crossings of the lane's own near-end waveform over its 127 compared bits, with the trained FFE codes, so its deterministic jitter holds the FFE's own shaping of the edges as well as the windows' timing. The duty distortion is the mean rising-edge offset less the mean falling one, and the even-odd jitter the mean offset at even boundaries less odd ones, fitted together with the UI grid. We give no random jitter, because ngspice's devices add no noise in a transient.


Plots
-----

.. image:: plots/channel_loss.png

The design channel's loss, pads included (channel model, channel bench at tt).

.. image:: plots/eye_tt.png
.. image:: plots/eye_ss.png
.. image:: plots/eye_ff.png

Far-end eyes at tt, ss and ff with the trained codes (schematic, the lane bench of the run named above).

.. image:: plots/bathtub.png

The model's bathtub at the three corners, from the lane runs' pulses and codes (``python3 -m tunvik.bathtub``), with 1 mV rms of noise and 0.5 ps rms of random jitter at the far end's sampler, both assumed. The rates are estimates, and the eye widths at 10^−12 are 0.650, 0.630 and 0.670 UI at tt, ss and ff.

.. image:: plots/training_trace.png

The taps' training on the link model at D = 4 on the nominal channel (RTL on the model, ``make logic``).

.. image:: plots/flow_routed.png

The logic's routed block (flow, ``make flow``).

IBIS and AMI views
------------------

``ibis/tunvik.ibs`` describes ``txp`` and ``txn`` as one output model, ``tunvik_tx``, paired by ``[Diff Pin]``, with the typ, min and max columns taken from ngspice runs of the driver at tt, ss and ff (schematic). The channel model holds the pads and the package, so ``C_comp`` is the die's own capacitance and the package values are zero. The IBIS page has the tables and their figures.

The FFE's IBIS-AMI model is ``ami/tunvik_tx.ami`` with the library that ``make ami`` builds from ``ami/tunvik_tx.cpp``. Its parameters are the codes pre (0 to 16), main (80 to 128) and post (0 to 48), with pre at most 48 − post, and the taps are −pre/128, main/128 and −post/128 of the main-only swing, one bit apart. Both ``AMI_Init`` and ``AMI_GetWave`` are provided. The AMI run and the link model are estimates: both superpose linear pulses with no noise and no jitter, and the AMI run gives every tap the same pulse. The AMI page has the details.

Limitations
-----------

Every figure is pre-layout. Only the logic has a layout. The lane compares 127 bits of PRBS7, a short run, so 0 errors says only that no bit of that run was wrong, and ngspice's devices add no noise in a transient. The bit error rates of the bathtub are estimates from assumed noise and jitter. The figures that the project still misses are listed in its pending list and in the README.
