Logic
=====

The logic is synthesisable SystemVerilog in ``rtl/``, one module a file, with ``tunvik_logic`` at the top. It sends PRBS or the host's words in NRZ or PAM4 through a gearbox to the flops of ``ser16``, brings the slice up through a sequencer with time-outs, trims the comparators, the duty cycle and the I/Q skew of the clocks, and trains the FFE codes by delayed LMS on the far end's back channel. Everything runs on ``clk`` (781.25 MHz, one 32-bit word a cycle in NRZ and one 64-bit word in PAM4) except the gearbox's output registers, which run on ``clk_fast`` (1.5625 GHz). The two clocks come from one divider and their rising edges coincide. A block is 1024 bits, 32 cycles of ``clk``, and the logic counts block times itself.

==============  ===============================================================================================
Module          Function
==============  ===============================================================================================
tunvik_logic    top, reset synchronisers, payload select, manual overrides of the clock codes
tx_gearbox      words at 781.25 MHz to an MSB and an LSB stream of 16-bit words at 1.5625 GHz, symbols 0 to
                15 first, with the Gray mapping of PAM4
prbs            PRBS7 and PRBS31, 32 bits a cycle in NRZ and 64 in PAM4, with a checker for loopback
ffe_loop        signed accumulators with 12 fraction bits, clamps, null code, step shift s, scale loop,
                back-channel watchdog, convergence and liveness check
dcc_loop        comparator trims by successive approximation with the inputs shorted, DCC codes by SAR and
                tracking, the I/Q code by SAR
sequencer       RESET, BIAS_WAIT, DCC_TRIM, DCC_LOCK, IQ_TRIM, FFE_TRAIN, DATA, FAIL, each with a time-out
regs            control, codes with manual override, shift, time-outs, thresholds, status and flags
==============  ===============================================================================================

Ports
-----

``rst_n`` asserts asynchronously and is released through a two-flop synchroniser in each clock domain. Every output is a flop output or a static function of flops, so all of them are 0 or 1 from the moment ``rst_n`` falls, ``reg_rdata`` included. They stay known after the release as long as the bench drives every input.

==================  =========  =====  =======================================================================
Port                Direction  Width  Meaning
==================  =========  =====  =======================================================================
clk                 in         1      control clock, 781.25 MHz
clk_fast            in         1      gearbox output clock, 1.5625 GHz, rising edges on those of ``clk``
rst_n               in         1      reset, low active
data_in             in         64     payload word, ``data_in[0]`` sent first, bits 31:0 in NRZ, also the checker's
                                         input
reg_addr            in         8      register address
reg_write           in         1      write strobe, taken at the rising edge of ``clk``
reg_wdata           in         16     write data
reg_rdata           out        16     register at ``reg_addr`` of the previous cycle
bc_valid            in         1      one-cycle strobe of a back-channel message
bc_r_pre            in         16     r(−1), signed Q7.8 in error LSBs
bc_r_main           in         16     r(0), signed Q7.8
bc_r_post           in         16     r(+1), signed Q7.8
bc_mean_error       in         16     mean \|e\|, unsigned, LSB 1/256 error LSB
bc_level            in         8      far end's target level g in error LSBs (2 mV)
bc_sequence         in         4      far end's block number, wraps
dcdet_i_dec         in         1      I duty comparator, 1 when ``p0`` is wider than ``p2``
dcdet_q_dec         in         1      Q duty comparator, 1 when ``p1`` is wider than ``p3``
qdet_dec            in         1      quadrature comparator, 1 when Q is late
ser_msb             out        16     gearbox output register of the MSB stream, ``ser_msb[0]`` sent first
ser_lsb             out        16     gearbox output register of the LSB stream, equal to ``ser_msb`` in NRZ
code_pre            out        5      pre tap magnitude, units of 70 µA
code_main           out        8      main tap
code_post           out        6      post tap magnitude
code_null           out        6      null pair, 128 − pre − main − post
dcc_i_code          out        6      I clock's duty-cycle corrector
dcc_q_code          out        6      Q clock's duty-cycle corrector
iq_code_i           out        5      I path's delay trim, 31 − q
iq_code_q           out        5      Q path's delay trim, q
trim_i              out        5      offset trim of the I duty comparator
trim_q              out        5      offset trim of the Q duty comparator
trim_iq             out        5      offset trim of the quadrature comparator
short_i             out        1      shorts the I duty comparator's inputs
short_q             out        1      shorts the Q duty comparator's inputs
short_iq            out        1      shorts the quadrature comparator's inputs
sclk                out        1      comparator clock, one pulse a decision for all three
state               out        3      sequencer state, RESET 0 to FAIL 7
bias_timeout        out        1      BIAS_WAIT timed out
dcc_timeout         out        1      DCC_TRIM or DCC_LOCK timed out
iq_timeout          out        1      IQ_TRIM timed out
ffe_timeout         out        1      FFE_TRAIN timed out
bc_stuck            out        1      back channel stuck, or the liveness check failed
bias_enable         out        1      bias on, from BIAS_WAIT onwards
==================  =========  =====  =======================================================================

Bring-up sequence
-----------------

After reset the sequencer sits in RESET for 16 cycles and then, with ``run`` set (its reset value), walks through the states below. Each state's time-out counts from its entry, in cycles except for FFE_TRAIN, which counts block times. A time-out sets its flag and ends in FAIL. With the default registers the smoke test reaches FFE_TRAIN 3050 cycles (3.9 µs) after the reset release.

