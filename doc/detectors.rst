Duty and quadrature detectors
=============================

Three detectors tell the duty-cycle and I/Q loops which way to move. Two ``dcdet`` compare the duty of a phase pair (``p0`` against ``p2`` for I, ``p1`` against ``p3`` for Q), and one ``qdet`` compares the I/Q spacing against a quarter period. Each turns its clock error into the difference of two averaged gate outputs, ``gp`` and ``gn``, low-passes them in an RC pair, and lets a clocked ``comparator`` with a 5-bit offset trim decide the sign. All three sense the spines at the pulse-gate inputs, so every stage of ``clkbuf`` lies inside the loop (design review R10). The comparator is the leaf cell, and ``dcdet`` and ``qdet`` are levels above it. Everything is static CMOS on ASAP7 except the RC pair and the comparator's input low-pass, which are ideal and scale with ``rfac`` and ``cfac``.

=========== ================================================== ========= ===========================================================
Cell        Ports                                              Direction Use
=========== ================================================== ========= ===========================================================
comparator  inp inn                                            in        RC nodes of a detector, near vdd/2
comparator  t4 … t0                                            in        offset trim, static CMOS, MSB first, 16 is the middle
comparator  short                                              in        1 closes a switch between ``inp`` and ``inn``
comparator  sclk                                               in        CMOS from the logic, decides on its rising edge
comparator  dec                                                out       static CMOS, held until the next rising edge of ``sclk``
dcdet       clk clkb                                           in        ``p0`` and ``p2`` for I, ``p1`` and ``p3`` for Q
qdet        p0 p1 p2 p3                                        in        the four spines
dcdet, qdet t4 … t0 short sclk dec                             as above  passed to the instance ``Xcomparator``
=========== ================================================== ========= ===========================================================

Every cell has ``vdd vss`` as its last two ports. Inside ``dcdet`` and ``qdet`` the gate outputs are ``gp`` and ``gn`` and the RC nodes ``inp`` and ``inn``, and every device is a line of its own, fingers included, so the clock bench can give each one its own offset.

================ ============================================================ ===================================
Cell             ``dec`` is 1 when                                            The loop then
================ ============================================================ ===================================
comparator       v(inp) − v(inn) exceeds its threshold, which a higher trim   lowers the trim, in the trim search
                 code lowers
dcdet            the duty of ``clk`` exceeds that of ``clkb``                 lowers the DCC code
qdet             Q lags I by more than a quarter period                       lowers q
================ ============================================================ ===================================

Comparator
----------

The comparator is a StrongARM latch. While ``sclk`` is low, four PMOS hold the integration nodes ``xp`` and ``xn`` and the outputs ``om`` and ``op`` at vdd. When ``sclk`` rises the tail turns on, the input pair discharges ``xp`` and ``xn``, and the node under the higher input falls faster. Once the nodes have fallen a threshold, the cross-coupled latch takes over and pulls ``om`` (when ``inp`` wins) or ``op`` to ground. Inverters pass the outputs to a NOR set-reset latch, which keeps ``dec`` through the reset that follows. At ss a decision on 1 mV takes about 97 ps, well inside the 2.56 ns that the logic holds ``sclk`` high.

The trim puts capacitance on the integration nodes. Each node carries five SLVT varactor banks of 2, 4, 8, 16 and 32 fins, with their gates on the node and their sources and drains on a code buffer. A bank whose buffer sits at 0 V holds a channel while its node is high and slows the node's fall, and a bank at vdd adds little. The banks on ``xp`` follow the bit and those on ``xn`` its complement, so at code t the difference between the nodes is 31 − 2t units of 2 fins and the threshold moves by about 2 mV a code, through zero between codes 15 and 16. Each code buffer has one fin for every two fins of its banks, because a weaker one lets its banks' charge lift it during a decision (see the failure note on the upper trim banks).

