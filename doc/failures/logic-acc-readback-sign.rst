Logic: accumulators read back without their sign
================================================

With the accumulators cut to 22 bits on the branch that commit 13e82e9 merged, the registers ``ACC_PRE``, ``ACC_MAIN`` and ``ACC_POST`` read a negative accumulator as a large positive number. The smoke test now reads the three registers after each of its 400 random messages and compares them with bits 23:8 of its reference. With ``ffe_loop`` of commit 4239e44 it reported 566 mismatches, the first ``ACC_POST`` 0x3fca where 0xffca was due, and with that of d4b453d none (``iverilog -g2012`` and ``vvp`` on a copy of ``rtl/`` with each commit's ``ffe_loop.sv``, RTL).

Cause. The readback took bits 21:8 of the accumulator and cast them to 16 bits. A part-select is unsigned, so the cast filled the two upper bits with zeros instead of the sign. No bench read these registers, and the sign of pre and post, whose accumulators are negative, was lost in every read.

Fix. The readback extends bits 21:8 of the accumulator, its offset taken off, with their sign. ``bash rtl/lint.sh`` on the branch that commit 13e82e9 merged passes the smoke test with the check in it.