==========  ====  ============================================  ======================  ==================
State       Code  Leaves when                                   Time-out register       Flag
==========  ====  ============================================  ======================  ==================
RESET       0     16 cycles have passed and ``run`` is set      none                    none
BIAS_WAIT   1     ``BIAS_WAIT`` cycles have passed and          ``BIAS_TIMEOUT``        ``bias_timeout``
                  ``bias_ready`` is set
DCC_TRIM    2     the three comparator trims are found          ``DCC_TRIM_TIMEOUT``    ``dcc_timeout``
DCC_LOCK    3     the DCC codes are found and tracked           ``DCC_LOCK_TIMEOUT``    ``dcc_timeout``
IQ_TRIM     4     the I/Q code is found                         ``IQ_TIMEOUT``          ``iq_timeout``
FFE_TRAIN   5     converged and the liveness check passed       ``FFE_TIMEOUT``         ``ffe_timeout``
DATA        6     never                                         none                    none
FAIL        7     never                                         none                    none
==========  ====  ============================================  ======================  ==================

RESET has no time-out because nothing can hold it but a cleared ``run``. The duty-cycle jobs take a fixed number of decisions, so their time-outs catch a setting, such as a long ``SETTLE_CYCLES``, that no longer fits. At the defaults DCC_TRIM takes 795 cycles, DCC_LOCK 1332 and IQ_TRIM 667. A stuck back channel in FFE_TRAIN, or a failed liveness check, sets ``bc_stuck`` and ends in FAIL. FAIL holds every code and flag until ``rst_n`` falls or ``run`` is cleared. Clearing ``run`` in any state sends the sequencer to RESET, clears the flags and the loops and returns every code to its reset value, which gives the host and the bench a restart without ``rst_n``. To change settings before a bring-up, write ``run`` to 0, write the registers and set ``run`` again.

Payload and gearbox
-------------------

``data[0]`` of the 32-bit word is sent first. The gearbox sends ``data[15:0]`` of a word first, then ``data[31:16]``, and within each 16-bit word ``d[0]`` goes out first. The serialiser's order is in the circuit conventions. ``CONTROL`` selects the payload, and PRBS7 is the reset value, so the far end sees PRBS while the link trains. The host switches to ``data_in`` when it wants to, usually in DATA.

The payload word is registered on ``clk``. The fast domain takes it on the ``clk_fast`` edge half-way through the ``clk`` cycle, when it has been stable for 640 ps, sends the lower half from there and the upper half from a holding register on the next edge, which coincides with the next ``clk`` edge. The fast domain finds its mid-cycle edge from a toggle flop on ``clk``, sampled on every fast edge. That path is an ordinary synchronous one if ``clk`` rises on or after ``clk_fast`` (the divider's ripple makes ``ck781`` rise about 20 ps after ``ck1g5`` at ss), and the flow's timing checks it. In simulation both clocks must rise in the same time step, for example two cocotb clocks started together, not a ``clk`` made from ``clk_fast`` by a nonblocking divider. A word taken from ``data_in`` (or the PRBS generator) at a ``clk`` edge appears on ``ser_msb`` and ``ser_lsb`` as its lower half 640 ps after that edge and its upper half 640 ps later.

Both PRBS generators are Fibonacci LFSRs whose output bit is the feedback bit, PRBS7 on x\ :sup:`7` + x\ :sup:`6` + 1 and PRBS31 on x\ :sup:`31` + x\ :sup:`28` + 1, each started from all ones and run freely from the reset release, exactly as in ``tunvik.prbs``. The first word after reset is therefore the opening of each sequence, and PRBS7 begins 0000001000001100, bit 0 first (``ser_msb`` and ``ser_lsb`` 0x3040). The checker watches ``data_in`` for the pattern chosen in ``CONTROL``, so a host that loops received words back there, or a bench that feeds PRBS, gets a lock flag and an error count. It seeds itself from the received words until 16 in a row match, then runs on its own prediction and adds up the bits that differ. A word with more than 8 errors is taken as a slip and drops the lock. The checker registers each received word before comparing it and adds a word's count in the cycle after the compare, so ``PRBS_ERRORS`` shows a word's errors two cycles after the word is on ``data_in``. Without the two registers the host's 384 ps input budget and the 64-bit compare, count and sum missed the slow corner by 221 ps in the flow.

PAM4 mode
---------

PAM4 sends two bits a symbol at the same 25 GBd, 50 Gb/s, on the driver's MSB and LSB pairs (Tunvik architecture, section PAM4 mode). Only the logic has it so far. The transistor lane is NRZ, and the words that it sends come from ``ser_msb``.

``CONTROL`` bit 6 (``pam4``) selects PAM4, and NRZ is its reset value. Training always runs in NRZ, and the bit acts only in DATA. With the bit set beforehand, the first word built in DATA is a PAM4 word, and a write in DATA acts from the word built in the cycle after the ``clk`` edge that takes it. The PRBS generators, the checker and the gearbox's mapping all follow the same mode, so a switch loses and repeats no symbol and the PRBS runs on as one sequence. RESET and FAIL send NRZ whatever the bit, and reset clears it. Each symbol is a Gray pair, and the word's order is the following.

=====================  ==========================================  ==========================================
Item                   NRZ                                         PAM4
=====================  ==========================================  ==========================================
word                   ``data_in[31:0]``, 32 symbols               ``data_in[63:0]``, 32 symbols
symbol k               ``data[k]``                                 ``data[2k]`` (g1, sent first) and
                                                                   ``data[2k+1]`` (g0)
first fast word        ``ser_msb[j]`` = ``ser_lsb[j]`` =           ``ser_msb[j]`` = m and ``ser_lsb[j]`` = l
                       ``data[j]``                                 of symbol j
second fast word       ``data[16+j]`` on both                      m and l of symbol 16 + j
PRBS a cycle           32 bits                                     64 bits, bit 0 first
checker's input        ``data_in[31:0]``                           ``data_in[63:0]``
=====================  ==========================================  ==========================================

The mapping is m = g1 and l = g1 xor g0. The MSB pair carries two thirds of each tap's current and the LSB pair one third, so the level is 2/3·(2m − 1) + 1/3·(2l − 1) of the outer level.

=======  ==========  ==========  =======
Gray     m           l           Level
=======  ==========  ==========  =======
00       0           0           −1
01       0           1           −1/3
11       1           0           +1/3
10       1           1           +1
=======  ==========  ==========  =======

The mapping sits in front of the gearbox's word registers, which hold an MSB and an LSB word, so the two halves of a word always leave in one mode. In NRZ both streams carry the bits that a single stream would, bit for bit. In PAM4 the generators advance 64 bits a cycle, so each PAM4 word is 64 consecutive bits of its sequence, from where the word before it ended in either mode. The checker then takes the whole of ``data_in`` and predicts 64 bits a cycle, and in NRZ it leaves ``data_in[63:32]`` out. A word with more than 8 errors is a slip in both modes. The checker follows the logic's mode, so a loop-back that lags by some words can count errors and slip at a switch, and the host clears ``PRBS_ERRORS`` after one.

The logic bench runs five cases on this path after its NRZ cases. Its top gathers both streams every ``clk`` cycle, and the bench rebuilds the logic's words from them (the word built in one cycle has its lower half in the bench's probe two cycles later) and decodes them through the four levels with its own slicer and Gray table, ``tunvik.logic_bench.gray_decode``, which ``tests/test_pam4_words.py`` covers. Each case checks itself.

