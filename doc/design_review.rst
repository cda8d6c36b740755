Design review
=============

The plan was reviewed before the blocks were designed, and twice more as it changed, each time by reviewers who had only the specification and the plan. Those three reviews worked concrete cases by hand and simulated nothing. The built slice was then reviewed once more, with small runs of the reviewers' own, beside the PAM4 plan. Every fault below was accepted and fixed in the plan without easing a limit. The last column names the test or run that covers the fault. Where that test belongs to a part that is not built yet, the fault stays in ``signoff/pending`` under its own key until the test exists.

First review
------------

=====  ========  =============================================================  ==============================================================  ==================================================================
Id     Severity  Failing case                                                   Fix                                                             Covering test or run
=====  ========  =============================================================  ==============================================================  ==================================================================
R1     high      Codes are magnitudes of negative taps, yet r_j was added to    Signed accumulators with magnitudes taken at the DAC codes, so  Logic bench: known_answer (r_pre > 0 lowers pre by exactly 2
                 every accumulator, so post fell to 0 and training timed out    r₋₁ > 0 lowers pre and r₁ > 0 lowers post                       units, then r_post > 0 lowers post) and the nominal runs (post
                                                                                                                                                rises at block 5 at D = 4, DATA at D = 0, 1 and 4)
R2     high      Clamps allowed pre 16, main 80, post 48 and a null of −16      Clamps in the order post, pre, main, null on its own port in 0  Driver bench prints the supply current at main-only and at main 80
                                                                                to 48, scale loop only outside null 2 to 10                     with post 48 (idd_change_pct). The logic bench checks on every
                                                                                                                                                cycle of every case that null is at most 48 and the codes add up
                                                                                                                                                to 128, and directed_start trains from (9.9, 89.9, 27.9) to DATA
R3     high      At D = 4 the back-channel watchdog fired before the first      First block may take 12 block times, the 4-block watchdog is    Logic bench nominal_d4 with the default 12-block first-block limit
                 block could arrive                                             armed after it                                                  reaches DATA with bc_stuck clear
R4     high      A back channel stuck at zero looked converged after 16 blocks  Sequence number must advance, 64 applied updates first, mean    Logic bench stuck_zero and stuck_mid (frozen at block 40, sequence
                                                                                \|e\| below its threshold                                       number included) end in FAIL with bc_stuck and the codes held
R5     high      A 0.30 Vppd gate swing leaked 10 % of the main tail to the     At least 0.45 Vppd at the pair gates, flavour chosen for at     Driver bench at ss with the real cmlmux4 driving txdrv, and its DC
                 off side at ss, leaving 0.31 Vppd                              most 4 % off-side current, unit current 70 µA                   point printing ``off_side_pct``
R6     medium    The onset bisection iterated the recurrence that defines Δ*,   Onset run on the model's bit-level loop with the logic's        tests/test_onset.py plants a back channel one block long in its
                 so it always returned 1.00                                     arithmetic, FIFO and update timing                              own copy of the link and needs the onset at D = 4 between 0.75 and
                                                                                                                                                0.88 of the bound (0.82 on the nominal channel). The sign-off's
                                                                                                                                                fault long_backchannel_fifo plants it in the link model and the
                                                                                                                                                model bench gave 0.819 at tt, ss and ff
R7     medium    The onset test sat on the sum clamp, where the loop is not     Null converges in 2 to 10, the onset test opens the clamps and  Model bench onset rows at tt, ss and ff start from null 2 with one
                 linear                                                         freezes g and the scale loop                                    unit more on main and the clamps open (1.069, 0.998 and 0.998 of
                                                                                                                                                the bound at every corner)
R8     medium    Zero-forcing taps outside the clamps timed out a good channel  A clamped tap with r pushing outward counts as settled, and     Model bench prints the trained codes and their spare to the
                                                                                the channel's loss split keeps the taps inside with 2 units     nearest clamp at each corner (tt 4/88/30/6 with 6 to spare, ss
                                                                                spare                                                           6/86/33/3 with 3, ff 3/87/28/10 with 7), and the lane sends those
                                                                                                                                                codes
