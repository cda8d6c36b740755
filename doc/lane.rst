Lane bench
==========

The lane bench runs the whole transmitter slice on transistors at one corner, from the bench's clocks and the flops' words to the far-end termination, and compares the bits that arrive with those sent. It is the ``lane`` command bench of ``signoff/tunvik.toml`` (``python3 -m tunvik.bench lane``). Its script first does what the model bench does at the corner (``tunvik/model_bench.py``, see the model's page): it measures the taps' pulse responses on a block deck of the driver part alone (``tunvik/pulses.py``, also the ``pulse`` bench), builds the link model from them and trains the RTL on it. It then runs the whole lane (``tunvik/lane.py``) with the codes that the RTL found and the payload words that the RTL's gearbox put out, and compares the transistor eye with the model's.

Every run is a plain ngspice deck under ``benches/``. The script writes only the run's stimulus and parameters into a run folder of its own, runs the deck there, and measures what it writes.

The decks
---------

=====================  ==============================================================================================
Deck                   Circuit
=====================  ==============================================================================================
``benches/lane.sp``    the whole lane: bench clocks, ``clkin``, two ``iqtrim`` and two ``dcc`` at their trained codes,
                       ``clkbuf``, the two ``dcdet`` and ``qdet`` without their comparators, ``clkdiv``, the 16
                       kit flops of the logic's output register, ``ser16``, ``retime``, the three ``cmlmux4`` (pre,
                       main, post with ``units`` 16, 128, 48), ``txbias``, ``txdrv``, the channel and 100 Ω
``benches/pulse.sp``   the driver part: the three ``cmlmux4``, ``txbias``, ``txdrv``, the channel and 100 Ω, with the
                       streams and phases from CMOS bench drivers
=====================  ==============================================================================================

The lane places the clock path's blocks through copies in ``seed.spice``, which the script writes into each run folder. Normally each copy only places its cell, and the detectors' copies leave out their comparators, which behind the 110 kΩ of the RC load nothing that the lane measures. With ``TUNVIK_CLOCK_SEED`` set to a seed's record from the clock bench, both ``iqtrim``, both ``dcc`` and ``clkbuf`` carry that seed's device offsets, and the clock path runs at that seed's codes and trims (``make lane-worst-seed``, design review R9). Without a record the clock path has no offsets and runs at the codes that its own loops train (see the clock path's codes below).

Both decks include three files by bare name, which the script writes into each run folder.

=====================  ==============================================================================================
File                   Contents
=====================  ==============================================================================================
``corner.spice``       an ``.include`` of the corner header that signoff hands the bench, and ``wire`` when the header
                       lacks it
``cells.spice``        an ``.include`` of the cells' netlist (the copy with its tiny resistors raised, see the note on
                       the kit flop) and of the levels above the cells that the lane needs from ``circuits/``
                       (``retime``, ``ser16``, ``clkdiv``)
``stimulus.spice``     the codes as static sources, the flop words or the streams and phases as PWL sources, the
                       ``.ic`` lines of the run's start, and ``stop``, ``max_step`` and ``start_from_zero`` as
                       ``.csparam`` values for the deck's control block
=====================  ==============================================================================================

ngspice 45 looks for a relative ``.include`` first in its working folder, then in the folders of ``sourcepath``, and only then in the folder of the file that holds the ``.include``. The decks therefore run from the run folder, where the three files are, while the deck itself stays in ``benches/``. Started from any other folder, a deck finds no stimulus and ngspice stops with an error.

In the lane deck every block of the slice runs from one supply source (``Vip``): the clock path with its two balance loads on ``ib`` and ``qb``, the detectors, the divider, the logic's 16 output-register flops and the flop that stands for ``ck781``'s load, the serialiser, the retime, the muxes, the bias and the driver. The other source (``Vbench``) feeds only the 50 µA reference current, and the bench's clocks, reset and flop words are ideal sources behind their resistors. So the energy counts the whole slice and leaves out the rest of the logic, the reference current and the bench's clock sources, and since the channel has no DC path to ground, no leak. ``tests/test_lane.py`` holds the deck to this: no instance but ``Vbench`` and ``Iref`` takes ``vddb``. Every net that a bench adds carries ``{0.15f*wire*cfac}``.

=============================  ==============================================================================
Lane source                    Form
=============================  ==============================================================================
clock pins                     ``pulse(0 {vdd} T0 15p 15p 65p 160p)`` and its complement, T0 of 0 and 40 ps,
                               each pin through 50 Ω
divider reset                  ``rstn`` low, released at 200 ps with a 15 ps edge, through 50 Ω
flop words                     rail to rail, 20 ps edges, through 100 Ω, changing 320 ps before the ``ck1g5``
                               rising edge that takes them, each D the complement of its bit since the flop
                               gives QN