==================  ============================================================================================
Case                What it checks
==================  ============================================================================================
nrz_unchanged       PRBS7 with the bit clear, through bring-up, training on the nominal channel at D = 1 and
                    4096 cycles of DATA. Every word on ``ser_msb`` and on ``ser_lsb`` equals the PRBS7 stream of
                    ``tunvik.prbs`` from its opening, ``data[15:0]`` first.
pam4_prbs_word      The bit set before bring-up. Training's words are NRZ, then 512 cycles each of PRBS7 and
                    PRBS31 in DATA, every PAM4 word 64 consecutive bits of its sequence. The decoded words loop
                    back to ``data_in``, and the checker locks on each pattern and counts one error put in bit 45.
pam4_gray_decode    4096 seeded random words from ``data_in`` in DATA, decoded from the two streams. The count of
                    words that differ from those sent is the figure ``logic.pam4_word_errors``.
pam4_reset_fail     ``rst_n`` asserted in DATA with PAM4 on: no output X or Z in or after reset, ``CONTROL`` back
                    to 0x000f and NRZ out. Then FAIL with the bit set (no back channel, codes started at
                    6/100/14): outputs known, codes held and NRZ out.
pam4_mode_switch    PRBS31 in DATA with the bit written four times, 97, 130, 61 and 200 cycles apart. Every word
                    decoded in the mode of its cycle follows the sequence, and the streams change mode four times.
==================  ============================================================================================

Each case stops short of a check if training fails to reach DATA, and reports that as a miss. The results below are RTL in Icarus, from ``signoff sim signoff/tunvik.toml logic --out build/sim/logic-pam4`` on the branch that commit d832f09 merged at commit 3affa25, where all 17 cases passed in 30.0 s of CPU. Training reached DATA at block 83 in each PAM4 case, as in ``nominal_d1``.

=================  =======================================================================================
Case               Result
=================  =======================================================================================
nrz_unchanged      9836 words from the opening, 4098 of them in DATA, none off on either stream
pam4_prbs_word     5738 NRZ words, then 531 PAM4 words of PRBS7 and 529 of PRBS31, none off. The checker
                   locked on both and counted 1 error for the one put in
pam4_gray_decode   4096 words, 0 word errors, with 32769, 32781, 32766 and 32756 symbols of Gray 00, 01, 11
                   and 10 sent
pam4_reset_fail    no output unknown, ``CONTROL`` 0x000f and no PAM4 word after reset. FAIL with
                   ``bc_stuck`` held 6/100/14/8 and sent no PAM4 word
pam4_mode_switch   6113 NRZ and 160 PAM4 words, none off, and 4 mode changes on the streams
=================  =======================================================================================

FFE loop
--------

The back channel delivers one message a far-end block, a parallel word with a one-cycle strobe.

================  =====  ====================================  ====================================================
Field             Width  Format                                Meaning
================  =====  ====================================  ====================================================
bc_valid          1                                            one-cycle strobe, the fields are valid in that cycle
bc_r_pre          16     signed, LSB 1/256 error LSB (Q7.8)    r(−1), mean over the block of e\ :sub:`k`·d\ :sub:`k+1`
bc_r_main         16     same                                  r(0), mean of e\ :sub:`k`·d\ :sub:`k`
bc_r_post         16     same                                  r(+1), mean of e\ :sub:`k`·d\ :sub:`k−1`
bc_mean_error     16     unsigned, LSB 1/256 error LSB         mean of \|e\ :sub:`k`\| over the block
bc_level          8      unsigned, error LSBs (2 mV)           the far end's target level g
bc_sequence       4      unsigned, wraps                       far end's block number, +1 every block it measures
================  =====  ====================================  ====================================================

