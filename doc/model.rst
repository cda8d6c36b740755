Link model and the step bound
=============================

The link model is the far end's view of the slice, bit by bit. It takes each tap's far-end pulse per unit of code, measured on the transistors at the corner with the driver at its 128 units, and sums the three taps for whatever codes the logic has in force at each bit. The far end samples at the main tap's peak, decides every bit correctly (it knows the data), forms its 8-bit error against its level g, and returns block-averaged correlations over a back channel that is D blocks late. The cocotb bench of the logic closes the FFE loop around this model, and the onset rows run the same model with the logic's arithmetic in Python. The code is ``tunvik/model.py``, ``tunvik/bound.py``, ``tunvik/onset.py`` and, for the pulses, ``tunvik/pulses.py``.

Pulses
------

The driver always runs 128 units, so we take every pulse there. Each pulse is the difference of two runs of the block deck ``benches/pulse.sp`` (the three muxes, txbias, txdrv and the channel, driven by retime-like CMOS edges) with the same codes: one with a lone one on the tap's streams, and a baseline with every stream at zero. The three taps share one code set and so one baseline. The model bench and the pulse bench (``make pulse``) make every run of the table below but those of its last row, eight in all, and the lane bench makes those of its first two rows and its last.

.. list-table:: Runs of the pulse deck
   :header-rows: 1

   * - Run
     - Codes pre/main/post/null
     - Streams carrying the one
     - Used for
   * - ``pulse_pre``, ``pulse_main``, ``pulse_post``
     - 16/80/32/0
     - that tap's
     - the model's pulses
   * - ``pulse_zeros``
     - 16/80/32/0
     - none
     - their baseline
   * - ``pulse_superposed``
     - 0/80/48/0
     - main and post
     - superposition
   * - ``pulse_superposed_main``, ``pulse_superposed_post``
     - 0/80/48/0
     - that tap's
     - superposition at its own codes
   * - ``pulse_superposed_zeros``
     - 0/80/48/0
     - none
     - their baseline
   * - ``pulse_trained/pulse_pre``, ``pulse_main``, ``pulse_post`` and ``pulse_zeros``
     - the trained codes
     - that tap's, or none
     - the model's eye at the lane's codes (lane bench only)

The two runs of a pair agree only to ngspice's tolerances, and those follow the far end's whole swing rather than the tap's own code, so pre, the smallest tap, gets its clamp of 16 rather than its trained 3 to 6, post its nominal 32 and main its floor of 80. Before the one reaches the far end the two runs differ by 0.16 to 0.18 % of the smallest pulse, pre's, at every corner (``pulse_early_pct``). A run is refused when that exceeds 2 % of the pulse, and also when the baseline's last quarter-rate cycle before the pulse differs from the one before it by more than 2 % (at tt it moves by about 1 µV). The per-unit pulse is the difference divided by the tap's code. Python writes only each run's ``stimulus.spice`` and reads ``driver.txt``, so every run reruns by hand from its folder, as the lane bench's page describes.

Before the fix of R26 (Tunvik design review, section Review of the built lane) each tap's pulse came from a lone run with the other taps at 0 and null filling only up to 63 units, so the pre pulse was taken at 79 units and the post pulse at 111.

Equations
---------

With d = ±1 the sent bits and c = (−pre, main, −post) the signed taps, the far-end sample of bit k is

    y_k = Σ_taps code_tap(k) · Σ_m h_tap[m] · d_(k−m)

where h_tap[m] is the tap's far-end response per unit of code at cursor m, per symbol. The block deck sends a lone one into zeros, which swings the far end by twice a symbol's amplitude, so the model halves the measured pulse. The pre tap's response peaks one UI early, since its stream carries bit n + 1, and the pre and post responses are negative because those pairs are wired inverted. The model keeps cursors −2 to +20 of the measured pulses.

The far end's error is e_k = clip(round((2 mV · g · d_k − y_k) / 2 mV), −128, 127) in 2 mV LSBs, and over each block of 1024 bits it returns

    r_j = (1/1024) · Σ_k e_k · d_(k−j),   j = −1, 0, +1