Two parts keep the decision from depending on things it should not. Each input passes a low-pass of 10 kΩ·rfac into 3 fF·cfac before the pair's gate. The RC pair ripples at the clock rate by up to 8 mV peak to peak at ff, and the logic's ``sclk`` has no fixed phase to the clock, so the low-pass cuts the ripple that a decision can sample by 1.6 to 2.7 times. We did not make it longer, because it also holds part of each decision's kickback into the next one (see the failure note on the decision spacing). The inverters in front of the set-reset latch keep its state-dependent load off ``om`` and ``op``; without them each decision leaned toward the one before by several mV (see the failure note on decisions biased by the one before).

The short is an LVT pass gate of 4 fins a side, under 3 kΩ at every corner. With the RC's 110 kΩ on each side it leaves about 1 % of the gate outputs' difference across the comparator.

======================== ===================================== =========================================================================
Device                   Size                                  Reason
======================== ===================================== =========================================================================
input pair               LVT, 32 fingers of 1 fin a side       5.5 mV of offset sigma at ss, 6.1 mV cold; LVT keeps the trim step nearly
                                                               flat over the corners (see the failure notes on the trim step and range)
tail                     SLVT, 4 fingers of 2 fins             the pair sets the current
latch NMOS               SLVT, 8 fingers of 1 fin a side       3.1 mV of offset sigma at ss, under the pair's
latch PMOS               SLVT, 6 fingers of 1 fin a side       acts late in the decision
resets                   SLVT, 2 fins                          full reset well inside the low half of ``sclk``
trim banks               SLVT, 2 to 32 fins, binary            channel charge that moves least with temperature
code buffers             SLVT, 1 to 16 fins                    one fin for two fins of bank
input low-pass           10 kΩ·rfac, 3 fF·cfac                 ripple at the gates against kickback held between decisions
set-reset latch          SLVT NOR, 2-fin PMOS stacks, 1-fin    behind 1-fin inverters, equal loads on ``om`` and ``op``
                         NMOS
short                    LVT pass gate, 4 fins a side          under 3 kΩ
======================== ===================================== =========================================================================

Offset and trim range
~~~~~~~~~~~~~~~~~~~~~

The trim has to cover the comparator's own offset from 20 mV of threshold sigma on each device. We estimate that offset by giving one device of each group of fingers +20 mV, finding the threshold's shift at code 16, and adding the shifts in quadrature, each counted once for each finger of its group. The detector bench does this when ``TUNVIK_DETECTOR_OFFSETS=1`` is set, and the ``comparator`` bench does it alone, with a full threshold search at codes 0, 15, 16 and 31 in place of the whole trim sweep. Fingers in parallel are the same device, so one of them stands for its group. The range each way is the smaller distance from the threshold between codes 15 and 16 to the threshold at code 0 or 31.

The row ``comparator_range_cold`` of our own configuration holds the reach at 3.5 sigmas or more at ss and −20 °C, where it is least, on every sign-off run. In our run of ``signoff sim signoff/tunvik.toml comparator --corner ss --at temp=-20`` (schematic) it gave 23.05 mV of reach over 6.51 mV of sigma, 3.54 sigmas, in 6.4 CPU minutes, nearly all of them in the 70 runs of one offset each. The detector bench's sweep gave 23.03 mV there, since it reaches each code from the one before with short steps.

At ss the input pair gives 5.5 mV of the 6.4 mV (74 % of the variance), the latch NMOS 3.1 mV and the latch PMOS 0.9 mV, and nothing else reaches 0.25 mV. At ss and −20 °C the pair gives 6.1 mV of 6.5 mV and the latch NMOS 2.2 mV.

The range shrinks most at slow and cold, because there the pair works nearly in weak inversion, where the threshold shift that a given imbalance of the integration nodes buys follows the absolute temperature, and the varactors' channels form later in the nodes' fall. The pair's fingers load the integration nodes, which shrinks the range, while their number sets most of the offset. 32 fingers a side with SLVT banks reach 3.5 sigmas at ss and −20 °C with the largest step at ff under 3 mV. The 24 fingers and RVT banks before gave 21.7 mV at that corner against about 7.1 mV of offset (see the failure note on the trim range at slow and cold).

Duty detector
-------------