The error is e\ :sub:`k` = g·d\ :sub:`k` − y\ :sub:`k`, with d\ :sub:`k` = ±1 the decided bit and y\ :sub:`k` the far-end sample, quantised to 8 bits signed with a 2 mV step. The far end must form e on its level held to 1/16 LSB or finer and send that level rounded on bc_level. If it forms e on the whole-LSB level, r(0) dithers by about an LSB across R_THRESHOLD and training fails at the slow corner with ffe_timeout. The correlations are sums over the 1024 bits divided by 1024, truncated toward minus infinity to the Q7.8 grid and saturated to 16 bits. Only a new message counts, and a message is new when its sequence number is 1 to 11 ahead of the last one taken, modulo 16. One a block is the intended rate, and messages must be at least 11 cycles apart, since the loop takes no message while an update is under way.

The taps are signed, c = (−pre, main, −post) in units of 70 µA, and each has a 24-bit accumulator with 12 fraction bits. A new message adds ((r\ :sub:`j` <<< 4) >>> s) to each accumulator, with s from ``STEP_SHIFT``, so the step is 2\ :sup:`−s` units per error LSB and the shift floors. A message with r(−1) > 0 therefore lowers the pre code, and one with r(+1) > 0 lowers the post code. The codes are the accumulators' magnitudes rounded to the nearest unit (add 2048, shift right 12), negative magnitudes taken as 0, and clamped in this order:

#. post = min(post\ :sub:`raw`, 48)
#. pre = min(pre\ :sub:`raw`, 16, 48 − post)
#. main = max(80, min(main\ :sub:`raw`, 128 − pre − post))
#. null = 128 − pre − main − post, which then lies in 0 to 48

After each update the accumulators are saturated to the clamped range (post in −48 to 0, pre in −min(16, 48 − post) to 0, main in 80 to 128 − pre − post, times 4096), so nothing winds up. Every 32nd applied update, counted from the start of FFE_TRAIN, the scale loop looks at null. Under 2, all three accumulators lose 1/64 (acc −= acc >>> 6), over 10 they gain 1/64, and the clamps and the saturation apply again. Nothing happens while null is in 2 to 10. The Python onset loop follows the same arithmetic bit for bit, and the smoke test checks 400 random messages against a reference model of it.

Update sequence
~~~~~~~~~~~~~~~

The update itself takes one cycle, the one whose ``bc_valid`` the loop takes. Each tap has its own shifter and adder, and the codes take the rounded and clamped new sums at the end of that cycle, at the same edge as the accumulators. Everything after it runs one tap a cycle through a shared adder and shared saturation.

=====  ==============================================================================================
Cycle  Step
=====  ==============================================================================================
0      each accumulator += (r\ :sub:`j` <<< 4) >>> s, and at the end of the cycle the four codes take
       the rounded and clamped new sums and the message's fields go into registers. The sequence
       number is taken.
1      training judges the message on the new codes, post is saturated, and the scale step is decided
2, 3   pre and main are saturated, and the loop is idle from cycle 4 unless the scale step is due
4–6    scale step of post, pre and main through the shared adder, acc ± (acc >>> 6)
7      the codes take the scaled sums
8–10   post, pre and main are saturated again, and the loop is idle from cycle 11
=====  ==============================================================================================

The word sent in cycle 0 carries the old codes and the word of cycle 1 the new ones, one word after the message, as in the single-cycle update of commit d4b453d. The onset rows model exactly this timing (``UPDATE_WORDS`` = 1 in ``tunvik.onset``), and the logic bench measures it on the first 64 updates of every nominal run. The codes hold while the scale step is part way through the taps (cycles 4 to 6), so the word stream never carries one tap scaled alone. Saturation never moves a code, since it only pulls an accumulator back to the clamp that its code already sits on. The liveness product, the watchdog and the sequence window are as before, and the three threshold tests on r\ :sub:`j` run side by side in cycle 1 on the registered fields.

The path from the ``bc_r_*`` ports to the code registers is one clk cycle, and the flow must close it at the slow corner. We keep it short in four ways, all with the arithmetic of the definition above bit for bit.

=====================  ==========================================================================================
Measure                How
=====================  ==========================================================================================
22-bit accumulators    they hold every value that the 24-bit arithmetic reaches, a start value under
                       2\ :sup:`20` plus one step under 2\ :sup:`19`, in 1/4096 of a unit
offsets                main is held at acc + 2048 and pre and post at acc − 2049, so round(acc), halves up, is
                       main's upper 10 bits and round(−acc) the inverted upper bits of pre and post, with no
                       rounding increment. The readback of ``ACC_*`` and the scale step take the offsets off
                       again, away from the path, and saturation compares against bounds with the offsets in.
clamps side by side    for each candidate pre (0, its own value, 16) and main (its own value, 80) we form
                       fill = post + pre + max(main, 80) − 1 by one row of full adders and one carry chain.
                       Main sits on its limit 128 − post − pre once fill passes 127, null is then 0 and
                       otherwise 127 − fill, and a limit under 80 means that pre sits on 48 − post and main on
                       80. Post then pre then main, as before, but no code waits for the one before it.
