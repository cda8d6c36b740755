Logic plan
==========

The logic is not built yet. This page holds the rules that it must follow, so that the RTL, its cocotb bench and the link model agree when they are written. Every item here is listed in ``signoff/pending`` until its test exists.

Modules
-------

==============  ===============================================================================================
Module          Function
==============  ===============================================================================================
tx_gearbox      32-bit words at 781.25 MHz to 16-bit words at 1.5625 GHz, ``data[0]`` first
prbs            PRBS7 and PRBS31, 32 bits a cycle, with a checker for loopback
ffe_loop        signed accumulators with 12 fraction bits, clamps, null code, step shift s, scale loop
dcc_loop        comparator trim by successive approximation with the inputs shorted, then DCC codes by SAR and
                tracking
sequencer       RESET, BIAS_WAIT, DCC_TRIM, DCC_LOCK, IQ_TRIM, FFE_TRAIN, DATA, FAIL, each with a time-out
regs            control, codes with manual override, shift, time-outs, thresholds, status and flags
==============  ===============================================================================================

Bit order
---------

``data[0]`` of the 32-bit word is sent first. The gearbox sends ``data[15:0]`` of a word first, then ``data[31:16]``, and within each 16-bit word ``d[0]`` goes out first. The serialiser's order is in the circuit conventions. The lane takes its flop words from this gearbox and this PRBS generator once they exist. Until then the lane's script packs PRBS7 in the same order.

Training exit
-------------

FFE_TRAIN needs at least 64 applied updates. It then ends when every tap is settled (its |r_j| below its threshold, or the tap at a clamp with r_j pushing outward) and the mean |e| has stayed below its threshold for 16 blocks. The far end returns its level g with every block. The exit also needs g above a floor register and the mean |e| below a set fraction of g, so that a dead or very weak channel, where every correlation rounds to zero, cannot pass as converged. Such a channel times out after 4096 blocks with ``ffe_timeout`` and goes to FAIL with the codes held. The logic bench runs an open channel and a flat-loss channel for this, besides the channel beyond reach and the stuck back channel.

Duty-cycle loop
---------------

After each DCC code change, and after the comparator's short is released, the loop waits at least 128 cycles of 781.25 MHz before its next decision. The detector's RC has a time constant of 7 ns at typical and about 10 ns at ss (both R and C 20 % high), and 128 cycles is 16 time constants at ss. The model that the logic bench closes the loop around keeps the RC's state from one decision to the next at ss, rather than starting each decision settled.

I/Q skew trim
-------------

The Q clock gets a delay trim with its own quadrature detector and code, set in the IQ_TRIM state after DCC_LOCK. With 2.6 ps sigma of I/Q skew from mismatch, all 16 seeds of the clock bench would stay within 3 ps only about once in a hundred, so the trim is part of the plan rather than a contingency. The clock bench holds the corrected I/Q skew to 3 ps.
