Logic: the sequential update moves the onset at D = 0
=====================================================

With the FFE update made sequential, the model bench's onset row at D = 0 misses its limit. ``signoff sim signoff/tunvik.toml model --corner tt --out build/sim/model-seq-tt`` on branch seq-update gave onset ratios of 1.443, 0.972 and 0.981 at D = 0, 1 and 4 (model), against at most 1.1, and the same at ss and ff gave 1.431, 0.972 and 0.981 and 1.431, 0.972 and 0.972. The single-cycle update of commit d4b453d had 1.060, 0.998 and 0.998 at tt. ``tests/test_onset.py`` fails on its D = 0 case for the same reason (the trial at 1.1 of the bound stays stable).

Cause. The update now reaches the DAC five words after its message (the fields are registered, the three taps take one cycle each through one adder, and the clamped codes are registered in the next cycle), where it took one word before. At D = 0 each block's correlation then comes for 5/32 of its bits from the codes before the last update. In the mean update this puts a fraction f of the old codes beside the new, and the loop's root at z = −1 needs 1/(1 − 2f) of the bound to reach the circle, 1.45 for f = 5/32. The onset loop of the model on the nominal channel (``python3 -m tunvik.onset`` with ``UPDATE_WORDS`` from 1 to 5, model) gave 1.069, 1.135, 1.216, 1.324 and 1.431, so any update that registers the message before adding it (two words or more) leaves the row at D = 0, and only the single-cycle update of the earlier note on the update latency meets it. At D = 1 and 4 the bound is set by roots away from z = −1, and the five words cost only 2 to 3 %.

Fix. None yet. The onset rows model the RTL's timing word for word, so the row reports the loop as built, and its limit stays. Keeping the single-cycle update keeps the row and the deep path of the failure note on the FFE update path. Keeping the sequential update needs the D = 0 row settled for a loop whose delay is D blocks and five words.