narrow shifters        each shifter moves the 16-bit correlation within 20 bits, sign-extended to 22
=====================  ==========================================================================================

``python3 -m tunvik.logic_depth --revision REV`` maps ``ffe_loop`` of a revision as the flow does before it picks cells (Kogge-Stone carries and the gia steps of the flow's speed script in ABC), onto Yosys's generic two-input gates, and counts the gates on the longest path from a ``bc_r_*`` port to the input of a code register. It also counts the module's generic cells as the table of modules further down does, with the seven sources read with their hierarchy kept. The gates are not ASAP7 cells and give no delay. The flow closed this RTL at the slow corner with +34.8 ps of setup slack, in regular threshold cells with low threshold ones on 12.5 % of the logic (routed and extracted layout, the flow bench in the CI run of commit a47442f, see the flow page).

==========================================  ===============  =============
RTL (Yosys 0.69)                            Gates on path    Generic cells
==========================================  ===============  =============
single-cycle update, commit d4b453d         55               3608
sequential update, commit 4239e44           no such path     2717
this update, merged at 13e82e9              35               3979
==========================================  ===============  =============

The sequential update registered the fields first, so no gate lay between the ports and the codes. This update needs three shifters and adders again and three threshold tests where one was shared. The clamps side by side take 244 more cells than the serial chain and save 8 gates: with the serial chain put back on a copy of this RTL that we did not keep, the same measure gave 43 gates and 3735 cells.

Before FFE_TRAIN the accumulators follow ``START_PRE``, ``START_MAIN`` and ``START_POST``, which hold magnitudes in units times 256. Their reset values give the reset codes pre 0, main 120, post 0 and null 8. A bench can start the loop anywhere through them. For the directed start at (9.9, 89.9, 27.9), for example, it writes 2534, 23014 and 7142, which gives the codes 10, 90, 28 and null 0 until the first update saturates the accumulators.

Training
--------

FFE_TRAIN needs at least 64 applied updates (``MIN_UPDATES``). It then ends when every tap is settled (its \|r\ :sub:`j`\| at most ``R_THRESHOLD``, or the tap at a clamp with r\ :sub:`j` pushing it further out), null lies in 2 to 10 so that the scale loop is idle, and the mean \|e\| is at most its threshold, for 16 consecutive messages (``CONVERGE_BLOCKS``). The null condition matters on the nominal channel, where LMS alone settles at null 14 or 15 with main on its clamp at 80 long before the scale loop, at 1/64 every 32 updates, has brought the sum up. The far end returns its level g with every block. The exit also needs g at least ``LEVEL_FLOOR`` and the mean \|e\| below (g << 8) >> ``LEVEL_FRACTION_SHIFT`` (a quarter of g by default), so that a dead or very weak channel, where every correlation rounds to zero, cannot pass as converged. Such a channel times out after 4096 blocks with ``ffe_timeout`` and goes to FAIL with the codes held. We judge each message against the codes that its own update left (cycle 1 of the sequence), which are the codes that DATA will use, so DATA begins with null in 2 to 10. The run of good messages counts only from the update that brings the count to ``MIN_UPDATES``, so the earliest exit is at the 79th message.

The back channel is watched from the start of FFE_TRAIN. The first message must arrive within 12 block times (``FIRST_BLOCK_LIMIT``), which leaves room for a latency D of up to 8 blocks. After it, every 4 block times (``MISSING_LIMIT``) without a new message count one missing block, and 3 in a row (``MISSING_COUNT_LIMIT``) set ``bc_stuck`` and end in FAIL. A frozen back channel, sequence number included, therefore fails 12 block times after its last new message. A far end whose payload freezes behind a live sequence number is caught another way. A live far end answers a change of the codes within D + 1 blocks, so when a message's five fields (the three correlations, the error and the level) repeat the last ones bit for bit after the codes have moved, 16 times in a row, training ends in FAIL with ``bc_stuck``. The message that finds it is not applied, so the codes hold where they stood. A payload that freezes where the exit would judge good still meets the liveness step first.

The window of 1 to 11 ahead sits between two needs. A repeat that arrives after a newer message is 1 to 4 behind (12 to 15 ahead), so it is not applied a second time, and a run of up to 10 lost messages makes the next one 11 ahead, which is taken before the watchdog's 12 block times run out. A message outside the window is ignored. It does not clear the watchdog either, so if nothing new follows it counts as missing, and 11 lost in a row end in FAIL with ``bc_stuck``.

A far end whose correlator has stalled behind a live sequence number would pass all of this, so before the exit we check that the channel answers. At the converged message the logic records its r(+1), holds the accumulators and adds 4 units to the post code. The step comes out of null and the clamps still apply. After ``BC_LATENCY`` + 2 block times it takes r(+1) and g of the newest message and requires (r\ :sub:`new` − r\ :sub:`old`)·main ≥ 2·(g << 8), that is, r(+1) must have moved by at least half of 4·p\ :sub:`0` with p\ :sub:`0` estimated as g/main. The product is formed by shift and add through the update's adder over 16 cycles, adding r\ :sub:`new` and subtracting r\ :sub:`old` in turn for each bit of main. If the check passes, the step is removed and the sequencer enters DATA. If not, training ends in FAIL with ``bc_stuck`` set, the step still applied and the codes held, and ``FLAGS`` bit 5 tells this case from the watchdog's.

In DATA the loop goes on updating on every new message with the same arithmetic, the scale loop included. The watchdog runs only in FFE_TRAIN, so a back channel that stops in DATA leaves the codes where they are.

Duty-cycle loop
---------------

Each of the three detectors has a clocked comparator whose decision ``dec`` is 1 when its positive side is wider (``p0`` against ``p2`` for I, ``p1`` against ``p3`` for Q) or later (Q against I for ``qdet``), and the loop lowers the code on a 1 in every search. The cells must follow this sense. A higher DCC code widens ``p0`` (``p1`` for Q), a higher q delays Q against I, and a higher trim pushes its comparator toward 1.

``sclk`` is shared by the three comparators and carries one pulse a decision. It rises on a ``clk`` edge and stays high for two cycles. The comparator decides on its rising edge and must hold ``dec`` until the next one. The logic passes each ``dec`` through two flops and acts on ``dec`` as it stands three cycles (3.84 ns) after the rising edge of ``sclk``.

After each DCC or I/Q code change, and after the comparators' short is released, the loop waits ``SETTLE_CYCLES`` (128 by default) cycles of 781.25 MHz before the next rising edge of ``sclk``. The detector's RC has a time constant of 11 ns at typical and about 16 ns at ss (both R and C 20 % high), and 128 cycles is 10 time constants at ss, which leaves about 3 µV of a 100 mV step. The model that the logic bench closes the loop around keeps the RC's state from one decision to the next at ss, rather than starting each decision settled. The smoke test fails on any decision that comes sooner.

The three searches run as follows.

#. DCC_TRIM. All three shorts close and all three trims start at 16. After the wait, one 5-bit search from the most significant bit runs on the three trims side by side, a decision each, then the shorts open and the loop waits once more before DCC_LOCK.
#. DCC_LOCK. ``dcc_i_code`` and ``dcc_q_code`` start at 32 and take a 6-bit search side by side, then ``TRACK_STEPS`` (4) steps of ±1.
#. IQ_TRIM. q starts at 16 and takes a 5-bit search on ``qdet``. The outputs are ``iq_code_q`` = q and ``iq_code_i`` = 31 − q, so the mid-code delays of the two paths cancel.
#. DATA. With ``dcc_track`` set in ``CONTROL`` the DCC codes go on tracking by ±1, a decision every 133 cycles.

I/Q skew trim
-------------

The Q clock gets a delay trim with its own quadrature detector and code, set in the IQ_TRIM state after DCC_LOCK, and the I clock carries the complementary trim. With 2.6 ps sigma of I/Q skew from mismatch, all 16 seeds of the clock bench would stay within 3 ps only about once in a hundred, so the trim is part of the design rather than a contingency. The clock bench holds the corrected I/Q skew to 3 ps.

Manual overrides
----------------

``OVERRIDE`` has one bit for each group of codes. For the DCC codes, the I/Q code and the comparator trims it replaces the outputs with the ``MANUAL_*`` registers, and the loop behind keeps its own state. For the FFE it is different. The manual pre, main and post pass through the same clamps, so null is computed and the sum stays 128 whatever is written, and while the override is on the accumulators hold and messages are not applied. A known-answer test of the update's sign should therefore set its start through ``START_*`` rather than through the override.

Registers
---------

Writes take effect at the ``clk`` edge that sees ``reg_write``. ``reg_rdata`` shows the register addressed in the previous cycle, so a read sets ``reg_addr`` and takes ``reg_rdata`` one cycle later. Unused bits and addresses read 0. Control registers are read-write, and status registers are read-only, writes to them being ignored except at ``PRBS_ERRORS``.

=======  ======================  ======  ========  ======  ================================================================
Address  Name                    Bits    Reset     Access  Meaning
=======  ======================  ======  ========  ======  ================================================================
0x00     CONTROL                 6:0     0x000f    rw      bit 0 ``run``, bit 1 ``bias_ready``, bit 2 ``dcc_track``, bits 4:3
                                                           payload (0 ``data_in``, 1 PRBS7, 2 PRBS31, 3 PRBS7), bit 5
                                                           checker pattern (0 PRBS7, 1 PRBS31), bit 6 ``pam4`` (0 NRZ,
                                                           1 PAM4 in DATA)
0x01     OVERRIDE                3:0     0         rw      bit 0 FFE codes, bit 1 DCC codes, bit 2 I/Q code, bit 3 trims
0x02     STEP_SHIFT              3:0     3         rw      s, the update's right shift
0x03     SETTLE_CYCLES           9:0     128       rw      cycles from a code change or short release to the next decision
0x04     TRACK_STEPS             3:0     4         rw      ±1 steps of the DCC codes at the end of DCC_LOCK
0x05     BIAS_WAIT               15:0    256       rw      cycles in BIAS_WAIT before ``bias_ready`` is read
0x06     BIAS_TIMEOUT            15:0    1024      rw      BIAS_WAIT time-out, cycles
0x07     DCC_TRIM_TIMEOUT        15:0    2048      rw      DCC_TRIM time-out, cycles
0x08     DCC_LOCK_TIMEOUT        15:0    4096      rw      DCC_LOCK time-out, cycles
0x09     IQ_TIMEOUT              15:0    2048      rw      IQ_TRIM time-out, cycles
0x0a     FFE_TIMEOUT             15:0    4096      rw      FFE_TRAIN time-out, block times
0x0b     FIRST_BLOCK_LIMIT       7:0     12        rw      block times for the first message
0x0c     MISSING_LIMIT           7:0     4         rw      block times without a new message that count one missing block
0x0d     MISSING_COUNT_LIMIT     3:0     3         rw      consecutive missing blocks that set ``bc_stuck``
0x0e     BC_LATENCY              3:0     4         rw      the back channel's latency D in blocks, for the liveness wait
0x0f     MIN_UPDATES             7:0     64        rw      applied updates before convergence can count
0x10     CONVERGE_BLOCKS         7:0     16        rw      consecutive good messages for convergence
0x11     R_THRESHOLD             15:0    128       rw      settled when \|r\| is at most this, Q7.8 (0.5 LSB)
0x12     ERROR_THRESHOLD         15:0    2048      rw      largest mean \|e\| for convergence, Q7.8 (8 LSB)
0x13     LEVEL_FLOOR             7:0     8         rw      smallest g for convergence, LSBs (16 mV)
0x14     LEVEL_FRACTION_SHIFT    2:0     2         rw      mean \|e\| must stay under (g << 8) >> this
0x15     START_PRE               12:0    0         rw      pre accumulator before FFE_TRAIN, units times 256
0x16     START_MAIN              15:0    0x7800    rw      main accumulator before FFE_TRAIN, units times 256 (120)
0x17     START_POST              13:0    0         rw      post accumulator before FFE_TRAIN, units times 256
0x18     MANUAL_PRE              4:0     0         rw      pre code under override, clamped
0x19     MANUAL_MAIN             7:0     120       rw      main code under override, clamped
0x1a     MANUAL_POST             5:0     0         rw      post code under override, clamped
0x1b     MANUAL_DCC_I            5:0     32        rw      ``dcc_i_code`` under override
0x1c     MANUAL_DCC_Q            5:0     32        rw      ``dcc_q_code`` under override
0x1d     MANUAL_IQ               4:0     16        rw      q under override (``iq_code_q``, and 31 − q on ``iq_code_i``)
0x1e     MANUAL_TRIM_I           4:0     16        rw      ``trim_i`` under override
0x1f     MANUAL_TRIM_Q           4:0     16        rw      ``trim_q`` under override
0x20     MANUAL_TRIM_IQ          4:0     16        rw      ``trim_iq`` under override
0x40     STATE                   2:0     0         r       sequencer state
0x41     FLAGS                   6:0     0         r       bit 0 ``bias_timeout``, bit 1 ``dcc_timeout``, bit 2 ``iq_timeout``,
                                                           bit 3 ``ffe_timeout``, bit 4 ``bc_stuck``, bit 5 liveness check
                                                           failed, bit 6 ``bias_enable``
0x42     CODE_PRE                4:0     0         r       ``code_pre``
0x43     CODE_MAIN               7:0     120       r       ``code_main``
0x44     CODE_POST               5:0     0         r       ``code_post``
0x45     CODE_NULL               5:0     8         r       ``code_null``
0x46     DCC_I                   5:0     32        r       ``dcc_i_code``
0x47     DCC_Q                   5:0     32        r       ``dcc_q_code``
0x48     IQ                      4:0     16        r       ``iq_code_q``
0x49     TRIM_I                  4:0     16        r       ``trim_i``
0x4a     TRIM_Q                  4:0     16        r       ``trim_q``
0x4b     TRIM_IQ                 4:0     16        r       ``trim_iq``
0x4c     SHORTS                  2:0     0         r       bit 0 ``short_i``, bit 1 ``short_q``, bit 2 ``short_iq``
0x4d     UPDATE_COUNT            15:0    0         r       updates applied since FFE_TRAIN began, saturating
0x4e     CONVERGE_RUN            7:0     0         r       current run of good messages
0x4f     SEQUENCE                4:0     0         r       bits 3:0 last sequence number taken, bit 4 one has been taken
0x50     ACC_PRE                 15:0    0         r       pre accumulator, bits 23:8, signed, units times 16
0x51     ACC_MAIN                15:0    0x0780    r       main accumulator, bits 23:8
0x52     ACC_POST                15:0    0         r       post accumulator, bits 23:8
0x53     R_POST_BEFORE           15:0    0         r       r(+1) of the converged message, Q7.8
0x54     R_POST_AFTER            15:0    0         r       r(+1) of the newest message during the post step, Q7.8
0x55     PRBS_ERRORS             15:0    0         r, w    checker's bit errors while locked, saturating, any write clears
0x56     PRBS_LOCK               0       0         r       checker locked
=======  ======================  ======  ========  ======  ================================================================

The default of ``STEP_SHIFT`` must give a step at most a quarter of the bound at D = 4 at every corner (Tunvik architecture, section Adaptation). The value 3 is our estimate until the model bench reports the smallest shift that meets it.

Logic bench
-----------

The cocotb bench (``benches/logic``, run by ``signoff sim signoff/tunvik.toml logic``) drives the RTL in Icarus every clk cycle, closes the duty loop around detector models and the FFE loop around the bit-level link model, with the back channel D blocks late. Every case is self-checking and lists its misses. On every cycle it checks that the codes add up to 128 with null at most 48. In every run that trains to DATA it checks the first 64 updates word for word against the onset loop's arithmetic (the old codes on the word of the message's own cycle and the new codes on the next word), null in 2 to 10 on the first cycle of DATA, and that DATA starts at the codes judged before the liveness step.