``dcdet`` holds two copies of the main mux's pulse gate, the LVT NAND of ``cmlmux4``, each with its second input held high. The copy on ``clkb`` drives ``gp`` and the copy on ``clk`` drives ``gn``. ``gp`` is high while ``clkb`` is low, so when the pair is complementary the mean of ``gp`` is vdd times the duty of ``clk``, and mean(gp) − mean(gn) is 2·vdd times the duty error of the pair. At ss, 1 % of duty on the pair is 13.3 mV at the comparator. Both copies have the same arcs, so their own rise and fall delays cancel, and there is no complement inverter (design review R19). Each output drives an RC of 110 kΩ·rfac and 100 fF·cfac into ``inp`` or ``inn``.

The copies keep the NAND's 12 NMOS and 9 PMOS fins on the input, each fin a finger of its own, so the copies' offsets average down. Each spine sees 21 fins of gate from a ``dcdet``.

=================== ================================ ==================================================
Device              Size                             Reason
=================== ================================ ==================================================
input NMOS          LVT, 12 fingers of 1 fin         the NAND's 12 fins, the same switching threshold
held NMOS           LVT, 6 fingers of 2 fins         the NAND's second input, on
input PMOS          LVT, 9 fingers of 1 fin          the NAND's 9 fins
held PMOS           LVT, 9 fins                      the NAND's second PMOS, off
RC                  110 kΩ·rfac, 100 fF·cfac          τ of 11 ns at tt, ripple under 0.3 % of duty
=================== ================================ ==================================================

Quadrature detector
-------------------

``qdet`` holds two copies of one complex gate that is high when exactly one of its inputs ``a`` and ``b`` is high, with ``p2`` and ``p3`` as the complements of ``p0`` and ``p1``. Gate p takes ``a = p0``, ``b = p1`` and drives ``gp``, so it is high from I's edge to Q's. Gate n takes ``a = p1``, ``b = p2`` and drives ``gn``, high from Q's edge to I's. Each gate rises on an edge of its ``a`` pair through the same devices and falls on an edge of its ``b`` pair through the same devices, so the gates' own delays cancel and the pair balances at 90° at every corner (design review R18). With Q late by s and a duty error e on I (both in time), mean(gp) − mean(gn) is vdd·(4s − 2e + 2f)/160 ps for a duty error f on Q, so the detector balances where Q's crossings less I's, less a quarter period and averaged over rising and falling, are zero. At ss 1 ps of skew is 16.6 mV at the comparator.

Each of the eight devices of a gate is 3 fingers of 1 LVT fin. A spine drives two NMOS and two PMOS of ``qdet``, 12 fins, so with a ``dcdet`` each spine carries 33 fins of detector gates. The RC pair is that of ``dcdet``.

Detector bench
--------------

``signoff sim signoff/tunvik.toml detector --corner CORNER`` runs ``python3 -m tunvik.bench detector``. The script writes the stimulus and parameters for two plain decks in ``benches/`` and measures their output. Nothing in the bench has mismatch.

The comparator deck (``benches/comparator.sp``) drives the comparator about vdd/2 through 100 Ω, with a detector's 100 fF·cfac on each input. A behavioural servo moves the input difference after each decision, down after a 1 and up after a 0, by a step that halves from decision to decision, so the levels close in on the threshold. The script reads the level at the pair's gates at each rising edge of ``sclk`` and the decision before the next one, and takes the threshold between the lowest level decided 1 and the highest decided 0. Decisions are 0.5 ns apart with ``sclk`` high for 200 ps. Two runs side by side search codes 0 to 15 and 16 to 31. The first code of a run is searched from the middle of ±64 mV, and each later code from the last level of the one before, ±3.9 mV in steps down to 0.125 mV. A code whose search misses, or ends with a bracket wider than 0.25 mV, is searched again alone. A third run takes three decisions at code 16, 1 mV under, over and under the threshold, 1.5 ns apart, and gives the slower of the two decision times, from ``sclk`` at vdd/2 to ``dec`` at vdd/2.

