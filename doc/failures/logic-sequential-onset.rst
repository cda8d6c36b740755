Logic: the sequential update moves the onset at D = 0
=====================================================

With the FFE update made sequential, the model bench's onset row at D = 0 misses its limit. ``signoff sim signoff/tunvik.toml model --corner tt --out build/sim/model-seq-tt`` on the branch that commit 13e82e9 merged gave onset ratios of 1.443, 0.972 and 0.981 at D = 0, 1 and 4 (model), against at most 1.1, and the same at ss and ff gave 1.431, 0.972 and 0.981 and 1.431, 0.972 and 0.972. The single-cycle update of commit d4b453d had 1.060, 0.998 and 0.998 at tt. ``tests/test_onset.py`` fails on its D = 0 case for the same reason (the trial at 1.1 of the bound stays stable).

Cause. The update now reaches the DAC five words after its message (the fields are registered, the three taps take one cycle each through one adder, and the clamped codes are registered in the next cycle), where it took one word before. At D = 0 each block's correlation then comes for 5/32 of its bits from the codes before the last update. In the mean update this puts a fraction f of the old codes beside the new, and the loop's root at z = −1 needs 1/(1 − 2f) of the bound to reach the circle, 1.45 for f = 5/32. The onset loop of the model on the nominal channel (``python3 -m tunvik.onset`` with ``UPDATE_WORDS`` from 1 to 5, model) gave 1.069, 1.135, 1.216, 1.324 and 1.431, so any update that registers the message before adding it (two words or more) leaves the row at D = 0, and only the single-cycle update of the earlier note on the update latency meets it. At D = 1 and 4 the bound is set by roots away from z = −1, and the five words cost only 2 to 3 %.

Fix. The update is back to one cycle. ``ffe_loop`` adds the message to all three accumulators in the message's own cycle and registers the clamped codes at its end, at the same edge as the accumulators, so only the word of that cycle goes out with the old codes, as in commit d4b453d (``UPDATE_WORDS`` = 1 in ``tunvik.onset``). What does not lie between the back channel and the codes stays sequential: saturation, the scale step and the liveness product through one shared adder, the exit judged in the next cycle on the new codes, the sequence window and the watchdog. To let the flow close the one-cycle path without super-low threshold cells, the accumulators are held half a unit off their values so that a rounded code is the upper bits of its sum, and the clamps choose among candidates formed side by side (the logic page, section on the update sequence). That path is 35 generic gates deep against 55 in d4b453d (``python3 -m tunvik.logic_depth``, Yosys 0.69, RTL), and the flow has not run on it. On the branch that commit 13e82e9 merged ``signoff sim signoff/tunvik.toml model --corner C --out build/sim/model-k1-C`` (model) gave onset ratios of 1.060, 0.998 and 0.998 at tt and 1.069, 0.998 and 0.998 at ss and ff for D = 0, 1 and 4, all within 0.9 to 1.1, and ``tests/test_onset.py`` passes its D = 0 case again. The logic bench (``--out build/sim/logic-k1``, RTL in Icarus) passed all 20 cases, with 64 of 64 updates matched word for word at one word in each of the five runs that train to DATA.
