Channel
=======

The channel is the bench's model of the board trace and package between the transmitter and the far end. Each side is a 200 fF pad at the near end, a short ladder that carries all of the trace's loss, a lossless 50 Ω line that carries its delay, and a 200 fF pad at the far end. The two sides are identical and not coupled, so the differential loss equals the loss of one side between 50 Ω ports. Like a board trace, the channel has no DC path to ground. The far end's 100 Ω termination belongs to each bench, not to the subcircuit. The circuit is ``circuits/channel.sp``, which ``python3 -m tunvik.channel_fit`` generates from the fit below.

=====  =========  ===================================================================
Port   Direction  Use
=====  =========  ===================================================================
inp    in         near-end pad, positive side (driver's ``txp``)
inn    in         near-end pad, negative side (driver's ``txn``)
outp   out        far-end pad, positive side, 50 Ω to ground or 100 Ω across in a bench
outn   out        far-end pad, negative side
vss    supply     return of the pads, the ladder and the line
=====  =========  ===================================================================

The pads are on-die, so they are written ``{200f*cfac}`` and spread with the corner. The trace and the ladder that stands for it are board parts, so they do not spread, and their internal nodes carry no on-die wire estimate.

The trace
---------

We first define the trace that the channel stands for, and then fit the ladder to it. It is a uniform 50 Ω line of 2 ns with three kinds of loss:

======================================  ==========================  ========================
Part                                    Value, per side             Loss at 12.5 GHz alone
======================================  ==========================  ========================
Conductor DC resistance                 25 Ω                        2.17 dB
Skin effect, R(1+j)·√(f/12.5 GHz)       R = 87.8 Ω at 12.5 GHz      7.58 dB
Dielectric, constant loss angle         tan δ = 0.00479             3.27 dB
Near-end and far-end pads               200 fF each                 0.62 dB each
======================================  ==========================  ========================

The parts add up to 14.26 dB, and together they give 14.25 dB. The skin term carries its internal inductance (the j), because a skin resistance that rises as √f without it is not causal and gives a pulse with a large pre-cursor. The dielectric is a constant-Q model, so it is causal too.

The split of the frequency-dependent loss is 70 % skin and 30 % dielectric at 12.5 GHz, on top of the DC resistance. We chose it for the far end's zero-forcing codes, which must stay 2 units inside the logic's clamps at every corner (Tunvik architecture, section Adaptation, and design review, finding R8). With a total of 122 units and null at 6, that needs main ≥ 82, so the pre and post codes together may take at most 40 units. The trade, on the chain-matrix model of the first ladder (the one with shunts to ground, below) with the generator's constants changed, at ss:

==============================================  ================
Trace                                           ss pre/main/post
==============================================  ================
skin only, no DC resistance                     8.0/81.5/32.5
70 % dielectric, no DC resistance               13.2/77.0/31.8
30 % dielectric, 25 Ω DC (the chosen trace)     6.5/84.6/30.9
==============================================  ================

DC resistance flattens the loss below 1 GHz and raises the main code by about 0.2 unit an ohm. More dielectric loss shortens the pulse's tail, which helps the eye, but raises the pre code and lowers main. The DC resistance of 25 Ω is high for a board trace alone, and it stands for the package's fine routing as well. Between 50 Ω ports it loses 1.94 dB at DC, where the trace is a plain series resistor, and 2.17 dB above about 40 MHz, where the trace's 100 nH a side outweighs it and the line is matched.

The ladder
----------

A ladder a few cells long that holds the whole loss is far shorter than the trace. If all the conductor loss sat in its series arms, its series resistance would be larger than the reactance of its own inductance, and it would act as an RC line, reflect up to 0.7 at its ports and give a different pulse (see the failure note on the short ladder). We avoid that for the frequency-dependent loss by making each shunt arm the dual of the skin sections in its series arm, Y = Z/(50 Ω)², which is Heaviside's condition R/L = G/C. Wherever the sections outweigh the DC resistance, each cell's image impedance is then 50 Ω, apart from the error of lumping, and the ladder's transfer is set by its series arms.

Each series arm holds four R ∥ L sections whose corners are 0.1, 0.8, 6.3 and 50 GHz. Their resistance rises from zero below the corner to R above it, so together they follow √f across the band with the right phase. Each shunt arm holds four series R–C branches, the duals of the sections, so its conductance rises with frequency as the dielectric's does and is zero at DC. The DC resistance has no dual. A board trace has no conductance to ground at DC, and the first fit's dual of it, 408.7 Ω from every junction to ground, pulled the lane's common mode down and drew 3.5 mA through the driver's loads (see the failure note on the channel's shunts to ground). So the whole DC resistance is one resistor in the middle series arm, and no branch of the channel conducts DC to ground.

Without its dual the DC resistance is not matched. At DC the ladder is a plain resistor and reflects 0.22, as the trace reflects 0.20. The trace's inductance takes over above about 40 MHz, but the ladder's sections add up to only about 6 nH a side, so the ladder still reflects 0.16 at 1 GHz and 0.075 at 6.25 GHz, where the trace reflects 0.015 and 0.005. The fit is on S21, and the reflection shows only where it meets the far pad's through the delay line (below).

We tried the DC resistance in three places, and the first fit's dual kept behind a series capacitor so that the cells stay matched above a low corner. These come from the chain-matrix model in trial scripts that we did not keep, each fitted and trimmed as below, with the driver's capacitance at ss:

===============================================  =====================  ===========================  ========
DC resistance                                    Reflection, 12.5 GHz   ss pre/main/post, spare      ss eye
===============================================  =====================  ===========================  ========
spread as the sections are (¼, ½, ¼ of it)       0.067                  7.0/82.5/32.5, 2.50          58.9 mV
in the two end arms                              0.118                  7.4/82.5/32.1, 2.51          58.8 mV
in the middle arm alone (chosen)                 0.014                  6.9/82.5/32.5, 2.52          60.3 mV
dual behind a capacitor, 30 MHz corner           0.063                  7.1/83.7/31.3, 3.65          48.9 mV
dual behind a capacitor, 100 MHz corner          0.061                  7.0/83.6/31.5, 3.58          49.5 mV
===============================================  =====================  ===========================  ========

With the dual behind a capacitor the cells' shunt conductance returns above the corner, so the fit keeps only 17 to 18 Ω in series and the loss below the corner falls to 1.3 to 1.5 dB. That shelf is a slow tail on the pulse, which the peak-distortion eye sums over its 400 cursors, and it costs 11 mV at ss. When the fit could also set the shunt's conductance, it drove it to zero. The middle arm gives the smallest reflection at 12.5 GHz and the same codes as the others, with two resistors fewer a side.

We fit the resistances to the trace's S21 with its 2 ns delay taken out, by least squares on the complex S21 from 10 MHz to 30 GHz, weighted by the spectrum of a 40 ps bit. The ladder is then scaled by one factor (0.9963) so that the whole channel with its pads gives 14.25 dB. The fit sets the DC resistance to 27.7 Ω, above the trace's 25 Ω. A matched trace loses R/(2·50 Ω) nepers to its resistance, 2.17 dB, but a lone series resistor loses only 20·log₁₀(1 + R/100 Ω), so the ladder needs 27.7 Ω to lose what the trace loses above 40 MHz. The delay line is 300 ps (``rel=10``), so the channel is 1.7 ns shorter than the trace it stands for, which only saves lane time, since the line is matched.

==========================================  ===================================================
Item                                        Value
==========================================  ===================================================
Cells                                       2 symmetric T cells (3 series arms, 2 shunt arms)
DC resistance                               27.71 Ω, in the middle series arm alone
Sections, whole ladder                      5.04, 13.6, 35.8 and 217 Ω
Largest S21 error of the fit                0.0078
Ladder's reflection                         0.161 at 1 GHz, 0.075 at 6.25 GHz, 0.014 at 12.5 GHz
Elements per side                           44 (41 in the ladder, 2 pads, 1 line)
==========================================  ===================================================

The first fit had 48 elements a side, the four more being the DC resistor of each end arm and the DC resistor of each shunt arm. The generator prints these figures and, with ``--report``, the loss budget, the codes' sensitivity to the driver, and the codes, eye and tail of the ladder beside those of the trace itself behind the same driver. All of them come from the chain-matrix model in ``tunvik/channel_fit.py``, which agrees with ngspice on the same netlist to 0.001 dB in loss and 0.001 units in the codes.

The ladder's reflection meets the far pad's through the delay line, 600 ps or 15 UI apart. In the first fit that made a bump of 1 % of the main cursor at cursor +15. The new ladder reflects more below 6 GHz and less at 12.5 GHz, and its echo is a dip of about 0.35 % under the trace's own smooth tail at cursors +14 and +15 and a rise of 0.3 % at +17 (``--report``, tt).

The bench
---------

The ``channel`` bench (``tunvik/channel_bench.py``) runs four ngspice decks on the netlist that signoff hands it, at the corner's ``cfac`` and ``rfac``.

#. Loss. Each side is driven through 50 Ω by a source of 0.5 V at 0° and 180°, and each far pin has 50 Ω to ground. An ``.ac`` from 0 to 100 GHz in 20 MHz steps gives Sdd21 = 2·(v(outp) − v(outn)). ``loss_db`` is −20·log₁₀ of the magnitude of Sdd21 at 12.5 GHz, and ``dc_loss_db`` the same at 0 Hz, where the pads are open, so it is the DC loss between 50 Ω ports.
#. Fit. The target is the trace with its whole delay between two pads of the corner's ``cfac`` (``channel_fit.target_loss_db``). ``fit_error_db_1g``, ``fit_error_db_6g25`` and ``fit_error_db_12g5`` are the loss of the run above less the target's at 1, 6.25 and 12.5 GHz, so a positive error means the netlist loses more. ``fit_error_db_worst`` is the error of largest magnitude from 0 Hz to 12.5 GHz, with its sign, and ``fit_error_worst_ghz`` where it lies. The target keeps the trace's 2 ns, so its pads' echo ripples every 250 MHz against the netlist's 1.7 GHz, and the worst error lies where the two ripples add.
#. DC point. An operating point with ``inp`` at 0.95 V and ``inn`` at −0.05 V, 0.5 V either side of a common mode of 0.45 V near the driver's, 100 Ω across ``outp`` and ``outn`` and nothing else there, and a 0 V source between the channel's ground pin and ground. ``dc_ground_current_ua`` is the magnitude of that source's current, and ``dc_series_ohm`` the series resistance a side that the far end's voltage gives, (1 V/V\ :sub:`far` − 1)·50 Ω. A missing or garbled operating point fails the bench.
#. Pulse. The same ports carry one NRZ bit of ±0.5 V per side: a PWL with linear 10 ps edges and 50 % points 40 ps apart, starting at 20 ps. A transient runs to 3 ns in steps of at most 0.25 ps. The reference is the inverse FFT of Sdd21·X/2, where X is the exact Fourier transform of the same PWL, with the spectrum padded with zeros to a 0.25 ps step. ``pulse_error_pct`` is the largest absolute difference between the two over the whole transient, as a percentage of the reference's peak. There is no time alignment, since both waveforms run on the source's own time axis.
#. Zero-forcing codes. The driver is taken in its Norton form: a unit differential current into its own loads of 50·rfac Ω per side, beside the driver's own output capacitance on each side (see below), with the channel and 50 Ω per side at the far end. The far-end voltage per unit current comes from an ``.ac`` on the same grid and turns into a pulse by the inverse FFT with the same bit. The far end samples at the pulse's largest sample, the phase with the largest main cursor, and takes cursors −2 to +2 at whole UIs from it. The taps c = (−pre, main, −post) solve Σⱼ cⱼ·p(i−j) = 0 for i = ±1, scaled so that pre + main + post = 122. ``zf_spare`` is the smallest distance, in units, from the clamps post ≤ 48, pre ≤ min(16, 48 − post), main ≥ 80, null ≥ 0 and from zero on pre and post.
#. Peak-distortion eye. The same pulse is sampled at the same phase from cursor −4 to +400, and the codes are rounded and clamped exactly as ``tunvik/zf.py`` does for the lane (``eye_code_pre``, ``eye_code_main``, ``eye_code_post``). With the equalised cursors q(k) = main·p(k) − pre·p(k+1) − post·p(k−1) and the unit current of 70 µA/rfac, ``pd_eye_mv`` is the unit current times q(0) less the sum of the magnitudes of q(k) over the other cursors. That is the worst case of the opening between the lowest one and the highest zero, which the lane's eye height measures on its PRBS, so the lane should read more. It leaves out the driver's edges and output conductance, so it is an estimate. ``cursor_tail_ratio`` is the sum of \|p(k)\| from cursor +2 to +400 over the main cursor, the part of the tail that the three taps leave alone.

The measurement functions (``loss_at``, ``fit_error_db``, ``worst_fit_error``, ``read_dc_point``, ``series_resistance``, ``pwl_spectrum``, ``inverse_fft``, ``pulse_from_s21``, ``pulse_error_pct``, ``sample_cursors``, ``zero_forcing``, ``clamp_spare``, ``tap_responses``, ``peak_distortion_eye``, ``tail_ratio``, ``side_admittance``, ``capacitance_at``) are importable, and ``tests/test_channel_bench.py`` holds their known-answer tests. ``channel_fit.grounded_pins`` follows the netlist's resistors, inductors, sources and lines and names every pin that reaches the ground pin. ``tests/test_channel_fit.py`` holds it empty on the committed netlist, runs the bench's DC deck on that netlist in ngspice, and runs the same deck on a test channel with 400 Ω shunts (``tests/cases/channel_dc_shunt.sp``), whose current it knows. The bench also writes ``channel_loss.png`` into its run folder, and into ``$TUNVIK_PLOT_DIR`` when that is set.

Results
-------

Made by ``signoff sim signoff/tunvik.toml channel --corner CORNER --out build/sim/m4-channel-CORNER`` with the driver's capacitance of the present driver (section The driver's own capacitance), on the schematic, and the same in the CI run of commit 816e909 (the generated netlist in ngspice). The rows ``channel_loss`` (14.0 to 14.5 dB) and ``channel_pulse`` (at most 5 %) are judged at tt only, since the loss is specified with nominal pads. Our own row ``channel_dc_ground`` (at most 0.001 µA, design review finding R22) is judged at every corner. The fault ``channel_shunt_to_ground`` puts one 408.7 Ω shunt back into a copy of the netlist, and on such a copy the row read 2325 µA at tt (``signoff sim`` on a configuration that names the patched copy, run by hand).

=========================  ========  ========  ========
Figure                     tt        ss        ff
=========================  ========  ========  ========
loss_db                    14.25     14.76     13.80
dc_loss_db                 2.12      2.12      2.12
dc_series_ohm              27.71     27.71     27.71
dc_ground_current_ua       3.5e-12   3.5e-12   3.5e-12
fit_error_db_1g            0.054     0.048     0.061
fit_error_db_6g25          0.066     0.096     0.041
fit_error_db_12g5          0.000     0.037     −0.033
fit_error_db_worst         0.23      0.28      0.19
fit_error_worst_ghz        6.80      6.80      6.80
pulse_error_pct            0.0048    0.0034    0.0070
pulse_peak_mv              181.8     177.4     185.9
driver_capacitance_ff      79        75        87
cursor_main_mv_per_ma      17.70     18.72     16.11
cursor_pre_ratio           0.0713    0.0909    0.0573
cursor_post_ratio          0.389     0.420     0.359
cursor_tail_ratio          0.753     0.817     0.693
zf_pre                     6.01      7.42      4.97
zf_main                    84.25     81.64     86.70
zf_post                    31.75     32.94     30.33
zf_spare                   4.25      1.64      4.97
eye_code_pre               6         7         5
eye_code_main              84        82        87
eye_code_post              32        33        30
pd_eye_mv                  68.6      58.0      79.9
=========================  ========  ========  ========

No DC current reaches ground: the 3.5 fA is ngspice's rounding. With the present driver's capacitance, nearly twice the former (its tap pairs grew from 7 to 11 fins a unit for the tail DAC's headroom), the zero-forcing codes of this Norton estimate keep 4.25 and 4.97 units to spare at tt and ff but only 1.64 at ss, under the 2 units of finding R8, with main ≥ 80 the nearest clamp. That miss stands in the pending list. The codes that the RTL trains on the transistor pulses, which include the real driver, keep 3 units at ss (the model bench's ``clamp_spare``, codes 6/85/34/3), so the lane itself holds R8. The peak-distortion eye is 58.0 mV at ss, nearly twice the specification's 30 mV. Most of what it loses is the skin tail beyond cursor +1, which a three-tap FFE leaves alone.

.. image:: plots/channel_loss.png

The plot is the magnitude of Sdd21 from the tt run above, made with ``TUNVIK_PLOT_DIR=doc/plots``. Its ripple of 1.7 GHz period is the echo between the ladder and the far pad.

Against the first fit
---------------------

We ran the same bench on the first fit's netlist (``circuits/channel.sp`` of commit 88581a3) through a copy of the configuration that names that file, at the same three corners, on the schematic. Both columns of this comparison take the former driver's capacitance (42, 40 and 47 fF), so the codes and eyes here are those of the fits alone. Both fits lose 2.12 dB at DC, but in different ways. The first ladder had 12.24 Ω in series and 408.7 Ω to ground at each junction, and being matched it lost half of its DC loss to those shunts. The new one loses all of it in its 27.71 Ω of series resistance, and with the same drive it sends nothing to ground, where the first sent 4.3 mA. Its ``dc_series_ohm`` of 13.88 is the far end's reading with the shunts in place, not a series resistance.

=========================  ===========  ========  ===========  ========  ===========  ========
Figure                     tt, first    tt        ss, first    ss        ff, first    ff
=========================  ===========  ========  ===========  ========  ===========  ========
loss_db                    14.25        14.25     14.76        14.76     13.80        13.80
dc_loss_db                 2.12         2.12      2.12         2.12      2.12         2.12
dc_ground_current_ua       4308         0         4308         0         4308         0
fit_error_db_1g            0.074        0.054     0.072        0.048     0.077        0.061
fit_error_db_6g25          −0.037       0.066     −0.036       0.096     −0.035       0.041
fit_error_db_12g5          0.000        0.000     0.037        0.037     −0.033       −0.033
fit_error_db_worst         −0.50        0.23      −0.59        0.28      −0.41        0.19
fit_error_worst_ghz        11.64        6.80      11.64        6.80      11.66        6.80
pulse_error_pct            0.0046       0.0048    0.0032       0.0034    0.0067       0.0070
cursor_post_ratio          0.367        0.379     0.390        0.409     0.349        0.351
cursor_tail_ratio          0.713        0.739     0.740        0.800     0.693        0.683
zf pre/main/post           5.74/85.72/  5.56/     6.82/83.66/  6.94/     4.70/87.47/  4.55/
                           30.53        85.08/    31.52        82.52/    29.84        87.44/
                                        31.36                  32.54                  30.01
zf_spare                   5.72         5.08      3.66         2.52      4.70         4.55
pd_eye_mv                  70.7         68.9      61.1         60.3      81.5         81.3
=========================  ===========  ========  ===========  ========  ===========  ========

The pulse's tail is longer now, most at ss, where ``cursor_tail_ratio`` rose from 0.740 to 0.800 and the first post-cursor from 0.390 to 0.409 of the main one. At DC the ladder's input is 78 Ω, where the first one's was 50 Ω. Behind the driver's own load of 60 Ω at ss that gives the far end 2 % more DC gain than the first ladder gave at the same DC loss, and behind 40 Ω at ff 2 % less, which is how the tail moved at those two corners. At tt the two agree at DC, and we put the longer tail down to the new ladder's reflection of 0.1 to 0.2 up to a few GHz, which we have not separated out. The trace itself has the longer tail too: behind the same driver its tail is 0.755, 0.832 and 0.681 at tt, ss and ff, and its codes at ss are 7.1/82.9/32.0 with 2.9 units to spare (``python3 -m tunvik.channel_fit --report``, chain-matrix model). So the first fit flattered the ss codes by about 0.8 units, and the new one sits between the two. The main code at ss fell by 1.1 units to 82.52 and the eye at ss by 0.8 mV. The worst fit error up to 12.5 GHz halved. It moved from near 11.6 GHz, where the first ladder lost 0.5 dB less than the trace, to a ripple at 6.8 GHz.

In the lane, at DC, the driver's pins now see 100 Ω plus twice 27.7 Ω across instead of the first fit's shunts. The common mode is then the driver bench's, and with all 128 units on one side the low side sits about 24 mV under the driver bench's during a long run of equal bits. That is our estimate from the loads (50 Ω each and 155 Ω across, against 100 Ω on the driver bench, at 8.96 mA), not a run, and the trace's own 25 Ω would give 22 mV.

The driver's own capacitance
----------------------------

The real driver adds the drain capacitance of its tap pairs to the near-end pad. We measure it on the transistor ``txdrv`` with ``python3 -m tunvik.channel_fit --driver CORNER``, a plain ngspice deck at each corner. The three ``cmlmux4`` blocks hold their gates at static levels with window 0 open, ``txbias`` sets the tails, the code is main 86, post 30, pre 5 and null 7, and 100 Ω lies across ``txp`` and ``txn``. An ``.ac`` drives 1 A into ``txp`` and out of ``txn``, and the per-side admittance in differential mode is twice the admittance between the pins less the termination's. Two stream states are run: a lone one (main high, pre and post low) and the middle of a run of ones (all three high).

The capacitance covers everything on ``txp`` and ``txn`` inside the driver: the drains of the main, pre, post and null pairs (1512 fins a side), their gate–drain overlap into the mux outputs, and, through the pairs that conduct, the source nodes and the tail DACs below them. The pads are not in it. The loads are ideal resistors, so they add only conductance.

The table comes from that command on the circuits of commit bddf93d (schematic), whose tap pairs have 11 fins a unit, 2112 fins a side over the four pairs.

======  =====  ===============  ===============  ===============
Corner  State  1 GHz            6.25 GHz         12.5 GHz
======  =====  ===============  ===============  ===============
tt      lone   75.1 fF, 42.1 Ω  78.3 fF, 41.8 Ω  79.0 fF, 40.4 Ω
tt      run    46.7 fF, 47.7 Ω  49.1 fF, 48.2 Ω  56.2 fF, 49.5 Ω
ss      lone   77.1 fF, 50.2 Ω  74.5 fF, 49.5 Ω  72.3 fF, 47.1 Ω
ss      run    51.7 fF, 55.8 Ω  52.8 fF, 56.3 Ω  59.6 fF, 57.1 Ω
ff      lone   83.9 fF, 32.8 Ω  86.9 fF, 32.6 Ω  86.8 fF, 31.7 Ω
ff      run    48.4 fF, 38.3 Ω  50.2 fF, 38.7 Ω  56.2 fF, 39.7 Ω
======  =====  ===============  ===============  ===============

With the 7-fin pairs the capacitance fell with frequency, because the source node of a conducting pair is a large capacitance behind the pair's output resistance, which looks like a capacitance at 1 GHz and like a resistance at 12.5 GHz. With the 11-fin pairs the lone one's capacitance barely moves with frequency and the run of ones' rises, since the drains of the wider pairs now dominate. The bench takes the larger of the two states at 6.25 GHz, rounded up, as 79, 75 and 87 fF at tt, ss and ff (42, 40 and 47 fF with the 7-fin pairs). The table is a snapshot of the driver as it stands, and the bench's values must follow it when the driver changes.

Note that the per-side resistance is below the 50·rfac load (40 Ω against 50 Ω at tt in the lone state), since the conducting pairs have a finite output resistance. The Norton model keeps 50·rfac, so its eye is optimistic. The same command also runs the chain-matrix model with the whole measured admittance in place of the load and the lumped capacitance:

======  ============================  ============================
Corner  Lone one                      Run of ones
======  ============================  ============================
tt      6.1/84.6/31.3, spare 4.6,     5.8/85.4/30.8, spare 5.4,
        eye 62.8 mV                   eye 68.0 mV
ss      6.9/82.1/33.0, spare 2.1,     7.3/82.6/32.1, spare 2.6,
        eye 54.9 mV                   eye 56.8 mV
ff      4.8/87.1/30.1, spare 4.8,     4.8/87.8/29.3, spare 4.8,
        eye 72.8 mV                   eye 79.4 mV
======  ============================  ============================

The codes (unrounded pre/main/post) stay within 1.1 units of the lumped model's, and the lumped model's main code is the lower one at every corner, so the lumped capacitance is the safe side for the zero-forcing log. With the whole admittance the spare at ss is 2.1 and 2.6 units, against the lumped model's 1.64. The new ladder's input is further from 50 Ω at low frequencies, so the driver's output resistance, below 50·rfac, now matters more. The eye loses up to 18 mV to the output conductance, most at ff, where the lone one's low output sits deepest. The lane measures the real eye.

The codes and the eye move with the driver's capacitance and with the speed of its current edges. These figures come from ``python3 -m tunvik.channel_fit --report``, on the chain-matrix model with the bench's bit and sampling rule. The edge cases put one pole of 5 or 10 ps on the Norton current as a stand-in for the pairs' switching.

==========================  ========================  ========================  ========================
Driver                      tt codes, spare, eye      ss codes, spare, eye      ff codes, spare, eye
==========================  ========================  ========================  ========================
no capacitance              5/86/31, 5.2, 71.3 mV     6/84/32, 3.5, 60.6 mV     4/88/30, 4.3, 83.1 mV
measured capacitance        6/84/32, 4.2, 68.6 mV     7/82/33, 1.6, 58.0 mV     5/87/30, 5.0, 79.9 mV
measured and 50 fF          7/83/32, 3.1, 65.8 mV     8/80/34, 0.4, 55.5 mV     6/86/31, 5.6, 78.5 mV
measured, 5 ps edge         8/82/32, 2.2, 64.6 mV     9/80/33, −0.1, 54.2 mV    7/85/31, 4.6, 76.5 mV
measured, 10 ps edge        10/80/34, −1.7, 56.7 mV   11/80/34, −3.8, 45.3 mV   9/80/33, 0.3, 67.1 mV
==========================  ========================  ========================  ========================

The codes are pre/main/post after rounding and clamping, and the spare is that of the unrounded codes. The eye stays above 45 mV at ss in every case, so the loss split holds for the eye. The clamp spare is the tighter margin, and both the new fit and the wider pairs take from it. With the 7-fin pairs' 40 fF at ss the new fit held 2 units with up to about 20 fF more or a current edge of up to about 2.5 ps (one pole), and the 11-fin pairs' 75 fF now leave 1.6 units with ideal edges. At 5 ps main at ss falls to 79.9, and at 10 ps well under the clamp of 80. The trace itself would leave 0.4 units more than the ladder at ss. The lane's codes come from the transistor pulses, so they include the real edges, and the lane's logged codes at ss are the check.
