Flow: the 64-bit PRBS checker missed the slow corner
====================================================

The first flow run of the logic with its PAM4 path, regular and low threshold cells and the sequential update (``build/trials/w-t8``, ``make finish`` from ``$FLOW_HOME`` with ``flow/config.mk`` and that RTL, 4 cores, routed and extracted layout) met every row but the setup slack at the slow corner, −221.6 ps. The worst paths that we read ended at bits of the checker's ``error_count``: one started at ``data_in``, and one, 56.9 ps short, ran from register to register. That second path went from the ``check_long`` register through the next-word prediction, the 64-bit compare and bit count, and the 17-bit saturating sum.

Cause. The host's words get 384 ps of the 1280 ps cycle as their input budget. With the PAM4 path the checker compares and counts 64 bits a cycle, where it counted 32, and it did that, summed the count into the error counter and saturated it, all in the cycle that the word arrived. About 30 gates of low threshold cells at the slow corner do not fit behind that budget, and the count and the sum did not fit in one cycle even from a register.

Fix. The checker now registers the received word before it compares it and adds a word's count to ``PRBS_ERRORS`` in the cycle after the compare, so a word's errors show two cycles after the word. The lock and slip decisions still act on the compare in its own cycle. The logic bench passed all 20 cases with it (``signoff sim signoff/tunvik.toml logic``, RTL), and the flow bench on the present logic met every row with +34.8 ps of setup slack at the slow corner (``--out build/sim/flow-final`` and the CI run of commit a47442f, routed and extracted layout).