R9     medium    The eye-width budget counted duty error once and called the    Duty target 1 % after correction, I/Q skew budget 3 ps, budget  Clock bench prints each seed's window widths (38.76 to 40.81 ps
                 closure an opening                                             restated as 20.2 ps closed and 0.50 UI open                     over 16 seeds), and ``make lane-worst-seed`` runs the lane at ss
                                                                                                                                                with seed 2's offsets and codes (0.869 UI, 68.08 mV, 0 errors)
R10    medium    The duty detector sensed before clkbuf, so buffer mismatch     dcdet senses the real clkbuf outputs through a copy of one      Clock bench measures the duty of each pair at the pulse-gate
                 went uncorrected                                               pulse-gate input                                                inputs after correction (worst 0.71 % from 50 % over 16 seeds)
R11    medium    The clock bench could not run in 20 s a seed, and CI's time    Mismatch run at ss only, RC nodes started settled, short        One timed lane and one timed driver run at ss, and the clock
                 was understated                                                transients per code                                             bench's CPU, recorded in the README
R12    medium    g started at the main-only level and asked for twice the       g starts at half the main-only level                            Logic bench nominal_d4: null never 0 after block 64, drawn as the
                 units                                                                                                                          training trace (doc/plots/training_trace.png)
=====  ========  =============================================================  ==============================================================  ==================================================================

Second review
-------------

The second review read the plan after the first fixes. We checked each case against the plan and all four held for it.

=====  ========  =============================================================  ==============================================================  ==================================================================
Id     Severity  Failing case                                                   Fix                                                             Covering test or run
=====  ========  =============================================================  ==============================================================  ==================================================================
R13    high      A dead or very weak channel gives g near 0, so every r_j and   The far end returns g with each block, and FFE_TRAIN ends only  Logic bench open_channel and flat_channel (40 dB) end in FAIL with
                 the mean \|e\| round to 0, and FFE_TRAIN exits to DATA with    with g above a floor and the mean \|e\| below a set fraction    ffe_timeout and the codes held
                 no flag                                                        of g
R14    medium    The bit order between the gearbox and ser16 was not stated,    data[0] goes first, ser16 stream s[k] carries d[k], d[k+4],     Serial bench checks every cursor stream in that order. The logic
                 so a natural mux wiring scrambles every 16-bit group while     d[k+8], d[k+12] in that order (see the circuit conventions),    bench checks the first 1024 bits at the far end against PRBS7, and
                 every bench passes on its own order                            and the lane's flops take words from the RTL gearbox            the lane sends the 16-bit words that the trained RTL's gearbox put
                                                                                                                                                out in DATA, checked against PRBS7 before the run
R15    medium    The duty loop has no settling wait, so at ss (τ of 10 ns) the  At least 128 cycles of wait after each DCC code change or       Logic bench closes the duty loop around detector models whose RC
                 detector still reads the old code and the search ends near     release of the short, and the loop model keeps the RC's memory  (15.8 ns at ss, as built) keeps its state between decisions; the
                 −2.2 %                                                         at ss                                                           final codes must lie within one step of the right ones, which a
                                                                                                                                                wait of 16 cycles misses
R16    medium    The Q delay trim held back as a contingency is almost sure to  The Q delay trim, its quadrature detector, its code and its     Clock bench prints each seed's corrected I/Q skew (worst 0.58 ps
                                                                                                                                                over 16 seeds at ss, against 3 ps)
                 be needed: 16 seeds all within 3 ps at 2.6 ps sigma has a 1 %  sequencer step join the plan now
                 chance                                                         b
=====  ========  =============================================================  ==============================================================  ==================================================================

The rules of R13, R15 and R16 are written into the description of the logic and the clock path (see the logic's and the clock path's pages in this folder).

Third review
------------

