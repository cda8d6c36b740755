Logic: the trained post sits under the lane's best eye
======================================================

The post sweep at tt (``make lane-post-sweep CORNER=tt``, commits 18ab1b2 and 249769a, transistors) ran the lane's PRBS transient at the trained codes 5/86/30/7 with post moved from 28 to 36 and null keeping the total. The eye grows by about 1.5 mV a unit above the trained 30 and is highest at post 33, 90.25 mV against 87.58 mV at the trained post.

Cause. The logic drives the correlations at cursors −1, 0 and +1 to zero, which is close to zero forcing on those three cursors. The main pulse's tail from +2 on is positive, and more post trims it, so the eye height gains beyond the point where cursor +1 is zero. The model on the pulses at the trained codes finds its best at post 32 with the same bits, so this is the training's aim and not the model's error.

Fix. None yet. The logic's settling rule and its correlations are as the architecture describes, and a change of aim (a bias on r₊₁, or a correlation at +2) is a change to the logic that this note does not make.