===============  ==========================================================================================
Case             What it runs and requires
===============  ==========================================================================================
reset            no output unknown in or after reset
nominal_d0       nominal channel at D = 0, DATA without flags, codes off the clamps 16 blocks into DATA
nominal_d1       the same at D = 1
nominal_d4       the same at D = 4 with the default first-block limit, post rising by block 50, no null 0
                 after block 64
known_answer     r(−1) > 0 lowers pre by exactly 2 units, then r(+1) > 0 lowers post
directed_start   training from accumulators at 9.9, 89.9 and 27.9 units (null 0 at the start)
beyond_reach     a channel beyond the FFE's reach ends in FAIL with ``ffe_timeout``, the codes held
stuck_zero       back channel frozen at zero after block 40, FAIL with ``bc_stuck``, the codes held
stuck_mid        the same frozen at a mid value
frozen_payload   payload frozen behind a live sequence number late in training, FAIL with ``bc_stuck``, from
                 the repeat watch on the present nominal channel
open_channel     no signal at the far end, FAIL with ``ffe_timeout``
flat_channel     a flat 40 dB channel, FAIL with ``ffe_timeout``
repeat_old       D = 1, a repeat of the message one old (after message 24) and one four old (after message
                 40) each leave ``UPDATE_COUNT`` and the codes as they were, and training reaches DATA
