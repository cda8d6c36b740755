Lane bench
==========

The lane bench runs the whole transmitter slice on transistors at one corner, from the bench's clocks and the flops' words to the far-end termination, and compares the bits that arrive with those sent. It is the ``lane`` command bench of ``signoff/tunvik.toml`` (``python3 -m tunvik.bench lane``), and its script is ``tunvik/lane.py``. Every run is a plain ngspice deck that one deck builder writes from the netlist that signoff hands the bench, with the levels above the listed cells (``toggle``, ``mux2``, ``flop``) included from ``circuits/``.

The deck
--------

The bench drives the quadrature clocks exactly as the clock path does (see the clock path's own page), so the clock path sees the same edges in both benches. ``clkin`` feeds one ``dcc`` for I and one for Q at code 32, and ``clkbuf`` drives the four phase spines into the retime flops, the three muxes and ``clkdiv``. The data enters through the logic's output register, 16 kit flops (``DFFHQNx1_ASAP7_75t_R``) clocked by ``ck1g5``. Since the flop gives QN, each D pin takes the complement of its word bit. The flops feed ``ser16``, then ``retime``, the three ``cmlmux4`` (pre, main and post, with ``units`` 16, 128 and 48), ``txdrv`` with its codes, the channel and 100 Ω across the far-end pads.

=============================  ==============================================================================
Source                         Form
=============================  ==============================================================================
clock pins                     ``pulse(0 {vdd} T0 15p 15p 65p 160p)`` and its complement, T0 of 0 and 40 ps,
                               each pin through 50 Ω
divider reset                  ``rstn`` low, released at 200 ps with a 15 ps edge, through 50 Ω
flop words                     rail to rail, 20 ps edges, through 100 Ω, changing 320 ps before the ``ck1g5``
                               rising edge that takes them
``dcc`` codes, txdrv codes     static sources at vdd or 0, most significant bit first
IREF                           50 µA/rfac from a bench current source into ``txbias``
``ib``, ``qb`` of ``clkin``    one inverter of 6+4 fins each, the copy of a ``dcc`` input that the clock
                               path asks for
``ck781``                      the clock pin of one kit flop, for the logic's first register
termination                    100 Ω across ``outp`` and ``outn``, which does not spread
=============================  ==============================================================================

The IP's blocks run from one supply source (``Vip``), and the kit flops, the bench's loads and the current source run from another (``Vbench``), so the energy counts the data path and the clock buffers only. Every net that the bench adds carries ``{0.15f*wire*cfac}``.

Running it
----------

A run has five kinds of transient, and each stops with an error when ngspice fails or stops short. The maximum time step is 1 ps, and the decks use the KLU solver, which ran a 400 ps piece of a pulse run in 52 CPU seconds against 118 with the default one.

#. Clock probe. The clock path and ``clkdiv`` alone, from zero volts, show where the divider puts the rising edges of ``ck1g5`` after the reset. The first of them takes word 0, and every word changes half a ``ck1g5`` period before its edge. Each later run checks its own ``ck1g5`` against these edges (within 32 ps) and that no word changes within a quarter period of an edge.
#. Settle. The lane runs once from zero volts for twelve clock cycles sending zeros, until the zeros have passed every stage and reached the driver, and we keep the voltage of every logic node at the end. The flops and latches give ngspice no operating point of their own, and a start from zero knocks the bias off for nanoseconds, so every later run starts from an operating point held at these voltages for the logic and at the driver's settled state for the analog nodes. That state comes from a short transient of txbias, the three muxes, txdrv and the channel alone, with the run's codes and the streams held at zero, run for 25 ns until it moves by less than 0.1 mV in its last nanosecond. The channel's own nodes are left to the initial solution. The failure notes on the start-up, the kit flop and the singular matrix give the reasons.
#. Pulse runs. Three short runs with one tap on at a time (pre 16, main 80 or post 48 units, the others at 0 and null taking the rest up to its 63 units) send a lone one at bit 8 in a field of zeros. The response is the far-end waveform less the last quarter-rate cycle of settled zeros before the pulse, extended, and the cycle before that must match it to within 2 % of the pulse. Each response is divided by its code.
#. Codes. The far end samples at the largest sample of the main tap's pulse, the rule of the channel's page, and takes whole UIs from there. ``tunvik.zf`` solves the codes that null cursors −1 and +1 with pre + main + post = 122, rounds them and clamps them as the logic does (post ≤ 48, then pre ≤ min(16, 48 − post), then 80 ≤ main ≤ 128 − pre − post, and null takes the rest). Codes that the channel wants positive are held at 0.
#. PRBS run. With those codes the flops send 32 bits of preamble (the last 32 bits of a PRBS7 period), the 127 bits of PRBS7 from the all-ones seed, and the PRBS7's continuation as flush until the last bit has reached the far end.

The clock probe and the settle run go side by side, and so do the pre and post pulse runs. ``TUNVIK_LANE_JOBS=1`` runs them one at a time. The pulse and PRBS runs write ``v(farp,farn)``, ``v(txp,txn)``, ``v(ck1g5)`` and the IP supply's current. The script then measures the far-end eye with ``tunvik.eye`` and the energy, and draws ``eye.png`` (the far-end eye folded over 2 UI with the best phase in the middle) into the run folder, and into ``$TUNVIK_PLOT_DIR`` as ``lane_eye_CORNER.png`` when that is set.

Figures
-------

=========================  ============================================================================================
Figure                     Definition
=========================  ============================================================================================
``bit_errors``             bits of the 127 whose far-end sample at the best phase has the wrong sign
``bits_compared``          bits compared, all of the PRBS part
``eye_height_mv``          at the best phase, the lowest sample of the sent ones less the highest sample of the sent
                           zeros, over the 127 bits
``eye_width_ui``           the span of phases around the best one where that height stays above zero
``energy_pj_per_bit``      the IP supply's mean power over 112 UI (seven ``ck1g5`` periods) from the first PRBS bit at
                           the driver's output, divided by 25 Gb/s
``code_*``                 the codes of the PRBS run
``best_phase_ui``          the best phase, in UI after the start of the bit's UI as the alignment found it
``latency_ui``             from the ``ck1g5`` edge that takes word 0 to the start of bit 0's UI at the far end
``pulse_TAP_CURSOR_uv``    each tap's far-end pulse per unit of code at cursors −1, 0 and +1, in µV
``cursor_CURSOR_mv``       the far-end cursors that the codes give on those pulses, −1 to +8, in mV
``cpu_minutes``            the CPU time of all the runs
=========================  ============================================================================================

The eye measurement finds the bit alignment by correlating the waveform with the sent NRZ (a normalised correlation of at least 0.5 is needed), then scans the phase on a grid of 1/256 UI over three UI around the aligned bits. A closed eye gives a negative height and a width of 0. The measurement raises an error on a missing, empty, non-monotonic, non-finite or too short waveform, on bits that are not 0 and 1, and when the bits cannot be aligned. ``tests/test_eye.py`` holds its known answers, among them a pulse with a fast leading edge and a slow trailing edge whose eye is open from 0.25 to 1.1 UI with its best phase at 0.5 UI, and the same pulse reversed in time.

``tunvik/prbs.py`` generates PRBS7 (x⁷ + x⁶ + 1) and PRBS31 (x³¹ + x²⁸ + 1) as Fibonacci LFSRs whose output is the feedback bit, from an all-ones register. The first PRBS7 bits are 0000001000001100. It also packs bits into 16-bit words with ``d[0]`` sent first.

Results
-------

The figures of each corner, with the run that made them, are in the results table of the README.

Run time
--------

In the CI run of commit 2cbfdf2 the lane at tt took 36.2 CPU minutes: the clock probe and settle run 264 CPU seconds, the main pulse 344, the pre and post pulses 573 side by side, and the PRBS run 993 for 8.28 ns. At ss it took 34.5 CPU minutes. The plan gave it 6, so this is listed as unmet in the pending list. The lane holds about 1900 BSIM-CMG devices and needs a step of at most 1 ps.