truncated to Q7.8, with the block's mean \|e\|, its level g in whole LSBs and a 4-bit sequence number. These are exactly the fields of the back channel in the logic's description. On the first block the far end measures half the main-only level (the mean of y·d, halved) and uses it as g for that block's own errors, so the first message already carries a sensible g. After that g moves every 4 blocks by the sign of the summed r(0), by a whole LSB while that sum is large and by 1/16 LSB near the target, where whole steps would dither g by an LSB. The far end forms its error on this 1/16 LSB level, not on the whole-LSB level that it sends.

Each message is due one word (32 bits) after its block's last bit, which covers the far end's look-ahead for the pre cursor and its pipeline, and then D block times later. The logic bench presents a due message at once, in the cycle of word 0 of a block. The RTL adds the message to the three accumulators in that cycle and registers the new codes at its end, so word 0 of every block goes out with the codes before the update and word 1 with the new ones. The onset loop applies each update ``UPDATE_WORDS`` = 1 word after the word that delivered its message, and the logic bench checks that timing word for word on the first 64 updates of every nominal run.

Because decided data is the regressor and the data are white, the mean update is

    c(k + 1) = c(k) + Δ · (g·e₀ − A · c(k − D)),   A[j][i] = h_i[j]

with A the 3×3 cursor slice of the signed tap responses (pre and post negated). It is not symmetric.

The bound
---------

``tunvik.bound.step_bound(A, D)`` returns the smallest step at which a root of z^(D+1) − z^D + Δλ = 0 reaches the unit circle, over the eigenvalues λ of A. This is the characteristic equation of the paper on MMSE equalizers with delayed adjustment (Kabal, "The Stability of Adaptive Minimum Mean Square Error Equalizers Using Delayed Adjustment", section on stability and convergence criteria). On the circle z = e^(iθ) the equation gives Δλ = e^(iDθ)(1 − e^(iθ)), so for each eigenvalue we search θ for the smallest positive real Δ, which also serves complex eigenvalues. For real λ this is (2/λ)·sin(π/(2(2D + 1))), so 2/λ at D = 0 and 1/λ at D = 1. An eigenvalue with a real part of zero or less gives a bound of 0, and a matrix with no eigenvalue that bounds the step (an open channel) or with a value that is not finite is refused.

The logic's step is in units per 2 mV LSB of correlation, while A is in mV per unit, so the loop acts on A/2 and the bound in the logic's units is 2·step_bound(A, D). The shift register's default s = 3 is the smallest with 2^−s at most a quarter of the bound at D = 4 on every corner's A.

Onset rows
----------