lost_messages    D = 1, messages 21 to 27 and 41 to 50 lost, training reaches DATA with ``bc_stuck`` clear
lost_eleven      D = 1, messages 21 to 31 lost, FAIL with ``bc_stuck`` from the watchdog, the codes held
===============  ==========================================================================================

``signoff sim signoff/tunvik.toml logic --out build/sim/logic-k1`` on the branch that commit 13e82e9 merged, with the one-cycle update, passed all 20 cases in 34.3 CPU seconds of simulation. Every update check matched (64 of 64, the new codes on word 1, in each of the five runs that train to DATA), and DATA began at the judged codes in each.

=============  ==============  ===========================  ===============================
Case           Blocks to DATA  Codes at DATA, pre/main/     Codes 16 blocks into DATA
                               post/null
=============  ==============  ===========================  ===============================
nominal_d0     91              6/89/31/2                    6/89/31/2
nominal_d1     83              6/87/30/5                    5/87/30/6
nominal_d4     89              5/86/30/7                    6/86/30/6
repeat_old     83              6/87/30/5
lost_messages  111             6/89/31/2                    6/89/31/2
=============  ==============  ===========================  ===============================

``lost_eleven`` ended in FAIL at block 33, and the repeats in ``repeat_old`` (sequence numbers 6 and 3 after 7) left ``UPDATE_COUNT`` at 24 and 40.

