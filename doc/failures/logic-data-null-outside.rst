Logic: DATA entered with null at 1
==================================

One training run of the logic began DATA with null at 1, outside the 2 to 10 that the training exit requires (recorded in the architecture's logic section). We did not meet it again in our runs of the RTL of commit d4b453d: with the bench of the branch that commit 13e82e9 merged, which checks null on the first cycle of DATA, ``nominal_d0``, ``nominal_d1``, ``nominal_d4`` and ``lost_messages`` all began DATA with null 2 to 7 (``python3 -m tunvik.logic_bench``, RTL in Icarus).

Cause. The exit judged each message on the codes as they stood when the message arrived, while the same message's update moved the codes at the next edge. The message that completed the run of good messages could therefore pass with null in its band and then move post, and null with it, after the judgement. The liveness step returned the codes to the accumulators as that update had left them, so DATA began at codes that nobody had judged.

Fix. The exit judges a message one cycle after its update, on the codes that its own update registered (cycle 5 of the sequential update, and cycle 1 since the update is back to one cycle), and a good judgement needs null in 2 to 10, so the scale step stays idle and DATA begins at the judged codes once the liveness step is removed. The logic bench now checks in every run that reaches DATA that null lies in 2 to 10 on the first cycle of DATA and that the codes there equal those before the liveness step. On the branch that commit 13e82e9 merged every such run passed both checks (``signoff sim signoff/tunvik.toml logic --out build/sim/logic-seq``).
