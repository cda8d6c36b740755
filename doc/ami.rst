IBIS-AMI model of the TX FFE
============================

The transmitter's FFE has an IBIS-AMI model, so that a customer's channel simulator can run the slice with the IBIS driver of ``ibis/tunvik.ibs``. The model is a shared library with the standard's three entry points, ``AMI_Init``, ``AMI_GetWave`` and ``AMI_Close``, built by g++ from ``ami/tunvik_tx.cpp``, and its parameter file ``ami/tunvik_tx.ami``. The lane bench loads the library through pyibis-ami at its corner and compares the AMI run's far-end eye with the transistor lane's.

The library
-----------

The FFE has three taps one bit apart. The logic's codes set the driver's tail DACs, and the 128 units carry equal current, so a code counts its share of the 128 units of full swing. The pre and post pairs are cross-wired, so their codes are magnitudes of negative taps, and the null units split evenly between the loads and carry no signal:

    y(t) = −(pre/128)·x(t) + (main/128)·x(t − T) − (post/128)·x(t − 2T)

with T the bit time. The pre tap works on the bit after the main tap's, which in a causal filter puts the main tap one bit late. The swing that these weights scale is the driver's at main 128, which is where the IBIS tables are taken.

``AMI_Init`` reads the codes from ``AMI_parameters_in``, filters every row of the impulse matrix with the taps (the statistical path) and returns 1. ``AMI_GetWave`` filters the waveform in place with the same taps (the time-domain path), carrying the last two bits of input from one call to the next, and writes −1 into the first clock time, since a transmitter recovers no clock. Both need the bit time to be a whole number of samples. The message names the codes, the null code, the three taps and the samples a bit, for example ``tunvik_tx: codes 6/86/33/3, taps -0.046875 0.671875 -0.2578125 at 32 samples a bit``, and ``AMI_parameters_out`` holds the empty tree ``(tunvik_tx)``.