Lint, synthesis and smoke test
------------------------------

``rtl/lint.sh`` runs three steps and exits non-zero if any fails. It is what CI runs for the logic.

#. ``verilator --lint-only -Wall`` on the top with all files, where every warning is fatal.
#. Yosys with its built-in slang frontend (``read_slang`` with the width warnings on), ``synth -top tunvik_logic`` and ``check -assert``. A warning about a latch, a driver or a width, a latch cell in ``stat`` or an error fails the step.
#. The smoke test ``rtl/smoke/smoke_test.sv`` in Icarus (``iverilog -g2012``). It checks that every output is known in and after reset, the PRBS words against ``tunvik.prbs`` in both widths and the checker's lock and count, the three searches against ideal comparators with the settling wait, 400 random messages against a reference model of the FFE arithmetic, with the codes and the three accumulators read back after each, a converging link that reaches DATA with the right codes, one unbroken PRBS7 stream on the two outputs across a switch to PAM4 and back in DATA, and three failing back channels (a stalled correlator behind a live sequence number, a frozen channel and a silent one), each ending in FAIL with ``bc_stuck``.

On the branch that commit 13e82e9 merged with the one-cycle update and the PAM4 path, ``bash rtl/lint.sh`` gave these results.

=======================  ==================================================================================
Step                     Result
=======================  ==================================================================================
Verilator 5.046          no warnings
Yosys 0.69               no warnings, 8316 generic cells after ``synth``, 952 of them flops
Icarus 13.0              smoke test passes, 6.2 s of CPU
=======================  ==================================================================================

At commit 3affa25, on the branch that commit d832f09 merged, the same script counted 7928 generic cells, 889 of them flops, with the single-cycle update. The PAM4 path added 872 generic cells, 12 % of the logic, most of them in the checker, which compares and counts 64 bits a cycle. Each module's count below comes from ``read_slang --keep-hierarchy`` on all the sources, ``synth -top tunvik_logic`` and ``stat``, before the path (commit d4b453d) and with it (commit 3affa25). The modules that the path left alone moved by up to 20 cells between the two runs through synthesis alone. The last column is the branch that commit 13e82e9 merged with the one-cycle update, by the same commands.

==============  ======  =====  ==========
Module          Before  After  One-cycle
==============  ======  =====  ==========
tunvik_logic    219     380    380
tx_gearbox      84      263    263
prbs            614     1164   1190
regs            1420    1423   1423
sequencer       653     652    652
ffe_loop        3608    3588   3979
dcc_loop        525     525    518
whole logic     7123    7995   8405
==============  ======  =====  ==========

The smoke test is a quick check of our own and not the logic's bench. The cocotb bench closes the loops around the link model with the back channel D blocks late, and the OpenROAD flow on ASAP7 gives the logic's real area and slack.
