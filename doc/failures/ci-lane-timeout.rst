CI: the ff lane ran past signoff's time-out
===========================================

In the ``.ci/run`` of commit 8d021cb in a fresh clone, the lane bench at ff had not finished after its 40 minutes of wall time, so five rows (prbs_corners, prbs_bits, eye_height, eye_width and model_agreement) had no value at ff and the run ended SIGNOFF FAIL. Every other bench gave the same figures as the green run of dde74f7, and the lanes at tt and ss finished.

Cause. The clock bench ran its 16 seeds on as many threads as the machine has cores, beside the four lane benches and the model benches that signoff runs at the same time, and the load average reached about 19 on 8 cores. The ff lane, which needs about 26 CPU minutes at its 1 ps step, then took more than 40 minutes of wall time. The green run of dde74f7 finished the same lane in about 30 minutes, so the margin was thin even there.

Fix. The clock bench now runs half as many seeds side by side as there are cores, and the lane's and the clock bench's time-outs are 100 minutes, which a two-core machine also needs. A time-out is not a limit, and no figure changed. The full CI run after this fix was not made before this note was written.
