Channel
=======

The channel is the bench's model of the board trace and package between the transmitter and the far end. Each side is a 200 fF pad at the near end, a short ladder that carries all of the trace's loss, a lossless 50 Ω line that carries its delay, and a 200 fF pad at the far end. The two sides are identical and not coupled, so the differential loss equals the loss of one side between 50 Ω ports. The far end's 100 Ω termination belongs to each bench, not to the subcircuit. The circuit is ``circuits/channel.sp``, which ``python3 -m tunvik.channel_fit`` generates from the fit below.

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

The split of the frequency-dependent loss is 70 % skin and 30 % dielectric at 12.5 GHz, on top of the DC resistance. We chose it for the far end's zero-forcing codes, which must stay 2 units inside the logic's clamps at every corner (Tunvik architecture, section Adaptation, and design review, finding R8). With a total of 122 units and null at 6, that needs main ≥ 82, so the pre and post codes together may take at most 40 units. The trade, on the chain-matrix model with the generator's constants changed, at ss:

==============================================  ================
Trace                                           ss pre/main/post
==============================================  ================
skin only, no DC resistance                     8.0/81.5/32.5
70 % dielectric, no DC resistance               13.2/77.0/31.8
30 % dielectric, 25 Ω DC (the chosen trace)     6.5/84.6/30.9
==============================================  ================

DC resistance flattens the loss below 1 GHz and raises the main code by about 0.2 unit an ohm. More dielectric loss shortens the pulse's tail, which helps the eye, but raises the pre code and lowers main. The DC resistance of 25 Ω (2.1 dB at DC through the ladder) is high for a board trace alone, and it stands for the package's fine routing as well.

The ladder
----------

A ladder a few cells long that holds the whole loss is far shorter than the trace. If all the conductor loss sat in its series arms, its series resistance would be larger than the reactance of its own inductance, and it would act as an RC line, reflect up to 0.7 at its ports and give a different pulse (see the failure note on the short ladder). We avoid that by making each shunt arm the dual of its series arm, Y = Z/(50 Ω)², which is Heaviside's condition R/L = G/C. Each cell's image impedance is then 50 Ω at every frequency, apart from the error of lumping, and the ladder's transfer is set by its series arm alone.

Each series arm is a DC resistor in series with four R ∥ L sections whose corners are 0.1, 0.8, 6.3 and 50 GHz. Their resistance rises from zero below the corner to R above it, so together they follow √f across the band with the right phase. The shunt arm holds a resistor and four series R–C branches, the duals of the series parts, so its conductance rises with frequency as the dielectric's does. Both kinds of loss live in both arms, half in each.

We fit the resistances to the trace's S21 with its 2 ns delay taken out, by least squares on the complex S21 from 10 MHz to 30 GHz, weighted by the spectrum of a 40 ps bit. The ladder is then scaled by one factor (0.9966) so that the whole channel with its pads gives 14.25 dB. The delay line is 300 ps (``rel=10``), so the channel is 1.7 ns shorter than the trace it stands for, which only saves lane time, since the line is matched.

==========================================  ===================================================
Item                                        Value
==========================================  ===================================================
Cells                                       2 symmetric T cells (3 series arms, 2 shunt arms)
Series resistance, whole ladder             12.24 Ω DC, sections 5.05, 13.6, 36.2 and 219 Ω
Largest S21 error of the fit                0.0077 (0.14 dB, 1°)
Ladder's reflection                         0.005 at 1 GHz, 0.031 at 6.25 GHz, 0.062 at 12.5 GHz
Elements per side                           48 (45 in the ladder, 2 pads, 1 line)
==========================================  ===================================================

The generator prints these figures and, with ``--report``, the loss budget and the codes' sensitivity below. All of them come from the chain-matrix model in ``tunvik/channel_fit.py``, which agrees with ngspice on the same netlist to 0.01 dB in loss and 0.001 units in the codes.

The ladder's small reflection meets the far pad's through the delay line, so the pulse has an echo of about 1 % of its peak 600 ps after it (cursor 15). Three cells would bring it to 0.6 %, at 66 elements a side.

The bench
---------

The ``channel`` bench (``tunvik/channel_bench.py``) runs three ngspice decks on the netlist that signoff hands it, at the corner's ``cfac`` and ``rfac``.

