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

The generator prints these figures and, with ``--report``, the loss budget and the codes' sensitivity to the driver below. All of them come from the chain-matrix model in ``tunvik/channel_fit.py``, which agrees with ngspice on the same netlist to 0.01 dB in loss and 0.001 units in the codes.

The ladder's small reflection meets the far pad's through the delay line, so the pulse has an echo of about 1 % of its peak 600 ps after it (cursor 15). Three cells would bring it to 0.6 %, at 66 elements a side.

The bench
---------

The ``channel`` bench (``tunvik/channel_bench.py``) runs three ngspice decks on the netlist that signoff hands it, at the corner's ``cfac`` and ``rfac``.

#. Loss. Each side is driven through 50 Ω by a source of 0.5 V at 0° and 180°, and each far pin has 50 Ω to ground. An ``.ac`` from 0 to 100 GHz in 20 MHz steps gives Sdd21 = 2·(v(outp) − v(outn)). ``loss_db`` is −20·log₁₀ of the magnitude of Sdd21 at 12.5 GHz, and ``dc_loss_db`` the same at 0 Hz.
#. Pulse. The same ports carry one NRZ bit of ±0.5 V per side: a PWL with linear 10 ps edges and 50 % points 40 ps apart, starting at 20 ps. A transient runs to 3 ns in steps of at most 0.25 ps. The reference is the inverse FFT of Sdd21·X/2, where X is the exact Fourier transform of the same PWL, with the spectrum padded with zeros to a 0.25 ps step. ``pulse_error_pct`` is the largest absolute difference between the two over the whole transient, as a percentage of the reference's peak. There is no time alignment, since both waveforms run on the source's own time axis.
#. Zero-forcing codes. The driver is taken in its Norton form: a unit differential current into its own loads of 50·rfac Ω per side, beside the driver's own output capacitance on each side (see below), with the channel and 50 Ω per side at the far end. The far-end voltage per unit current comes from an ``.ac`` on the same grid and turns into a pulse by the inverse FFT with the same bit. The far end samples at the pulse's largest sample, the phase with the largest main cursor, and takes cursors −2 to +2 at whole UIs from it. The taps c = (−pre, main, −post) solve Σⱼ cⱼ·p(i−j) = 0 for i = ±1, scaled so that pre + main + post = 122. ``zf_spare`` is the smallest distance, in units, from the clamps post ≤ 48, pre ≤ min(16, 48 − post), main ≥ 80, null ≥ 0 and from zero on pre and post.
#. Peak-distortion eye. The same pulse is sampled at the same phase from cursor −4 to +400, and the codes are rounded and clamped exactly as ``tunvik/zf.py`` does for the lane (``eye_code_pre``, ``eye_code_main``, ``eye_code_post``). With the equalised cursors q(k) = main·p(k) − pre·p(k+1) − post·p(k−1) and the unit current of 70 µA/rfac, ``pd_eye_mv`` is the unit current times q(0) less the sum of the magnitudes of q(k) over the other cursors. That is the worst case of the opening between the lowest one and the highest zero, which the lane's eye height measures on its PRBS, so the lane should read more. It leaves out the driver's edges and output conductance, so it is an estimate.

The measurement functions (``loss_at``, ``pwl_spectrum``, ``inverse_fft``, ``pulse_from_s21``, ``pulse_error_pct``, ``sample_cursors``, ``zero_forcing``, ``clamp_spare``, ``tap_responses``, ``peak_distortion_eye``, ``side_admittance``, ``capacitance_at``) are importable, and ``tests/test_channel_bench.py`` holds their known-answer tests. The bench also writes ``channel_loss.png`` into its run folder, and into ``$TUNVIK_PLOT_DIR`` when that is set.

Results
-------

Made by ``signoff sim signoff/tunvik.toml channel --corner CORNER`` on the schematic (the generated netlist in ngspice). The rows ``channel_loss`` (14.0 to 14.5 dB) and ``channel_pulse`` (at most 5 %) are judged at tt only, since the loss is specified with nominal pads.

=======================  ========  ========  ========
Figure                   tt        ss        ff
=======================  ========  ========  ========
loss_db                  14.25     14.76     13.80
dc_loss_db               2.12      2.12      2.12
pulse_error_pct          0.0046    0.0032    0.0067
pulse_peak_mv            184.4     180.4     188.0
driver_capacitance_ff    42        40        47
cursor_main_mv_per_ma    18.24     19.32     16.60
cursor_pre_ratio         0.0670    0.0815    0.0537
cursor_post_ratio        0.367     0.390     0.349
zf_pre                   5.74      6.82      4.70
zf_main                  85.72     83.66     87.47
zf_post                  30.53     31.52     29.84
zf_spare                 5.72      3.66      4.70
eye_code_pre             6         7         5
eye_code_main            86        84        87
eye_code_post            31        32        30
pd_eye_mv                70.7      61.1      81.5
=======================  ========  ========  ========

The zero-forcing codes sit inside the clamps with at least 3.6 units to spare at every corner. The nearest clamp is main ≥ 80 at ss and the zero floor of pre at tt and ff. The peak-distortion eye is 61.1 mV at ss, twice the specification's 30 mV. Most of what it loses is the skin tail beyond cursor +1, which a three-tap FFE leaves alone.

.. image:: plots/channel_loss.png

The plot is the magnitude of Sdd21 from the tt run above, made with ``TUNVIK_PLOT_DIR=doc/plots``. Its ripple of 1.7 GHz period is the echo between the ladder and the far pad.

