Logic bench: a failed decode case hid the failure count
=======================================================

With the sequence-wrap fault applied to a copy of the branch that commit 13e82e9 merged after main's PAM4 cases came in, the logic bench stopped with "case pam4_gray_decode has no count of word errors" and printed none of its figures (``signoff sim signoff/tunvik.toml logic --out build/sim/logic-k1-wrap`` on the copy, RTL in Icarus). Sixteen of its 20 cases had failed, and every row of the bench went unmeasured. A bench that stops with an error catches nothing, so the fault would have gone uncaught.

Cause. Training ended in FAIL in every case that needs DATA, so the decode case failed before it decoded a word and had no count. The bench required that count whether the case had passed or not.

Fix. When the decode case failed without a count, the bench now leaves out only the word-error figure, whose row then goes unmeasured and fails, and prints the rest. A count that is there but garbled, or a passed case without one, still stops the bench (``tests/test_logic_bench.py``). The same run on the copy then gave 16 failures in 20 cases and both flags at 0.