#. Loss. Each side is driven through 50 Ω by a source of 0.5 V at 0° and 180°, and each far pin has 50 Ω to ground. An ``.ac`` from 0 to 100 GHz in 20 MHz steps gives Sdd21 = 2·(v(outp) − v(outn)). ``loss_db`` is −20·log₁₀ of the magnitude of Sdd21 at 12.5 GHz, and ``dc_loss_db`` the same at 0 Hz.
#. Pulse. The same ports carry one NRZ bit of ±0.5 V per side: a PWL with linear 10 ps edges and 50 % points 40 ps apart, starting at 20 ps. A transient runs to 3 ns in steps of at most 0.25 ps. The reference is the inverse FFT of Sdd21·X/2, where X is the exact Fourier transform of the same PWL, with the spectrum padded with zeros to a 0.25 ps step. ``pulse_error_pct`` is the largest absolute difference between the two over the whole transient, as a percentage of the reference's peak. There is no time alignment, since both waveforms run on the source's own time axis.
#. Zero-forcing codes. The driver is taken in its Norton form: a unit differential current into its own loads of 50·rfac Ω per side, with the channel and 50 Ω per side at the far end. The far-end voltage per unit current comes from an ``.ac`` on the same grid and turns into a pulse by the inverse FFT with the same bit. The far end samples at the pulse's largest sample, the phase with the largest main cursor, and takes cursors −2 to +2 at whole UIs from it. The taps c = (−pre, main, −post) solve Σⱼ cⱼ·p(i−j) = 0 for i = ±1, scaled so that pre + main + post = 122. ``zf_spare`` is the smallest distance, in units, from the clamps post ≤ 48, pre ≤ min(16, 48 − post), main ≥ 80, null ≥ 0 and from zero on pre and post.

The measurement functions (``loss_at``, ``pwl_spectrum``, ``inverse_fft``, ``pulse_from_s21``, ``pulse_error_pct``, ``sample_cursors``, ``zero_forcing``, ``clamp_spare``) are importable, and ``tests/test_channel_bench.py`` holds their known-answer tests. The bench also writes ``channel_loss.png`` into its run folder, and into ``$TUNVIK_PLOT_DIR`` when that is set.

Results
-------

Made by ``signoff sim signoff/tunvik.toml channel --corner CORNER`` on the schematic (the generated netlist in ngspice). The rows ``channel_loss`` (14.0 to 14.5 dB) and ``channel_pulse`` (at most 5 %) are judged at tt only, since the loss is specified with nominal pads.

=======================  ========  ========  ========
Figure                   tt        ss        ff
=======================  ========  ========  ========
loss_db                  14.25     14.77     13.80
dc_loss_db               2.12      2.12      2.12
pulse_error_pct          0.0046    0.0032    0.0067
pulse_peak_mv            184.4     180.4     188.0
cursor_main_mv_per_ma    18.44     19.58     16.75
cursor_pre_ratio         0.0628    0.0766    0.0506
cursor_post_ratio        0.357     0.378     0.342
zf_pre                   5.43      6.48      4.46
zf_main                  86.51     84.58     88.10
zf_post                  30.06     30.94     29.44
zf_spare                 5.43      4.58      4.46
=======================  ========  ========  ========

The zero-forcing codes sit inside the clamps with at least 4.4 units to spare at every corner. The nearest clamp is main ≥ 80 at ss and the zero floor of pre at tt and ff.

.. image:: plots/channel_loss.png

The plot is the magnitude of Sdd21 from the tt run above, made with ``TUNVIK_PLOT_DIR=doc/plots``. Its ripple of 1.7 GHz period is the echo between the ladder and the far pad.

The driver's own capacitance
----------------------------

The real driver adds the drain capacitance of its pairs to the near-end pad, which the bench's Norton source leaves out. It costs about 1.5 units of main for each 50 fF at ss. These figures come from the chain-matrix model (``python3 -m tunvik.channel_fit --report``), with the extra capacitance scaled by cfac.

================  ==================  ==================  ==================
Extra at the pad  tt pre/main/post    ss pre/main/post    ff pre/main/post
================  ==================  ==================  ==================
none              5.4/86.5/30.1       6.5/84.6/30.9       4.5/88.1/29.4
50 fF             5.9/85.5/30.5       7.2/83.2/31.7       4.8/87.5/29.7
100 fF            6.5/84.4/31.0       8.0/81.6/32.4       5.2/86.9/29.9
================  ==================  ==================  ==================

At 100 fF the main code at ss falls under 82, so the spare of 2 units holds up to about 85 fF of driver capacitance a side. The lane's codes come from the transistor pulses, so they include it.