``dcc`` codes, txdrv codes     static sources at vdd or 0
IREF                           50 µA/rfac from a bench current source into ``txbias``
``ib``, ``qb`` of ``clkin``    a copy of an ``iqtrim`` each at code 0, as the clock path asks, and behind
                               each copy a ``dcc`` input split (``dccinput``, its inverter and pass gate into
                               the gates of the two cores' first inverters), which is what a trim drives
``ck781``                      the clock pin of one kit flop, for the logic's first register
=============================  ==============================================================================

In the pulse deck each stream comes from a two-stage buffer sized as the retime flop's output stage for that tap (``drive`` 14, 28 and 20 for pre, main and post) and carries the lane's 2 fF stream load. Each phase comes from an inverter pair with the output stage of a ``clkbuf`` spine driver (28 and 30 SLVT fins), and carries the spine's 4 fF and 8 fF for the retime flops' and ``clkdiv``'s clock pins. Phase ``pj`` rises at 40 + 40·j ps, and a leg's streams change 15 ps after the rising edge of the phase before its window, two UI before the window opens, as in the lane.

Running it
----------

A lane run has six steps, and each stops with an error when ngspice fails, stops short or prints a singular matrix that gmin or source stepping does not then clear. The decks use the KLU solver. The whole-lane runs take a maximum step of 2 ps at tt and ss and 1 ps at ff, and the pulse runs 1 ps (see the run time below).

#. Pulses. The pulse deck runs three times, one tap on at a time (pre 16, main 80 or post 48 units, the others at 0 and null taking the rest up to its 63 units). Each run starts from ngspice's own operating point with the streams at zero and the first phase levels held, starts the phases at 40 ps, and sends a lone one at bit 20. The response is the far-end waveform less the last quarter-rate cycle of settled zeros before the pulse, extended, and the cycle before that must match it to within 2 % of the pulse. Each response is divided by its code.
#. Clock path. Beside the pulse runs, the script runs the clock bench's steps on a clock path with no offsets: the comparators' trim search, the corrector and I/Q curves, ``dcc_loop`` in Icarus and the verifying run at the final codes (``tunvik.clock_bench.run_seed`` at sigma 0, folder ``clock_trained``). Every later whole-lane run holds those codes. With ``TUNVIK_CLOCK_SEED`` the seed's record gives the codes instead, and ``TUNVIK_CLOCK_MIDDLE=1`` holds both correctors at 32 and q at 16, as the lane did before.
#. Settle. Then, still beside the pulse runs and the training, the lane runs once from zero volts for twelve clock cycles, sending zeros, until the zeros have passed every stage, and we keep the voltage of every logic node at the end. Its analog nodes (bias, muxes and driver) start from the driver part's own held operating point at the settle run's codes (run ``settle_op``), since the hold capacitors on ``vbn`` would take hundreds of nanoseconds to charge from zero through the replica, and at tt and ff the driver still sent ones at the settle run's end when they did (see the failure note on the settle run's bias). The same run shows where the divider puts the rising edges of ``ck1g5`` after the reset. The first of them takes word 0, and every word changes half a ``ck1g5`` period before its edge.
#. Training. Beside the settle run too, once the pulses are in, the RTL trains on the corner's link model in Icarus with the back channel 4 blocks late, reaches DATA, tracks for 16 blocks and then records 48 cycles of its payload (PRBS7), which the script checks against the PRBS7 recurrence before it goes on (R14). The far end samples at the largest sample of the main tap's pulse and takes whole UIs from there.
#. Driver's operating point. With the trained codes the pulse deck finds the driver part's operating point, with the streams at zero and the phases held where the settle run left them, and holds it for 5 ns to check that it moves by less than 0.1 mV. The hold's last nanosecond also gives the driver's output common mode and the main DAC's headroom (see the operating point below).
#. PRBS. With those codes the flops send the recorded words: 32 bits of preamble, the 127 compared bits, which are one whole period of PRBS7 from wherever the recording began, and the rest as flush until the last bit has reached the far end. The run starts from the settle run's logic, the muxes' window gates among it, and from the driver part's operating point for the tails, outputs, bias and driver. The channel's nodes are left to ngspice's initial solution. The run checks its own ``ck1g5`` against the settle run's edges (within 32 ps) and that no word changes within a quarter period of an edge.

The flops and latches give ngspice no operating point of their own, and a start from zero volts knocks the bias for nanoseconds, which is why the PRBS run starts from held voltages. The failure notes on the start-up, the kit flop, the singular matrix and the ff start give the reasons. ``TUNVIK_LANE_JOBS`` sets how many ngspice runs go side by side (4 by default, the settle run beside the three pulse runs), and ``TUNVIK_LANE_STEP`` the whole-lane runs' maximum step. Every ngspice run writes a line to the bench's log as it starts and another with its CPU seconds as it ends, and ``make lane`` prints them as they come (``tunvik/follow.py`` reads the log that signoff keeps in the run folder).

The PRBS run writes ``v(farp,farn)``, ``v(txp,txn)``, ``v(ck1g5)`` and the IP supply's current. The script measures the far-end eye with ``tunvik.eye`` and the energy, and draws ``eye.png`` (the far-end eye folded over 2 UI with the sampling phase in the middle and the ±15 mV box over the width) into the run folder, and into ``$TUNVIK_PLOT_DIR`` as ``lane_eye_CORNER.png`` when that is set.

Running a deck by hand
----------------------

Each run has its own folder under the bench's folder: ``pulse_pre``, ``pulse_main`` and ``pulse_post``, ``clock_trained``, ``settle``, ``driver_op`` and ``prbs``. After ``signoff sim signoff/tunvik.toml lane --corner tt --out build/sim/NAME``, the settle run, for example, reruns with

.. code-block:: sh

   cd build/sim/NAME/spec/lane/tt/settle
   SPICE_USERINIT_DIR=../../../../spice ngspice -b ../../../../../../../benches/lane.sp

``SPICE_USERINIT_DIR`` names the folder of signoff's start-up file, which loads the BSIM-CMG model and sets one thread, and an absolute path to the deck serves as well. The run writes ``lane.txt`` (or ``driver.txt`` and ``point.txt`` for the pulse deck) and ``state.ic``, the node voltages at its end. To try a change, edit ``stimulus.spice`` in that folder: the stop time and step are its ``.csparam`` lines.

To see how a run rings, we run a copy of the deck in the folder with ``.save all`` in place of its ``.save`` line and ``write ringing.raw all`` after its ``wrdata``. ``python3 -m tunvik.ringing ringing.raw`` then lists the 20 nodes with the largest zigzag from 5 ps on, three steps in a row with alternating signs, and each one's largest reversal, the swing that the next point turns back. Named nodes after the file name are listed instead. A whole PRBS run at 1 ps writes a raw file of about 1 GB.

For other benches
-----------------

``tunvik.pulses.measure(header, netlist, folder)`` runs the three pulse runs and returns a ``Pulses``.

======================================  ========================================================================
Member                                  Meaning
======================================  ========================================================================
``time``                                seconds, a uniform grid of 0.25 ps from the start of the runs
``waves``                               tap → far-end differential volts per unit of code, baseline removed, zero
                                        before the settled field's last cycle
``peak``                                the far end's sampling instant, the largest sample of the main pulse
``unit_interval``                       40 ps
``cursors(tap, first=-2, last=20)``     samples at ``peak`` + k UI, volts per unit
``matrix(first=-1, last=8)``            the cursors of every tap, as ``tunvik.zf`` takes them
``cpu_seconds``, ``runs``               CPU of the three runs, in all and by run
======================================  ========================================================================

The pre and post pairs are wired inverted, so their responses come out negative on a normal channel, as ``tunvik.zf`` expects. ``measure`` fails when the zeros before the lone one still move, when a tap's pulse is missing or positive against the main one, when a pulse still moves in the run's last cycle, or when the runs end before cursor +20.

``tunvik.lane.run(header, netlist, folder, codes=None, words=None, pulses=None, prepare=None)`` runs the lane. ``prepare(netlist, folder, jobs)``, when given, runs beside the settle run and returns the pulses, codes and words, which is how the lane bench trains the RTL first. ``codes`` is a ``tunvik.zf.Codes``, and without it and without ``prepare`` the lane takes the zero-forcing codes of the block deck's pulses (``tunvik.zf`` nulls cursors −1 and +1 with pre + main + post = 122 and clamps as the logic does), which serves design work by hand (``pulses`` can hand in a ``Pulses`` already measured). ``words`` are the 16-bit flop words, ``d[0]`` sent first, and must hold the 32 preamble bits, the 127 compared bits and the flush to the run's end. The result holds the eye (``tunvik.eye.Eye``, see the sampling phase below), the energy, the codes, the pulses, the cursors that the codes give on them, the PRBS run's far-end and near-end waveforms with their time, every bit sent (preamble, compared bits and flush), the words, the first ``ck1g5`` capture edge and the CPU seconds of each run.

Figures
-------

=============================  ============================================================================================
Figure                         Definition
=============================  ============================================================================================
``bit_errors``                 bits of the 127 whose far-end sample at the sampling phase has the wrong sign against 0 V
``bits_compared``              bits compared, all of the PRBS part
``eye_height_mv``              at the sampling phase, the lowest sample of the sent ones less the highest sample of the
                               sent zeros, over the 127 bits
``eye_width_ui``               the span of phases around the sampling phase where every one lies at least 15 mV above
                               0 V and every zero at least 15 mV below, 0 when that fails at the sampling phase
``eye_width_zero_ui``          the span of phases around the sampling phase where the height stays above zero
``energy_pj_per_bit``          the IP supply's mean power over 112 UI (seven ``ck1g5`` periods) from the first PRBS bit at
                               the driver's output, divided by 25 Gb/s
``code_*``                     the codes of the PRBS run
``sampling_phase_ui``          the sampling phase that the far end's crossings give, in UI after the start of bit 0's UI
                               as the correlation found it
``eye_height_best_mv``         the largest height at any phase, which a receiver could find only with the bits, for
                               comparison
``latency_ui``                 from the ``ck1g5`` edge that takes word 0 to the start of bit 0's UI at the far end
``common_mode_v``              the driver's output common mode, (v(txp) + v(txn))/2, at the driver part's held operating
                               point with the PRBS run's codes, the mean over the hold's last nanosecond
``tail_headroom_mv``           at the same point, the smallest VDS − VDSAT of the main DAC's upper devices that the main
                               code turns on
``pulse_TAP_CURSOR_uv``        each tap's far-end pulse per unit of code at cursors −1, 0 and +1, in µV, from the block deck
``cursor_CURSOR_mv``           the far-end cursors that the codes give on those pulses, −1 to +8, in mV
``training_blocks``            blocks from the start of FFE_TRAIN to DATA in the corner's training
``model_eye_height_mv``        the link model's eye at the same codes and bits, by the same measurement
``model_eye_width_ui``         its width at ±15 mV, with its own sampling phase
``model_eye_width_zero_ui``    its width at zero height
``model_eye_ratio``            the model's eye height over the transistors'
``near_dj_ps``                 peak-to-peak spread of the near end's zero crossings about the UI grid fitted to them
``near_dcd_ps``                rising crossings' offset less falling crossings', fitted with the even-odd term
``near_even_odd_ps``           offset of crossings at even UI boundaries less odd ones, fitted with the duty term
``cpu_RUN_s``                  the CPU seconds of each run, the training's included
``cpu_minutes``                the CPU time of all the runs
=============================  ============================================================================================

The sampling phase and the widths
---------------------------------

A receiver does not know the bits, so the eye is read where a receiver would sample it (Tunvik design review, section Review of the built lane, R27). ``tunvik.eye.measure`` takes the phase from the waveform alone, as a bang-bang (Alexander) detector locks: its edge sampler settles where as many zero crossings fall before it as after, the median crossing, and the data sampler sits half a UI later. We chose the crossings over the main pulse's peak carried through the lane's latency because they need nothing but the far-end waveform, so the transistor lane, the link model and the AMI run all get their phase the same way. The median is taken on a circle of one UI, unwrapped about the crossings' circular mean, so that a cluster of crossings split by a UI boundary stays one cluster.

The bits still tell us which UI is bit 0, as a PRBS checker would lock. The waveform is first aligned to the sent NRZ by correlation (a normalised correlation of at least 0.5 is needed), and of the two sampling instants within a UI of the middle of its bit 0 we keep the one with fewer errors. The errors are then counted by sign against 0 V at that phase, and the height there is the lowest one less the highest zero.

From the sampling phase we walk a grid of 1/256 UI each way, over three UI, to find two widths. The width, which the specification's eye_width row judges, is the span where every one stays at least 15 mV above 0 V and every zero at least 15 mV below, a receiver sensitivity of ±15 mV, which the specification's 30 mV height implies. It is 0 when the eye is shut at ±15 mV at the sampling phase itself. The width at zero height is the span where the lowest one stays above the highest zero, the figure that the lane printed before. It floats with the eye, so it does not see an offset, while the ±15 mV width does. The largest height at any phase is kept as ``eye_height_best_mv`` for comparison only.

The measurement raises an error on a missing, empty, non-monotonic, non-finite or too short waveform, on bits that are not 0 and 1, on bits that cannot be aligned, and on a waveform that never crosses 0 V, where no detector could lock. ``tests/test_eye.py`` holds its known answers: trapezoid NRZ whose ones reach +15 mV a known time after each crossing, edges that leave slowly and arrive fast (and the reverse) so that the tallest phase is not the detector's, an eye 15 mV off centre in both directions whose narrow side sets the width, an eye of 24 mV that is open at zero height and shut at ±15 mV, and the pulse with a fast leading edge and slow trailing edge (open from 0.25 to 1.1 UI at zero height and from 0.3125 to 1.025 UI at ±15 mV) with the same pulse reversed in time.

What it changed
~~~~~~~~~~~~~~~

We measured three saved PRBS waveforms of the present circuits (schematic) with the new ``tunvik.eye`` on branch eye, commit 5815db3: the lane runs at tt and ss whose figures equal those of the CI run of commit 816e909 to the digits shown, and the ss lane with the worst clock seed's offsets (``make lane-worst-seed``), whose old figures the README quotes for R9. Then one lane ran on the branch, ``TUNVIK_LANE_JOBS=1 signoff sim signoff/tunvik.toml lane --corner tt --at wire=1 --out build/sim/eye-lane-tt`` at commit 5815db3 (9.8 CPU minutes), and printed the tt figures below end to end. Its waveform matched the saved tt run's to every digit printed.

==================  ===========  ==========  ========  ===========  ===========  ==========  ======
Run                 Old height,  Old width,  Sampling  Height at    Width at     Width at    Errors
                    best phase   zero        phase     sampling     ±15 mV       zero
                                 height                phase                     height
==================  ===========  ==========  ========  ===========  ===========  ==========  ======
tt, lane            89.10 mV     0.898 UI    0.498 UI  85.93 mV     0.653 UI     0.898 UI    0
ss, lane            71.81 mV     0.856 UI    0.476 UI  70.14 mV     0.583 UI     0.856 UI    0
ss, worst seed      78.02 mV     0.869 UI    0.472 UI  76.23 mV     0.591 UI     0.869 UI    0
tt, link model      89.47 mV     0.896 UI    0.494 UI  85.89 mV     0.663 UI     0.896 UI    0
ss, link model      77.24 mV     0.893 UI    0.480 UI  75.95 mV     0.620 UI     0.893 UI    0
tt, AMI run                      0.905 UI              81.94 mV     0.641 UI     0.903 UI
==================  ===========  ==========  ========  ===========  ===========  ==========  ======

The receiver samples 0.02 to 0.06 UI earlier than the tallest phase, where the eye is 1.7 to 3.2 mV lower, and the ±15 mV width is 0.25 to 0.28 UI narrower than the width at zero height, with 0.18 to 0.25 UI to spare over the specification's 0.4 UI. The model's eye over the transistors' reads 0.9995 at tt and 1.083 at ss (1.004 and 1.076 before), and 0.996 against the worst seed's lane. The AMI row comes from the lane run on the branch alone (its old height was 87.56 mV, and 0.953 of the transistor eye now against 0.983 before). The design review quotes 0.555 UI at ±15 mV for the ss eye of its time. We did not find that waveform, and on the two ss waveforms here the ±15 mV width is 0.583 and 0.591 UI (0.593 and 0.606 UI where a 30 mV height floats about the eye's own middle, since the ones and the zeros do not reach 15 mV at mirrored phases).

Near-end jitter
---------------

The lane also reads the deterministic jitter of its own near-end waveform, v(txp,txn), over the 127 compared bits (``tunvik/jitter.py``). Every transition between two compared bits must cross 0 V once, in its own direction, within half a UI of its boundary, and a boundary between equal bits must not cross at all, or the measurement fails. We fit a UI grid of 40 ps to the crossings together with a duty term (rising against falling) and an even-odd term (even against odd boundaries, bit 0 being the first bit that the flops send). We fit the three together because a PRBS7 window does not put its rising edges on even and odd boundaries equally, and plain differences of means would then mix the two: in a test, 2 ps of planted duty distortion read as 0.6 ps of even-odd. The figures are the crossings' peak-to-peak spread about the grid, the duty term and the even-odd term, a positive one meaning rising (even) crossings come late.

On the same waveforms the near end reads as follows (64 crossings each).

==================  ===========  ===========  ===========
Run                 near_dj_ps   near_dcd_ps  near_even
                                              _odd_ps
==================  ===========  ===========  ===========
tt, lane            3.55         −0.06        0.24
ss, lane            5.64         −0.20        0.38
ss, worst seed      4.53         0.06         −0.59
==================  ===========  ===========  ===========

We have not split the spread by cause. The duty and even-odd terms stay under 0.6 ps, even with the worst seed's clock offsets, so most of it depends on the pattern.

Random jitter is not given. ngspice's transient devices are silent, so a simulated lane has none, and its crossings move only with the pattern and the clock path's static errors. ``tests/test_jitter.py`` plants duty and even-odd offsets of both signs, alone and together, and one late or early crossing, and checks that a glitch through 0 V, a bit that was not sent, an inverted waveform and garbled inputs raise.

``tunvik/prbs.py`` generates PRBS7 (x⁷ + x⁶ + 1) and PRBS31 (x³¹ + x²⁸ + 1) as Fibonacci LFSRs whose output is the feedback bit, from an all-ones register. The first PRBS7 bits are 0000001000001100. It also packs bits into 16-bit words with ``d[0]`` sent first.

The driver's operating point
----------------------------

The lane prints its driver's output common mode and the main DAC's headroom, so that they sit beside the driver bench's ``common_mode_v`` (Tunvik design review, section Review of the built lane, R22). We take both from the driver part's hold, which is the state that the PRBS run starts from, with the trained codes of 128 units in all, the streams at zero, and the lane's channel and 100 Ω far end. The pulse deck writes ``point.txt`` with ``v(txp)``, ``v(txn)``, ``v(xdriver.smain)``, each ``v(xdriver.mainmidK)`` and each upper device's ``vdssat``. BSIM-CMG exposes ``vdssat`` as an operating-point value, and ngspice saves it in a transient like a node (``.save @n.xdriver.nmainupperK[vdssat]``). We average each over the hold's last nanosecond, where the hold has already been checked to move by less than 0.1 mV.

The headroom of bit K is ``v(xdriver.smain)`` − ``v(xdriver.mainmidK)`` less the device's ``vdssat``, and the figure is the smallest over the bits that the main code turns on. A bit that is off carries no current, so its ``vdssat`` means nothing and we leave it out. The bits that conduct agree to 0.1 mV, since each bit's stack is the unit scaled.

We did not take the point from the settle run, since it starts from zero volts and its bias is still recovering when it ends. In a trial of the settle run alone at tt with main 128, the common mode read 0.500 V and falling over its last cycles, against 0.384 V at the held point, and the bit-7 device's ``vdssat`` was still rising. Letting the settle run settle would cost about 65 CPU seconds a nanosecond, while the hold already runs and its extra probes cost nothing measurable (the pulse runs took 18 to 20 CPU seconds with and without them).

The lane also runs the driver bench's own DC point on the corner's cells (main 128 with the main mux held, ``tunvik.driver_bench.operating_point``, run ``driver_bench_op``, about 2 CPU seconds) and prints its common mode as ``driver_common_mode_v`` and the difference as ``common_mode_offset_mv``, which the row ``lane_common_mode`` of our own configuration holds within 10 mV at every corner. Both carry 128 units, so the two should agree once the channel draws no DC current.

From the CI run of commit 816e909 (schematic, the lane bench at tt, ss and ff with ``--at wire=1``):

======  =============  ==============  ===========  ===============  ==============
Corner  Codes          Lane's common   Driver       Difference       Tail headroom
                       mode            bench's                       at the lane's
                                                                     point
======  =============  ==============  ===========  ===============  ==============
tt      4/86/31/7      0.4702 V        0.4738 V     −3.6 mV          183.2 mV
ss      6/85/34/3      0.4359 V        0.4401 V     −4.2 mV          133.5 mV
ff      3/87/28/10     0.5039 V        0.5075 V     −3.6 mV          225.9 mV
======  =============  ==============  ===========  ===============  ==============

The lane sits a few millivolts under its bench. The common mode is set by the total current through the two loads alone, so 3.6 mV at tt is about 0.14 mA, 1.6 % more current than the bench's main 128. We take it to come from the trained codes spreading the 128 units over four DACs, each at its own source node, but we have not split it by DAC. The headroom here is larger than the driver bench's at main 128 (144, 91 and 188 mV), because the trained main code carries less current through the same main pair, whose source node then sits higher. With the first channel fit, whose ladder had 408.7 Ω to ground at every junction, the same measurement put the lane 93 mV under the driver bench at tt and 103 mV under it at ss (0.3786 and 0.3410 V at codes 4/88/30/6 and 6/86/33/3), with 94.5 and 39.0 mV of headroom, which is what the design review's R22 found.

Results
-------

The figures of each corner, with the run that made them, are in the results table of the README.

Clock path codes
----------------

In the product the duty and I/Q loops train the clock path's codes at power-up, so the lane runs at the codes that they train and not at the middle ones. At code 32 and q at 16 both pairs run a little over 50 % at ss, which made window 2 (both pairs low) 2 ps short and put the model's whole gap on its bits (see the failure note on window 2 at ss). The bench prints the codes it held (``clock_dcc_i``, ``clock_dcc_q``, ``clock_iq``) and the windows of the clock bench's verifying run at those codes (``clock_window0_ps`` to ``clock_window3_ps``, at the pair crossings of the clock deck's spines).

The clock deck's loads stand for the lane's, so the lane's own windows at the near end differ from the clock run's by up to 0.45 ps in the runs below. The comparators' trim step in the loop's plan is the one measured at ss (``TRIM_STEP_MV``) at every corner. With no offsets the comparators sit near their middle trims, so this moves little, but we have not checked it at tt or ff.

.. list-table:: Lane with the clock path at middle and at trained codes (transistors and model)
   :header-rows: 1

   * - Figure
     - ss, middle
     - ss, trained
     - tt, middle
     - tt, trained
     - ff, trained
   * - Clock codes (dcc I, dcc Q, q)
     - 32, 32, 16
     - 29, 29, 15
     - 32, 32, 16
     - 30, 30, 15
     - 31, 31, 15
   * - Clock run's windows, ps
     - 41.18, 40.21, 38.33, 40.23 (1)
     - 40.05, 39.76, 40.30, 39.87
     - 40.34, 40.22, 39.27, 40.17 (1)
     - 39.84, 39.84, 40.47, 39.84
     - 39.88, 39.83, 40.56, 39.88
   * - ``eye_height_mv``
     - 69.20
     - 74.77
     - 83.14
     - 85.57
     - 97.57
   * - ``eye_width_ui``
     - 0.581
     - 0.610
     - 0.646
     - 0.655
     - 0.692
   * - ``model_gap_mv``
     - 5.09
     - −0.48
     - 0.85
     - −1.58
     - −2.51
   * - ``window0_eye_height_mv`` to ``window3_eye_height_mv``
     - 79.67, 79.86, 69.20, 78.90
     - 78.51, 80.15, 74.77, 79.25
     - 92.82, 94.62, 83.14, 90.97
     - 92.26, 94.40, 85.57, 90.46
     - 104.95, 108.60, 97.57, 102.50
   * - ``model_gap_window0_mv`` to ``model_gap_window3_mv``
     - −0.60, 1.24, 5.09, 0.75
     - 0.57, 0.95, −0.48, 0.40
     - 0.08, 0.74, 0.85, 0.80
     - 0.65, 0.96, −1.58, 1.31
     - 1.76, 0.62, −2.51, 1.49
   * - ``window0_near_width_ps`` to ``window3_near_width_ps``
     - 41.22, 40.65, 38.04, 40.10
     - 40.07, 40.20, 40.26, 39.47
     - 40.45, 40.43, 39.14, 39.97
     - 39.87, 40.06, 40.57, 39.50
     - 39.80, 40.04, 40.47, 39.70
   * - ``ami_eye_ratio``
     - 0.957
     - 0.885
     - 0.962
     - 0.935
     - 0.937
   * - Lane codes pre/main/post/null
     - 6/86/33/3
     - 6/86/33/3
     - 5/86/30/7
     - 5/86/30/7
     - 4/86/28/10
   * - ``cpu_minutes``
     - 8.20
     - 10.22
     - 8.70
     - 9.17
     - 15.75

(1) The clock bench's curve run at code 32 in the trained run's ``clock_trained`` folder, which the lane at middle codes does not run.

The runs are ``signoff sim signoff/tunvik.toml lane --corner C --at wire=1 --out build/sim/NAME``: ``cl-lane-ss-middle`` and ``cl-lane-tt-middle`` with ``TUNVIK_CLOCK_MIDDLE=1`` and ``cl-lane-tt`` on commit 165579d, and ``cl-lane-ss`` on commit dea90f6, which runs the same code for this bench, and ``cl-lane-ff2`` on commit bb2f90f, whose clock bench finds each code's measured cycle differently (see the failure note on the clock bench at ff). That change picks the same cycles at ss and tt, so it leaves the other runs as they are. All are schematic. The clock training costs 52.0 CPU seconds at ss (8.8 for the trim search, 13.8 and 14.5 for the curves, 13.5 for the verifying run and 1.4 of Icarus wall time for the loop) 39.6 at tt and 47.0 at ff. It runs beside the pulse runs, so it adds little wall time.

At ss the trained codes bring window 2 from 38.04 to 40.26 ps at the near end, its eye from 69.20 to 74.77 mV, and the model's gap from 5.09 to −0.48 mV. The lane's eye is window 2's in both runs. The training found the same lane codes in both, and the model's eye (74.29 mV) and the IBIS-AMI eye (66.21 mV) depend only on those codes and the bits, so they did not move. The AMI ratio therefore falls from 0.957 to 0.885 at ss. At tt the eye rises from 83.14 to 85.57 mV and the gap goes from 0.85 to −1.58 mV. Window 2 is now the widest window, 0.57 ps long at the near end, because the loops ended a code below the best for duty (30, where the curve run puts 50 % nearer 31), and it still has the lowest eye of the four. At ff the loops did the same (31, where code 32 read 50.08 % and windows of 39.95, 40.23, 39.65 and 40.17 ps in the curve run), so window 2 there is 0.56 ps long in the clock run against 0.35 ps short at the middle codes. With no offsets both comparators sit at trim 15, and we think a residual offset of the detectors of about one trim step biases the loop low, but we have not run it down.

At ff the middle codes (``cl-lane-ff-middle``, commit cdc015d, ``TUNVIK_CLOCK_MIDDLE=1``) give an eye of 95.55 mV, 0.683 UI wide, a gap of −0.49 mV, window heights of 105.15, 108.93, 95.55 and 102.72 mV, near-end widths of 39.87, 40.44, 39.55 and 40.13 ps, an AMI ratio of 0.957 and 13.59 CPU minutes. The trained lane there gives 97.57 mV, with window 2 again the widest and lowest, and takes 15.75 CPU minutes, 0.78 of them the clock training. At tt the lane's CPU rose from 8.70 to 9.17 CPU minutes, of which the clock training is 0.66. At ss it rose from 8.20 to 10.22 CPU minutes, and the clock training accounts for 0.87 of that. The settle and PRBS runs took 14 and 26 CPU seconds more (78 against 64 and 322 against 296), which we have not explained. The two runs shared the machine differently, with three and two ngspice runs side by side (``TUNVIK_LANE_JOBS``) and the tt lane beside the middle run, and we have not measured how far the CPU of one deck spreads from run to run.

Run time
--------

The lane takes one settle run and one PRBS run of the whole lane, three block-deck pulse runs and one short operating point of the driver part. The whole-lane runs take a maximum step of 2 ps at tt and ss and 1 ps at ff, and the block deck 1 ps everywhere. A 2 ps step may stand at a corner only where the eye moves by less than 1 mV and 0.01 UI against 1 ps. It did at tt and ss. At ff the lane's 2 ps run stops in the clock path within its first 80 ps, so ff keeps 1 ps. These runs came before the sampling phase of R27, so their heights are at the best phase and their widths at zero height:

======  ======  ==========  =========  ====================  ===========================================
Corner  Step    Eye height  Eye width  PRBS run              Run
======  ======  ==========  =========  ====================  ===========================================
tt      1 ps    78.80 mV    0.8730 UI  1030 CPU s, 9.09 ns   lane bench, codes 5/87/31/5 (1)
tt      2 ps    78.06 mV    0.8728 UI  587 CPU s, 8.49 ns    lane bench, codes 5/87/31/5
ss      1 ps    64.20 mV    0.8796 UI  814 CPU s, 8.52 ns    lane bench, codes 6/83/33/6
ss      2 ps    63.84 mV    0.8793 UI  532 CPU s, 8.52 ns    lane bench, codes 6/83/33/6
ff      1 ps    89.77 mV    0.8505 UI  725 CPU s, 8.49 ns    lane bench, codes 4/87/28/9 (2)
ff      2 ps    none        none       stopped at 38 ps      by hand from that run's folder (2)
======  ======  ==========  =========  ====================  ===========================================

(1) With a PRBS run 0.6 ns longer than now and the pulse deck's earlier phase load (10 fF), which gave the same codes. All tt and ss runs are ``signoff sim signoff/tunvik.toml lane --corner C`` on the schematic, with ``TUNVIK_LANE_STEP`` set for the comparison.

(2) ``signoff sim signoff/tunvik.toml lane --corner ff --at wire=1`` on commit 0f2e270, schematic, whose balance copies on ``ib`` and ``qb`` drive a ``dcc`` input. The 2 ps run is that run's PRBS deck with the step changed. It stops at the input edge of a ``dcc`` with the copies as they were too, and with the gear method it runs but moves the eye by 1.04 mV (see the failure note on the ff time step). These ff runs are on the channel and driver of commit 88581a3, and the comparison is to be made again when those change.

CPU seconds of each run of the lane bench with trained codes, from ``signoff sim signoff/tunvik.toml lane --corner C --at wire=1`` on commit f806c53:

==============================  ========  ========  ========
Run                             tt        ss        ff
==============================  ========  ========  ========
settle, 1.92 ns of whole lane   133.9     124.3     226.4
pulse_pre, block deck           46.9      48.8      52.7
pulse_main, block deck          48.2      47.8      49.8
pulse_post, block deck          48.1      47.2      50.6
training, RTL in Icarus         5.3       6.1       5.7
driver_op, 5 ns of hold         1.9       2.9       1.9
prbs, whole lane                599.8     559.0     971.0
lane in all, CPU minutes        14.7      13.9      22.6
==============================  ========  ========  ========

The PRBS runs covered 8.49, 8.52 and 8.47 ns at tt, ss and ff, and the ff runs took a 1 ps step. The settle run goes beside the three pulse runs and the training, so a corner takes about 12.5 minutes of wall at 2 ps and 20 at 1 ps. The whole lane costs about 110 CPU seconds a nanosecond at a 1 ps step and 65 at 2 ps, and the block deck about 16. The first lane (CI run of commit 2cbfdf2) took 36.2 CPU minutes at tt, of which its three whole-lane pulse runs took 917 CPU seconds and the driver's four 25 ns settling transients about 12.