The onset rows judge the real loop rather than the recurrence that defines the bound. ``tunvik.onset`` runs the model bit by bit with PRBS31 data and the logic's arithmetic exactly (Q7.8 correlations, 24-bit accumulators with 12 fraction bits, rounding to codes, the D-block FIFO and the update's timing at word 1), with the step made continuous (acc += floor(Δ · r · 16), equal to the logic's shift for Δ = 2^−s). The far end's level and the scale loop are frozen and the clamps opened, so the loop is linear. We freeze the level where the zero-forcing taps add up to 126 units (null 2), let the taps settle for 300 blocks at an eighth of the bound, and take their mean over the last 200 blocks as the reference. Each trial then starts from the reference with one unit more on main and runs 4000 blocks. A trial is unstable when the rms distance of the largest tap from the reference over its last 500 blocks exceeds 32 units (a run is cut short past 128 units). At 0.9 of the bound the correlations' noise keeps that distance under 1 unit, and within 1 % of the onset under about 22. The step is bisected to 1 %.

PRBS31 starts from a fixed state rather than all ones, since the all-ones start gives about 1.6 % correlation between neighbouring bits over the first 400 blocks, which pulled the onsets down by about 2 %.

At D = 0 the ratio is sensitive to the words of old codes at the start of each block, which add a fraction of a block of delay. The mean update then has a fraction f of each block's correlation from the codes before, and its root at z = −1 moves the onset at D = 0 to 1/(1 − 2f) of the bound. On the nominal channel (``python3 -m tunvik.onset`` with ``UPDATE_WORDS`` set to each value, model) one word of old codes gave 1.069, two 1.135, three 1.216, four 1.324 and five 1.431, so only an update that reaches the codes in the message's own cycle meets the 1.1 of the row. The sequential update that registered the fields first put five words of old codes in each block and read 1.443 at D = 0 at tt, and the logic now updates in one cycle again (see the failure note on the sequential update's onset). With it the model bench on the branch that commit 13e82e9 merged gave 1.060, 0.998 and 0.998 at tt and 1.069, 0.998 and 0.998 at ss and ff for D = 0, 1 and 4 (``signoff sim signoff/tunvik.toml model --corner C``, model). On the channel with no DC path to ground and the present driver the CI run of commit 816e909 gave 1.069, 0.998 and 0.998 at all three corners, tt included. A back channel one block longer than the D that the bound is taken at gives 0.82 at D = 4. ``tests/test_onset.py`` plants that in its own copy of the link and requires the bisection to land between 0.75 and 0.88, so the rows can fail (R6).

Model bench
-----------

The ``model`` command bench runs at each corner. It measures the three taps' pulses and the superposition runs on the block deck, eight runs side by side, builds the response and A, trains the RTL on the model in Icarus through cocotb with the back channel 4 blocks late (the ``corner_training`` case of the logic bench's module), and runs the onset rows at D = 0, 1 and 4. It prints the trained codes and their spare to the nearest clamp (R8), the training's block count, the tap responses at cursors −1, 0 and +1, A's largest and smallest eigenvalues, the superposition figures below, and for each D the bound, the onset and their ratio. It costs 3.2 to 3.5 CPU-min a corner, against 1.7 with the old three lone runs.

Superposition
-------------

The model adds the taps' pulses, scaled by their codes. To see whether the transistors add them too, the model bench sends main 80 and post 48 together (pre 0, null 0, the one on both streams) against its own baseline and compares the far end at cursors −1 to +20 with 80 times the main pulse plus 48 times the post pulse. ``superposition_main_pct`` is the sum's main cursor less the run's, in % of the run's, and ``superposition_error_mv`` the largest difference on any other cursor, in the far-end volts of a lone one (twice the model's mV per symbol, so an error here moves the eye height by as much). The target is 1 % and 1 mV.

The main cursor holds, but the first post-cursor is 3.6 to 4.2 mV off at every corner, always with the run less negative than the sum. We then sent main and post alone at the superposed codes against the same baseline (``pulse_superposed_main`` and ``pulse_superposed_post``). Post's pulse per unit is 4.4 to 5.0 % smaller at its peak at 48 units than at 32, and 6 to 10 % smaller at cursor 0, while cursors +2 to +4 agree within 2 %. So the post pair gives about the same charge per unit but a slower edge when it carries more current. We expect that from its overdrive, which grows with the current against the fixed swing at its gates, but we have not checked it on the pair. Post's change accounts for 2.6 of the 3.7 mV at tt. The rest is the taps acting on each other through the shared loads, and the sum of the lone runs at the superposed codes leaves 0.91 to 0.95 mV at +1 (``superposition_own_error_mv``), just inside the target. The failure note on the pulse's dependence on its code has the details.

.. list-table:: Superposition, main 80 with post 48 (model bench, transistors)
   :header-rows: 1

   * - Corner
     - Trained codes pre/main/post/null
     - Main cursor against nominal pulses
     - Worst other cursor against nominal pulses
     - Main cursor against lone runs at 0/80/48/0
     - Worst other cursor against those runs
     - Run
   * - tt
     - 5/86/30/7
     - −0.14 %
     - 3.68 mV at +1 (run −19.86, sum −23.55)
     - −0.46 %
     - 0.95 mV at +1
     - ``build/sim/model-tt2``, commit 18ab1b2
   * - ss
     - 6/86/33/3
     - −0.12 %
     - 3.64 mV at +1 (run −12.68, sum −16.32)
     - −0.40 %
     - 0.95 mV at +1
     - ``build/sim/model-ss``, commit c0a2d5e
   * - ff
     - 4/86/28/10
     - −0.16 %
     - 4.15 mV at +1 (run −26.05, sum −30.20)
     - −0.47 %
     - 0.91 mV at +1
     - ``build/sim/model-ff``, commit 18ab1b2

Each run is ``signoff sim signoff/tunvik.toml model --corner C --out build/sim/NAME`` with ``TUNVIK_LANE_JOBS=2``. The two commits run the same model bench (the later one adds only runs of the pulse bench that we have since dropped).

Four rows of our own hold these figures. ``superposition_main`` and ``superposition_own_main`` (within ±1 %) and ``superposition_own_cursors`` (at most 1 mV) stand at every corner, and the figures above meet them. ``superposition_cursors`` (at most 1 mV against the nominal pulses) stands at tt alone, where the target is set, and is not met. A model bench at tt of commit 4c79247, the first with the rows (``build/sim/model-tt3``), gave the figures of the table's tt row again and reported the first three rows met and ``superposition_cursors`` missed at 3.68 mV.

So a pulse taken at one code set does not carry to another to 1 mV, and the model needs its pulses near the codes it is asked about. The training keeps the pulses at the nominal codes (16/80/32/0), which lie within a few units of the trained main and post codes. For the eye at the lane's codes, the lane bench measures the pulses again at the trained codes (``pulse_trained``, four runs with a tap at code 0 taking its nominal pulse), so that only the taps' effect on each other, about 1 mV, is left in the model's eye.

The review of the PAM4 plan (R30) asks for each path's rising and falling responses. On this deck they cannot differ: a lone zero in ones, every stream swapped with its complement, came out as the exact negative of the lone one, to 0.5 nV on main and post at tt (``signoff sim signoff/tunvik.toml pulse --corner tt --out build/sim/pulse-tt``, commit 18ab1b2), because the deck's true and complement streams come from identical drivers into a symmetric driver. We dropped those runs again. Any difference between rising and falling edges in the lane would come from the retime flops' true and complement outputs, which the deck does not have, and what the model misses on the deck is each tap's dependence on its own code and the taps' effect on each other.

The model's gap
---------------

The lane bench repeats the block deck and the training at its corner, measures the pulses again at the trained codes, and then runs the whole transistor lane with those codes, sending the payload words that the trained RTL produced in DATA. It compares the transistor eye with the model's eye at the same codes and bits (``model.waveform`` superposes the per-unit pulse waveforms, and ``tunvik.eye`` measures both) and prints ``model_gap_mv``, the model's eye height less the transistors', beside ``model_eye_ratio``. It also prints the model's eye on the nominal pulses (``model_nominal_eye_height_mv``, ``model_nominal_gap_mv``), and each mux window's eye at the eye's best phase with the model's gap window by window (``window0_eye_height_mv`` to ``window3_eye_height_mv``, ``model_gap_window0_mv`` to ``model_gap_window3_mv``). Bit n of the run leaves in window n mod 4. The lane's eye is the worst one of any window less the worst zero of any window, so it can lie under every window's own height, as at ff.

.. list-table:: The model's gap (lane bench, transistors and model)
   :header-rows: 1

   * - Corner
     - Codes pre/main/post/null
     - Transistor eye
     - Model eye, pulses at the trained codes
     - Gap
     - Ratio
     - Model eye and gap, nominal pulses
     - Energy
     - Run
   * - tt
     - 5/86/30/7
     - 87.58 mV, 0.890 UI
     - 89.55 mV, 0.899 UI
     - 1.97 mV
     - 1.022
     - 90.77 mV, 3.19 mV
     - 0.389 pJ/bit
     - ``build/sim/lane-tt3``, commit f85d1ff
   * - ss
     - 6/86/33/3
     - 70.55 mV, 0.860 UI
     - 77.13 mV, 0.885 UI
     - 6.58 mV
     - 1.093
     - 78.31 mV, 7.76 mV
     - 0.313 pJ/bit
     - ``build/sim/lane-ss2``, commit f85d1ff
   * - ff
     - 4/86/28/10
     - 102.77 mV, 0.889 UI
     - 102.66 mV, 0.902 UI
     - −0.11 mV
     - 0.999
     - 103.91 mV, 1.13 mV
     - 0.508 pJ/bit
     - ``build/sim/lane-ff2``, commit f85d1ff

.. list-table:: Each window's transistor eye and the model's gap there
   :header-rows: 1

   * - Corner
     - Window 0
     - Window 1
     - Window 2
     - Window 3
   * - tt
     - 91.78 mV, gap 0.54
     - 96.98 mV, gap −1.10
     - 87.58 mV, gap 2.26
     - 88.65 mV, gap 1.84
   * - ss
     - 79.54 mV, gap −1.41
     - 82.04 mV, gap −2.67
     - 70.55 mV, gap 6.58
     - 77.61 mV, gap 0.53
   * - ff
     - 104.25 mV, gap 2.56
     - 113.06 mV, gap −0.27
     - 104.35 mV, gap −1.43
     - 103.39 mV, gap −0.01

Each run is ``signoff sim signoff/tunvik.toml lane --corner C --at wire=1 --out build/sim/NAME``, with ``TUNVIK_LANE_JOBS`` at 1 or 2, 10.8, 9.4 and 16.2 CPU-min at tt, ss and ff. Both eyes are measured by ``tunvik.eye`` as it stood at these commits (phase chosen with the bits, width at zero height). Earlier runs without the window figures gave the same eyes: commit 7e12873 at tt (``build/sim/lane-tt``, whose model eye took the nominal pulses), 18ab1b2 at tt (``build/sim/lane-tt2``), e55ec00 at ss (``build/sim/lane-ss``) and ec88c95 at ff (``build/sim/lane-ff``).

On the nominal pulses the gap is 3.19, 7.76 and 1.13 mV at tt, ss and ff. Taking the pulses at the trained codes removes about 1.2 mV at every corner, the pulses' dependence on each tap's code, and leaves 1.97, 6.58 and −0.11 mV. The superposition run puts the taps' effect on each other at about 1 mV on a cursor. At ss the rest sits on window 2: windows 0, 1 and 3 agree with the model within 2.7 mV and mostly lie above it, and window 2 is 6.58 mV under it. At tt window 2 again carries the largest gap, 2.26 mV. The bench also times each window from the near end's zero crossings (``window0_near_width_ps`` to ``window3_near_width_ps``). A window starts at the mean offset of its crossings from their boundaries and is as wide as the next window's start less its own, plus a UI, so a delay common to all drops out. Window 2 is the narrowest at every corner.

.. list-table:: Each window's width at the near end (lane bench, transistors, commit ed1eba8)
   :header-rows: 1

   * - Corner
     - Window 0
     - Window 1
     - Window 2
     - Window 3
     - Run
   * - tt
     - 40.45 ps
     - 40.43 ps
     - 39.14 ps
     - 39.97 ps
     - ``build/sim/lane-tt4``
   * - ss
     - 41.22 ps
     - 40.65 ps
     - 38.04 ps
     - 40.10 ps
     - ``build/sim/lane-ss3``
   * - ff
     - 39.87 ps
     - 40.44 ps
     - 39.55 ps
     - 40.13 ps
     - ``build/sim/lane-ff3``

These runs gave the same eyes and gaps as the ones in the table above. At ss window 2 is 2 ps short and loses part of its pulse. We think that is the cause of its 6.58 mV, but we have not traced the short window to its block. The pulse deck drives its streams and phases from PWL sources through buffers sized like the retime flops' and clkbuf's outputs, so it has none of the lane's own timing per window, and the failure note on window 2 at ss gives what we found. The gap passed 3 mV only at ss.

All of those runs held the clock path at its middle codes (both duty correctors at 32, q at 16). There both pairs run a little over 50 % duty, so window 2, where both phases are low, is short, and the clock path alone puts its windows within 0.45 ps of the near end's widths above (see the failure note on window 2 at ss). The lane bench now trains the clock path's codes with no offsets before its settle run, as the dcc loop does at power-up, and in CI's run of commit c018f94, with the far end's blind sampling phase, the model no longer sits over the transistors at any corner.

.. list-table:: The model's gap with the clock path at its trained codes (CI run of commit c018f94, lane bench, model and transistors)
   :header-rows: 1

   * - Corner
     - Clock codes dcc I, dcc Q, q
     - Transistor eye
     - Model eye
     - Gap, and on the nominal pulses
     - Gap window by window
     - Near-end widths
   * - tt
     - 30, 30, 15
     - 85.57 mV
     - 83.99 mV
     - −1.58 mV, 0.50 mV
     - 0.65, 0.96, −1.58, 1.31 mV
     - 39.87, 40.06, 40.57, 39.50 ps
   * - ss
     - 29, 29, 15
     - 74.77 mV
     - 74.29 mV
     - −0.48 mV, 1.76 mV
     - 0.57, 0.95, −0.48, 0.40 mV
     - 40.07, 40.20, 40.26, 39.47 ps
   * - ff
     - 31, 31, 15
     - 97.57 mV
     - 95.06 mV
     - −2.51 mV, −0.35 mV
     - 1.76, 0.62, −2.51, 1.49 mV
     - 39.80, 40.04, 40.47, 39.70 ps

Both eyes are taken at their own blind sampling phase, so a window's gap is its eye at that phase, and the lowest window sets the eye. The row ``model_gap`` holds the gap at 3 mV at every corner. The model now sits 0.5 to 2.5 mV under the transistors, which leaves the PAM4 budget's count in mV whole.

Post sweep
----------

The lane trains post on the model, so we checked on the transistors whether the trained post is the best. ``make lane-post-sweep`` (corner tt) trains the codes as the lane bench does, then runs the lane's PRBS transient at post moved by −2 to +2 units, side by side, with null keeping the total at 128 and pre and main as trained, and prints each eye's height and width (``tunvik.eye`` as it stood, phase chosen with the bits, width at zero height). ``SWEEP_STEPS`` picks other steps.

.. list-table:: Lane eye against post at tt (transistors), trained codes 5/86/30/7
   :header-rows: 1

   * - Post
     - Null
     - Eye height
     - Eye width
     - Bit errors
   * - 28
     - 9
     - 84.58 mV
     - 0.874 UI
     - 0
   * - 29
     - 8
     - 86.08 mV
     - 0.882 UI
     - 0
   * - 30 (trained)
     - 7
     - 87.58 mV
     - 0.890 UI
     - 0
   * - 31
     - 6
     - 89.07 mV
     - 0.894 UI
     - 0
   * - 32
     - 5
     - 89.97 mV
     - 0.894 UI
     - 0
   * - 33
     - 4
     - 90.25 mV
     - 0.894 UI
     - 0
   * - 34
     - 3
     - 90.05 mV
     - 0.893 UI
     - 0
   * - 35
     - 2
     - 89.45 mV
     - 0.891 UI
     - 0
   * - 36
     - 1
     - 88.34 mV
     - 0.887 UI
     - 0

Posts 28 to 32 come from ``TUNVIK_LANE_JOBS=2 make lane-post-sweep CORNER=tt`` at commit 18ab1b2 (``build/sim/lane-post-sweep-tt``, 34.4 CPU-min), and posts 33 to 36 from the same with ``SWEEP_STEPS=3,4,5,6`` at commit 249769a (``build/sim/lane-post-sweep-tt-3_4_5_6``, 24.6 CPU-min). Both trained the same codes, and the trained post's run gives the lane bench's eye to the digit.

So the trained post is not the transistors' best. The eye is highest at post 33, 2.7 mV above the trained 30, and gains about 1.5 mV a unit up to 31. The model finds nearly the same best: on the pulses at the trained codes its eye at the same bits is 89.55, 90.64, 91.05, 90.80 and 90.17 mV at posts 30 to 34, highest at 32 (``model.waveform`` and ``tunvik.eye`` on the pulses of ``build/sim/lane-tt2``). Most of the shortfall is therefore the training's aim rather than the model: the logic drives the correlations at cursors −1 to +1 to zero, close to zero forcing there, while the eye height also gains from the post tap trimming the positive tail at +2 and beyond. The model puts the best one unit lower than the transistors do.

Results
-------

The figures of each corner, with the run that made them, are in the results table of the README.