The detector deck (``benches/detector.sp``) drives the four spines from PWL sources through 50 Ω and inverter pairs like ``clkbuf``'s spine drivers, with each spine's wire estimate and 10 fF·cfac that stands for the retime flops, the muxes' pulse gates and ``clkdiv``. The edges are 11.2 ps (20 to 80 %) at ss, as from ``clkbuf`` (11.5 ps in the clock path bench). Both ``dcdet`` and ``qdet`` sit on the spines. The script sets the I pair's duty error and the I/Q skew, and measures the duty of a pair between the crossings of ``p0`` and ``p2`` and the skew as Q's crossings less I's, less 40 ps, averaged over rising and falling.

#. The averages run holds five settings for one cycle each: 0 and 0, then 0 and −1 ps, −0.5 % and 0, +0.5 % and 0, 0 and +1 ps at the sources, so that duty moves at zero skew and skew at zero duty. It measures each detector's input mean(gp) − mean(gn) over whole cycles. The I pair of ``dcdet`` and the pair of ``qdet`` start at mid-rail, near their working level, and the Q pair of ``dcdet`` starts at 0 V, so that from each cycle's rise of its ``inp`` against the mean pull of its ``gp`` the run measures τ.
#. The trim search runs the logic's 5-bit search on all three comparators at once: start at 16, one run a decision, with the inputs shorted and the RC nodes started at the mean of their two gate outputs. A decision of 1 clears the trial bit.
#. The balance point is where a straight line through the inputs meets the comparator's threshold at the trim found, taken from the comparator deck's table: for ``dcdet`` over the three settings that move the duty alone, for ``qdet`` over the three that move the skew alone.
#. The ripple run holds the balance and measures the peak-to-peak ripple of v(inp) − v(inn) and of the comparator's gates over one cycle, less the straight line between its ends. Half the gates' ripple over the detector's slope is the most an ``sclk`` of any phase can move the trip point.
#. Two runs confirm the balance: the comparators decide once with each detector's input 0.05 % (0.05 ps) plus that ripple shift, times the detector's slope, below and above its threshold, with ``sclk`` rising 25 ps after the source edge of ``p0``, near the trough of the I pair's ripple. The bench fails unless each detector decides 0 below and 1 above.

The ripple and confirming runs need sources that give both detectors their inputs at once. ``qdet``'s input follows the I pair's duty as well as the skew, since its measured skew takes half of I's duty error, so the bench fits a plane through each detector's five inputs over the sources' duty error and skew and solves the two planes together.