The parameter string is read as a tree, and the codes may stand at any depth, flat as pyibis-ami sends them or under a ``Model_Specific`` branch. ``AMI_Init`` refuses the string, returns 0 and puts the reason into the message, when a code is missing, given twice, not an integer or outside its range, when pre exceeds 48 − post (the logic's clamp), when the three codes exceed 128 units, or when the string is not a balanced tree. A model whose ``AMI_Init`` refused fills every wave that ``AMI_GetWave`` is given with NaN and returns 0, because pyibis-ami does not look at the return values.

``make ami`` builds the library into ``build/ami/tunvik_tx.so`` with ``g++ -O2 -fPIC -shared`` (never with ``-march=native``), and ``make test`` builds it before the tests and the sign-off run.

Parameters
----------

The parameter file follows AMI version 7.1. Its reserved parameters are ``AMI_Version``, ``Init_Returns_Impulse`` (True), ``GetWave_Exists`` (True), ``Use_Init_Output`` (False, since nothing adapts), ``Max_Init_Aggressors`` (0), ``Ignore_Bits`` (0) and ``Modulation`` (NRZ). The model's own parameters are the three codes, each an ``In`` integer whose default is the logic's reset code:

=========  =======  ===========  =======  ======================================================
Parameter  Type     Range        Default  Tap
=========  =======  ===========  =======  ======================================================
pre        Integer  0 to 16      0        −pre/128 on the next bit, pre at most 48 − post
main       Integer  80 to 128    120      main/128
post       Integer  0 to 48      0        −post/128 on the last bit
=========  =======  ===========  =======  ======================================================

The null code is 128 − pre − main − post and has no parameter.

We checked the weights against the transistors. The driver's page has the pre and post pairs cross-wired and the null pair carrying no signal, and ``tunvik.zf`` takes the pre and post responses as negative per unit of code. The block deck's pulses per unit of code in the lane run at ss below are −1.070 mV (pre, at cursor −1), 1.008 mV (main, at cursor 0) and −0.989 mV (post, at cursor +1), so a unit of each tap weighs the same to within 6 %, the pre tap being the strongest.

The AMI run
-----------

``tunvik/ami.py`` builds the run at the corner in four steps.

#. The IBIS driver. pyibis-ami's parser reads ``ibis/tunvik.ibs``, and we take the corner's column (typ for tt, min for ss, max for ff) of model ``tunvik_tx`` on the ``txp`` and ``txn`` pins of component ``tunvik``, which ``[Diff Pin]`` must pair. The pin current with the output high is the pull-up table plus both clamps, and with the output low the pull-down table plus both clamps, each table taken against its reference as IBIS defines it. We solve txp high and txn low joined by 100 Ω, and the slopes of the two pins' currents there give the differential resistance. The open-circuit swing follows from the loaded one. The edge is the mean of the corner's rising waveforms, each taken from 0 to 1 and aligned at its 50 % point, and C_comp is the corner's column.
#. The channel's impulse response. A Thevenin source of that resistance steps from a zero to a one with the edge's shape, into C_comp on each pin, the channel cell (from the corner's netlist, at its cfac) and 100 Ω across the far end. The channel cell holds both 200 fF pads and the IBIS file's C_comp leaves them out, so the pads are counted once. The step of 8 ns at a 0.25 ps step is differentiated on a grid of 32 samples a bit, and the run refuses a step that still moves by more than 0.2 % of its height in its last nanosecond.
#. ``AMI_Init`` with that impulse response and the lane's codes, through pyibis-ami's ``AMIModel`` and ``AMIModelInitializer``.
#. ``AMI_GetWave`` on every bit that the lane sent (the 32 preamble bits, the 127 bits of PRBS7 and the flush) as NRZ at ±0.5, 32 samples a bit, after a run of zeros as long as the impulse response, so the channel starts from a long run of zeros as in the lane. The filtered wave is convolved with the impulse response, and ``tunvik.eye.measure`` measures the eye over the 127 bits exactly as it measures the transistor eye and the model eye.

The AMI run assumes no noise and no jitter. The transistor lane has none either, since ngspice's devices add no noise in a transient and its clocks are ideal sources. The run is linear, with every tap's pulse the same shape one bit apart, so it leaves out the driver's nonlinearity, the differences between the taps' pulses and the quarter-rate muxes' timing, which the transistor lane keeps. Like the link model, the AMI run is an estimate, and the lane's ``ami_eye_ratio`` says how far it sits from the transistors.

The lane bench prints ``ami_eye_height_mv``, ``ami_eye_width_ui``, ``ami_eye_width_zero_ui`` and ``ami_eye_ratio``, measured as the transistor eye is (the blind sampling phase, the width at ±15 mV and the width at zero height), the AMI run's eye height over the transistors', which fails when the transistor eye is closed, as ``model_eye_ratio`` does. The step deck and its output go into the lane's run folder under ``ami``. ``python3 -m tunvik.ami LANE_FOLDER CORNER OUT`` runs the AMI part again against a saved lane run folder, from its training record and its PRBS run.

Results
-------

IBIS driver of each corner, from ``ibis/tunvik.ibs`` as ``make ibis`` wrote it on the circuits of commit bddf93d, with the 11-fin tap pairs (schematic, the IBIS bench's runs ibis-tt, -ss and -ff):

==========================================  =======  =======  =======
Figure                                      tt       ss       ff
==========================================  =======  =======  =======
Differential resistance, Ω                  90.8     108.5    72.1
Open-circuit swing of a one, V              0.418    0.408    0.420
Swing into 100 Ω, Vppd                      0.438    0.391    0.488
Edge, 20 to 80 %, ps                        9.25     11.36    7.49
C_comp on each pin, fF                      59.5     59.2     65.0
==========================================  =======  =======  =======

AMI run against the schematic lane at the same codes and bits, the ratio being the AMI eye height over the transistors', from the lane bench in the CI run of commit 816e909 (the row ``ami_agreement``):

======  ===================  ============  ============  ============  ==========
Corner  Transistor eye (mV)  AMI eye (mV)  Model eye     Ratio         Codes
                                           (mV)
======  ===================  ============  ============  ============  ==========
tt      89.10                83.73         89.47         0.940         4/86/31/7
ss      71.81                68.38         77.24         0.952         6/85/34/3
ff      103.19               96.08         101.93        0.931         3/87/28/10
======  ===================  ============  ============  ============  ==========

The AMI eye now lies 5 to 7 % under the transistors', where on the first channel and driver it lay 12 to 16 % over them (77.92, 63.90 and 91.60 mV against 89.53, 73.81 and 102.44 mV at tt, ss and ff, runs lead-lane-tt, ami-lane-ss and lead-lane-ff). Two things moved it. The lane's driver no longer sits 80 to 90 mV low, which raised the transistor eye, and the IBIS driver's edge slowed from 6.3 to 9.3 ps at tt with the wider tap pairs, which lowers the AMI eye, since the AMI run gives every tap that one edge. Both estimates still superpose linear pulses, and the AMI run also gives every tap the same pulse. The link model, on the block deck's pulses, now sits within 8 % of the transistors.

Tests
-----

``tests/test_ami.py`` builds the library with ``make ami`` (a test fails when it cannot) and loads it through pyibis-ami. A single-sample impulse must come back as the three taps in order, one bit apart, with their signs and sizes, and codes in another order must move them. ``AMI_GetWave`` must turn a step into the three levels, give the same wave in pieces as in one call, and agree with ``AMI_Init``'s output through a channel. Codes out of range or over the clamps, a missing, repeated or non-integer code, an unbalanced string and a bit time of a fraction of samples must be refused, and a refused model must spoil the wave. The Thevenin driver's resistance, swing, edge and C_comp must match a synthetic IBIS file at each column (``tests/cases/ami_driver.ibs`` and ``ami_driver_clamps.ibs``, written by ``tests/cases/ami_ibis_cases.py``, the same driver with its load in the pull tables or in the POWER clamp), and a flipped pull-up table, a missing or truncated file, a missing model, pin pair, rising waveform or component must fail. Through an ideal channel the eye must be (main − pre − post)/128 and open over the second UI, and a missing library or saved lane run must fail.