The third review read the changes that followed the second (the I/Q trim and its detector, the detectors' front ends, the training exit and the CPU budget), again by reading and hand calculation only. We checked each of its five cases against the plan, and each held.

=====  ========  =============================================================  ==============================================================  ==================================================================
Id     Severity  Failing case                                                   Fix                                                             Covering test or run
=====  ========  =============================================================  ==============================================================  ==================================================================
R17    high      A delay trim on Q alone adds its own mid-code delay (about 40  An iqtrim in each clock path, I at code 31 − q and Q at code    Clock path bench at tt, ss and ff, no mismatch: skew at q = 16 of
                 ps) as I/Q skew, far beyond its ±6 ps range                    q, so the mid-code delays cancel and the range doubles          0.21, 0.23 and 0.20 ps, span ±6.37 ps or more, step at most 0.469
                                                                                                                                                ps
R18    high      A quadrature detector balanced on one XOR gate locks to the    Two matched gates, XOR(p0, p1) and XOR(p1, p2), feed the RC     Detector bench at tt, ss and ff, no mismatch: qdet balances within
                 gate's rise and fall delays (4.9 ps late at ss), not to 90°    pair, so the gates' delay terms cancel                          0.07 ps of 90° after its trim
R19    high      dcdet's copy buffer and complement inverter carry untrimmed    dcdet senses p0 against p2 and p1 against p3 through matched    Clock bench: the detector's input is the copies' own outputs,
                 mismatch (0.63 to 0.84 % duty sigma at ss)                     copies of fingered devices, with no complement inverter         each RC node starts at its own input's mean, and the true duty
                                                                                                                                                at the pulse-gate inputs is measured (worst 0.71 %)
R20    medium    The clock bench's sequential search and the per-corner CPU     Three codes a curve interpolated, one verifying run a seed,     One timed clock-bench seed (152 CPU s, so about 40 CPU minutes
                 figures did not add up to the budget                           seeds side by side, the budget restated                         for 16, over the plan's 30), and CI's whole time in the README
R21    medium    A frozen payload behind a live sequence number walks the taps  Before the exit the logic holds the accumulators, steps post    Logic bench frozen_payload (payload frozen at a late-training
                 to their clamps and passes the training exit with a closed     up by 4 units for D + 2 blocks and needs r₁ to move by at       block, sequence number counting) ends in FAIL with bc_stuck, with
                 eye                                                            least half of 4·p₀, else FAIL with bc_stuck                     the repeat watch (a payload unchanged across 16 code changes)
                                                                                                                                                on the present channel, and from the failed post step on the
                                                                                                                                                first channel fit
=====  ========  =============================================================  ==============================================================  ==================================================================

Review of the built lane and of the PAM4 plan
---------------------------------------------

The NRZ slice was reviewed again as built, by reviewers who read the netlists, the measurement code and the RTL and ran small decks and cocotb cases of their own, and once more with the PAM4 mode in the plan. Their faults are below. The ones whose covering part is not built yet stay in ``signoff/pending`` under their own keys (``review-r22`` and so on), with the part that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - R22
     - high
     - The channel's ladder has 408.7 Ω shunts to ground, so in the lane the driver's common mode sits 80 to 90 mV under the driver bench's and 3.5 mA leaks through the loads
     - No DC path to ground in the channel, the DC loss in the series resistance
     - Rows ``channel_dc_ground`` (the channel bench's DC current into ground with its pins driven, at most 1 nA, with the planted fault ``channel_shunt_to_ground``) and ``lane_common_mode`` (the lane's driver within 10 mV of the driver bench's common mode, −3.6, −4.2 and −3.6 mV at tt, ss and ff in the CI run of 816e909)
   * - R23
     - high
     - The tail replica ignores the real source node, so at ss with low R and C the DAC gives 90 % of its current
     - The replica follows the tap pairs' source node, and the stack keeps its headroom
     - Rows ``tail_headroom`` and ``tail_headroom_rc_low`` (at least 25 mV), ``dac_current`` and ``dac_current_rc_low`` (within 5 %), on the driver bench at tt, ss, ff and ss with low R and C
   * - R24
     - high
     - The mux tails sit in deep triode at ss with low R and C, where the replica loop's gain collapses
     - Headroom for the mux stack
     - Rows ``mux_tail_margin`` and ``mux_tail_margin_rc_low`` (at least 0 mV), with ``replica_loop_gain_db`` and ``replica_phase_margin_deg`` printed beside them
   * - R25
     - medium
     - Supply ripple above 200 MHz reaches the differential output at −9 dB through the tail gates
     - Each tail gate node held locally
     - Row ``supply_rejection`` (at least 20 dB at tt, ss and ff) from the plain deck ``benches/driver_supply.sp``; the crossings stay under it (see the crossed corners page)
   * - R26
     - high
     - The link model superposes pulses taken at 79 and 111 units instead of 128
     - Each tap's pulse at the 128-unit total, as the difference of two runs
     - The pulse deck takes each tap's pulse as a run with its lone one less a baseline with every stream at zero, at pre 16, main 80, post 32 and null 0. Main 80 with post 48 sent together holds the main cursor to −0.14 % at tt (row ``superposition_main`` at every corner), but the first post-cursor sits 3.68 mV off the sum of the nominal pulses (row ``superposition_cursors``, pending), since a tap's pulse per unit falls with its own code. Against main and post sent alone at the same codes the error is 0.95 mV (rows ``superposition_own_main`` and ``superposition_own_cursors`` at every corner), so the lane's model eye now takes pulses at the trained codes. Rising and falling responses are exact mirrors on this deck and add nothing
   * - R27
     - medium
     - The eye is sampled at a phase found with the sent bits, and its width is taken at zero height
     - The phase from the waveform alone, the width at ±15 mV of sensitivity
     - ``tunvik/eye.py`` takes the phase where an Alexander detector locks on the far end's zero crossings (the median crossing plus half a UI) and counts errors there by sign. ``lane.eye_width_ui`` is the width at ±15 mV about 0 V, which the row ``eye_width`` now judges, with ``eye_width_zero_ui`` beside it. Known-answer, both-order and garbled-input cases in ``tests/test_eye.py``, and the near end's jitter in ``tests/test_jitter.py``
   * - R28
     - medium
     - The energy counts the channel's leak and leaves out blocks on the bench supply
     - Every block on the IP supply, no leak, the logic's power stated beside it
     - The lane deck runs the output register, the ``ck781`` load flop and the balance loads from the IP supply, and ``tests/test_lane.py`` refuses any block on the bench supply. The README and the datasheet name what the energy leaves out and give the logic's power from the flow beside it
   * - R29
     - medium
     - A back-channel repeat that arrives after a newer message is applied a second time
     - A message is new only when its sequence number is 1 to 11 ahead of the last one taken, modulo 16
     - Logic bench case ``repeat_old``: repeats one and four messages old after a newer one leave UPDATE_COUNT and the codes unchanged
   * - R30
     - high
     - The PAM4 margin assumed that the model's error shrinks with the eye, while the NRZ transistor eye sat 7 to 12 mV under the model's
     - The PAM4 budget counts the model's gap in mV, measured after R26 on the channel of R22
     - The lane bench prints ``model_gap_mv``, the model's eye height less the transistors' at the same codes and bits, at every corner, held by the row ``model_gap`` (at most 3 mV). It read 5.1 mV at ss while the lane ran its clock path at the middle codes, where window 2 was 2 ps short, and the lane now trains those codes first, which leaves −1.58, −0.48 and −2.51 mV at tt, ss and ff in the CI run of c018f94. The bench also prints the gap window by window and each window's width at the near end
   * - R31
     - medium
     - The PAM4 CPU budget did not add up, and ff at 2 ps broke the step rule
     - NRZ and PAM4 transients side by side, ff at 2 ps only where its eye moves by under 1 mV and 0.01 UI
     - The bench load's ringing was the balance copies' open outputs under the trapezoidal rule, now mended (each copy drives a dcc input, see the failure note on the ff time step). A 2 ps ff run still stops at a dcc's input edge for a cause not yet found, so ff keeps 1 ps and this stays open
   * - R32
     - medium
     - With a window of 7, losing 7 to 10 messages in a row made the next look old, and the watchdog failed the link
     - The window of 1 to 11 ahead bridges up to 10 lost messages
     - Logic bench cases ``lost_messages`` (7 and then 10 lost in a row, back to DATA with bc_stuck clear) and ``lost_eleven`` (FAIL with bc_stuck)
   * - R33
     - medium
     - The PRBS made 32 bits a cycle, half of a PAM4 word
     - The PRBS and its checker advance 64 bits a cycle in PAM4
     - Logic bench cases ``pam4_prbs_word`` and ``pam4_gray_decode``, and the row ``logic_pam4_word_errors``
   * - R34
     - medium
     - Forming e on the far end's whole-LSB level dithers r(0) across R_THRESHOLD, ending in ffe_timeout at ss
     - e formed on the 1/16 LSB level, sent rounded
     - Logic page, model page and datasheet, no run here