The runs after the averages run start each RC node where its steady ripple puts it at the run's first instant: the mean of its gate output plus the integral of that output less its mean, over τ, taken from the averages run. A node started at its mean instead sits off by up to half its ripple for many time constants, which was enough to turn a confirming decision (see the failure note on the RC start). The run's first instant also forces the phases and gate outputs to settled levels while in a steady cycle some of them are still switching, so the first period drives each node a little differently from the steady ones. The averages run opens with two periods at the middle setting, and the later runs start each node less the first period's integral over the second's, over τ (see the failure note on qdet's confirming decisions). A run begins 60 ps before I's first edge, where a steady cycle has I low and Q high, and the comparators, the gate outputs and ``qdet``'s stack nodes start at their levels there, with the set-reset latches holding a 0. All runs start from these initial conditions with ``uic``, because at some codes and inputs the DC point needs source stepping. The largest time step is 2 ps in the decision runs and 1 ps in the averages run.

A run at one corner of the bench's earlier version took 3.1 to 3.8 CPU minutes (5.4 to 5.7 while the machine was busy with other runs), two thirds of it in the comparator's sweep, and about 2.5 minutes of wall time with two ngspice processes. The run at ss with wire = 2 below took 7.7 CPU minutes on a machine busy with a place-and-route flow and other benches. With ``TUNVIK_DETECTOR_OFFSETS=1`` a run takes 22 to 25 CPU minutes in all on that machine.

Results
-------

Schematic (transistors), from ``TUNVIK_DETECTOR_OFFSETS=1 signoff sim signoff/tunvik.toml detector --corner tt --out build/sim/clockside-detector-offsets-tt`` (and ``ss``, ``ff`` into ``clockside-detector-offsets-ss`` and ``clockside-detector-offsets-ff``), whose own figures are those of a run without the offsets, no mismatch. The column ss, −20 is the crossed corner of slow transistors cold (``--corner ss --at temp=-20``, into ``clockside-detector-sscold``) and the column ss, w 2 the wire study's doubled wire loads (``--corner ss --at wire=2``, into ``clockside-detector-ss-w2``):

============================ ======= ======= ======= ========= ========= ========================================
Figure                       tt      ss      ff      ss, −20   ss, w 2   Target
============================ ======= ======= ======= ========= ========= ========================================
comparator_theta_code0_mv    32.09   31.28   35.69   23.05     29.07     at least 3.5 sigmas of offset (see Offsets)
comparator_theta_code16_mv   −0.94   −0.94   −1.06   −0.69     −0.94     near 0
comparator_theta_code31_mv   −32.09  −31.31  −35.69  −23.03    −29.12    at least 3.5 sigmas of offset (see Offsets)
comparator_step_max_mv       2.26    2.13    2.50    1.61      2.01      at most 3
comparator_step_min_mv       1.88    1.88    2.12    1.35      1.76      above 0, so the trim is monotone
comparator_decision_ps       80.3    97.3    67.1    109.4     116.0     at ss, well inside 2560
rc_tau_ns                    11.39   16.33   7.31    16.39     16.36     R·C alone gives 11.0, 15.8 and 7.0
spine_edge_ps                6.9     11.2    4.6     9.2       13.7      about 11 at ss
dcdet_trim, qdet_trim        15, 15  15, 15  15, 15  16, 15    16, 15
dcdet_balance_pct            0.079   0.082   0.077   −0.049    −0.069    at most 0.3
qdet_balance_ps              0.059   0.060   0.057   0.037     0.053     within 1
rc_ripple_mv                 4.85    3.17    7.97    3.19      3.14
gate_ripple_mv               2.22    1.13    4.67    1.14      1.09
qdet_ripple_mv               2.17    1.33    3.69    1.39      1.21
qdet_gate_ripple_mv          0.61    0.29    1.40    0.30      0.27
dcdet_ripple_pct             0.080   0.043   0.160   0.043     0.042
qdet_ripple_ps               0.018   0.009   0.040   0.009     0.008
dcdet_residual_max_pct       0.159   0.125   0.236   0.092     0.110     at most 0.3
qdet_residual_max_ps         0.077   0.069   0.097   0.046     0.062     within 1
============================ ======= ======= ======= ========= ========= ========================================

``comparator_step_min_mv`` is the smallest fall from one code to the next, and ``comparator_bracket_mv`` (0.13 to 0.17 mV) the widest bracket a search left. ``comparator_overdrive_mv`` is the input over the threshold that the decision time was taken at, 1.00 mV at every corner. The ripple figures are peak to peak of the difference between the two RC nodes (``rc``) and between the comparator's gates behind the low-pass (``gate``). ``dcdet_ripple_pct`` and ``qdet_ripple_ps`` are half the gates' ripple over the detector's slope, the most that the phase of ``sclk`` can move the trip point, and the ``residual_max`` figures add it to the balance. The time constant comes out 3 to 4 % above R·C, because the comparator's low-pass and gates and the wire sit on each RC node too. All the confirming decisions came out as they should, at ss with wire = 2 too, where the bench's earlier version failed (see the failure note on qdet's confirming decisions).

The thresholds of all 32 codes are in ``thresholds.txt`` in each run folder. The trim search ends at code 15 for every detector at the locked corners, and at code 16 for ``dcdet`` in the two ss variants, whose threshold crosses zero there; the residual balance is the threshold at the code found, about half a step. The comparator's range is 23.0 mV at ss and −20 °C, against 21.7 mV with the first comparator, and its largest step 2.50 mV at ff, against 2.63 mV. Against the first comparator's runs the balances moved by under 0.01 % and 0.01 ps.