The driver's own capacitance
----------------------------

The real driver adds the drain capacitance of its tap pairs to the near-end pad. We measure it on the transistor ``txdrv`` with ``python3 -m tunvik.channel_fit --driver CORNER``, a plain ngspice deck at each corner. The three ``cmlmux4`` blocks hold their gates at static levels with window 0 open, ``txbias`` sets the tails, the code is main 86, post 30, pre 5 and null 7, and 100 Ω lies across ``txp`` and ``txn``. An ``.ac`` drives 1 A into ``txp`` and out of ``txn``, and the per-side admittance in differential mode is twice the admittance between the pins less the termination's. Two stream states are run: a lone one (main high, pre and post low) and the middle of a run of ones (all three high).

The capacitance covers everything on ``txp`` and ``txn`` inside the driver: the drains of the main, pre, post and null pairs (1512 fins a side), their gate–drain overlap into the mux outputs, and, through the pairs that conduct, the source nodes and the tail DACs below them. The pads are not in it. The loads are ideal resistors, so they add only conductance.

======  =====  ===============  ===============  ===============
Corner  State  1 GHz            6.25 GHz         12.5 GHz
======  =====  ===============  ===============  ===============
tt      lone   67.8 fF, 40.0 Ω  41.7 fF, 39.8 Ω  39.1 fF, 39.1 Ω
tt      run    67.8 fF, 46.7 Ω  39.2 fF, 46.2 Ω  37.4 fF, 45.7 Ω
ss      lone   50.8 fF, 48.1 Ω  39.4 fF, 47.7 Ω  36.6 fF, 46.7 Ω
ss      run    62.3 fF, 54.6 Ω  38.2 fF, 53.9 Ω  36.1 fF, 53.1 Ω
ff      lone   89.7 fF, 31.2 Ω  46.3 fF, 31.0 Ω  43.3 fF, 30.6 Ω
ff      run    77.6 fF, 37.6 Ω  42.4 fF, 37.2 Ω  40.3 fF, 36.9 Ω
======  =====  ===============  ===============  ===============

The capacitance falls with frequency because the source node of a conducting pair is a large capacitance behind the pair's output resistance, which looks like a capacitance at 1 GHz and like a resistance at 12.5 GHz. The bench takes the larger of the two states at 6.25 GHz, rounded up to 42, 40 and 47 fF at tt, ss and ff. The table is a snapshot of the driver as it stands, and the bench's values must follow it when the driver changes.

Note that the per-side resistance is below the 50·rfac load (40 Ω against 50 Ω at tt in the lone state), since the conducting pairs have a finite output resistance. The Norton model keeps 50·rfac, so its eye is optimistic. The same command also runs the chain-matrix model with the whole measured admittance in place of the load and the lumped capacitance:

======  ============================  ============================
Corner  Lone one                      Run of ones
======  ============================  ============================
tt      5.7/85.8/30.5, spare 5.7,     5.7/85.7/30.6, spare 5.7,
        eye 58.5 mV                   eye 66.5 mV
ss      6.4/84.0/31.6, spare 4.0,     6.9/83.7/31.4, spare 3.7,
        eye 52.4 mV                   eye 55.9 mV
ff      4.6/87.4/29.9, spare 4.6,     4.7/87.4/29.9, spare 4.7,
        eye 64.3 mV                   eye 76.6 mV
======  ============================  ============================

The codes (unrounded pre/main/post) stay within 0.4 units of the lumped model's, so the lumped capacitance is enough for the zero-forcing log. The eye loses up to 17 mV to the output conductance, most at ff, where the lone one's low output sits deepest. The lane measures the real eye.

The codes and the eye move with the driver's capacitance and with the speed of its current edges. These figures come from ``python3 -m tunvik.channel_fit --report``, on the chain-matrix model with the bench's bit and sampling rule. The edge cases put one pole of 5 or 10 ps on the Norton current as a stand-in for the pairs' switching.

==========================  ========================  ========================  ========================
Driver                      tt codes, spare, eye      ss codes, spare, eye      ff codes, spare, eye
==========================  ========================  ========================  ========================
no capacitance              5/87/30, 5.4, 71.1 mV     6/85/31, 4.6, 61.6 mV     4/88/29, 4.5, 81.5 mV
measured capacitance        6/86/31, 5.7, 70.7 mV     7/84/32, 3.7, 61.1 mV     5/87/30, 4.7, 81.5 mV
measured and 50 fF          6/85/31, 4.6, 68.5 mV     7/82/32, 2.4, 58.7 mV     5/87/30, 5.3, 79.8 mV
measured, 5 ps edge         7/84/31, 3.7, 66.7 mV     8/82/32, 1.7, 57.5 mV     6/85/30, 5.3, 76.5 mV
measured, 10 ps edge        9/80/33, −0.5, 58.3 mV    11/80/34, −2.1, 49.7 mV   8/81/33, 0.9, 69.5 mV
==========================  ========================  ========================  ========================

The codes are pre/main/post after rounding and clamping, and the spare is that of the unrounded codes. The eye stays above 49 mV at ss in every case, so the loss split holds for the eye. The clamp spare is the tighter margin. It holds 2 units with the measured capacitance and about 60 fF more, but a current edge slower than about 4.5 ps (one pole) takes main at ss under 82, and at 10 ps the zero-forcing main code falls under the clamp of 80. The lane's codes come from the transistor pulses, so they include the real edges, and the lane's logged codes at ss are the check.