Offsets
~~~~~~~

Schematic, from the same runs with ``TUNVIK_DETECTOR_OFFSETS=1``, and for ss, −20 from ``TUNVIK_DETECTOR_OFFSETS=1 signoff sim signoff/tunvik.toml detector --corner ss --at temp=-20 --out build/sim/clockside-detector-offsets-sscold``. The run folder keeps each device group's shift in ``offsets.txt``.

============================ ======= ======= ======= ========= ================================================
Figure                       tt      ss      ff      ss, −20   Target
============================ ======= ======= ======= ========= ================================================
comparator_offset_sigma_mv   6.79    6.37    6.76    6.51
comparator_range_sigmas      4.71    4.90    5.28    3.53      at least 3.5 each way
dcdet_copies_sigma_pct       0.061   0.103   0.039   0.089     well under 0.3
qdet_gates_sigma_ps          0.141   0.234   0.092   0.208
cpu_minutes                  21.8    24.6    18.5    25.1      the whole run, the bench's own figures included
============================ ======= ======= ======= ========= ================================================

``dcdet_copies_sigma_pct`` is the sigma of the duty error that the two copies' offsets add, from the shift of mean(gp) − mean(gn) for +20 mV on one finger of each group, over the detector's slope. ``qdet_gates_sigma_ps`` is the same for the two gates of ``qdet``, in ps of I/Q skew. The copies' input NMOS and PMOS fingers give about equal shares, and the held devices almost nothing. The bench's own figures in these runs are those of the table above.

Open points
-----------

The detectors meet their targets at tt, ss and ff with no mismatch, and the trim's range and step meet theirs against the offset estimated from single devices, at ss and −20 °C too. Mismatch as a whole, with every device varied at once, is the clock bench's, which ran on these cells (see the clock page).

- At ss and −20 °C the trim's range is 3.53 sigmas of the offset, a thin margin over 3.5, and the offset estimate itself carries the searches' resolution of 0.125 mV on each device group. A sixth trim bit would widen the range without a coarser step, but the logic's trim codes have 5 bits.

- At ff the RC pair's ripple is 7.9 mV between its nodes, and the comparator's low-pass takes only 1.6 times off it. If the logic's ``sclk`` lands at the worst phase of the clock, the I detector's trip point can move by 0.16 % of duty, which with the 0.077 % residual leaves 0.24 %, and the confirming decisions bound it only to within a further 0.05 %. A longer low-pass would filter more, but each decision's kickback then lasts into the next one, which is what limits the comparator bench's decision spacing.
- The copies add 0.10 % of duty sigma at ss, under the 0.3 % but not far under it. More fingers would cost spine load: each spine now carries 21 fins of ``dcdet`` and 12 fins of ``qdet``, 33 in all, against the 30 fins that the clock path bench's load estimate gives ``clkdiv`` and a detector together.
- The threshold at the trim found is taken from the comparator bench, whose inputs sit at vdd/2, while in ``qdet`` they sit about 40 mV lower at ss. A scratch check at ss moved the threshold at codes 15 and 16 by under 0.01 mV between 0.30 V and 0.3325 V of common mode, and by 0.11 mV at 0.36 V.
- Each comparator holds 154 devices and each detector adds 56 (``dcdet``) or 48 (``qdet``), so the three detectors add about 620 devices to a clock deck, more than the clock path itself. Most of them are the fingers that hold the offset down.
- A bench that starts the RC nodes at their gate outputs' means, as the clock bench does, leaves the ``dcdet`` pair up to 1.6 mV (0.12 % of duty) off at ss for many time constants, depending on the phase of the clock at its start (see the failure note on the RC start).
- For a model of the comparator, the mean step at ss is 2.019 mV a code ((31.28 + 31.31) / 31), and the threshold crosses zero between codes 15 and 16.
- The comparator bench reads the threshold with a largest time step of 2 ps, which moved it by about 0.12 mV against 1 ps in scratch decks of an earlier version at tt.
