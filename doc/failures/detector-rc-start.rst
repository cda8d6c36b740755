Detector: RC pair started off its steady state
==============================================

The first detector bench with the ripple margin stopped at ss with ``dcdet decided 0 below and 0 above its balance``: at 0.094 % of duty above the balance, well past the threshold at the mean of the RC pair, the comparator still decided 0 (``TUNVIK_DETECTOR_OFFSETS=1 signoff sim signoff/tunvik.toml detector --corner ss --out build/sim/detector-offsets-ss`` on that version). The pair's mean over the run sat 0.8 mV under the value it was started at. A later scratch version that changed the phases' first levels made ``qdet`` fail the same way, with its pair 1.4 mV off within the first 60 ps.

Cause. Three start-up errors added up, and each lasts for many of the RC's 16 ns time constants. Each RC node started at the mean of its gate output, but at the run's first instant the steady ripple puts it up to half its ripple away from the mean. The run began 40 ps before I's first edge, where Q of a steady cycle is just falling, so the first Q pulse was wrong by a whole edge. And with ``uic`` the comparators' reset nodes, the gate outputs and ``qdet``'s stacks charged from 0 V through the first picoseconds and kicked the pair.

Fix. A run now begins 60 ps before I's first edge, where a steady cycle has I low and Q high, and opens with the Q edge that ends the cycle before. Each RC node starts at its mean plus the steady ripple's value at that instant, which the bench takes from the averages run as the integral of the gate output less its mean, over tau. The comparators start reset with a decision of 0, and the gate outputs and ``qdet``'s stack nodes start at their levels. Both detectors then decide 0 below and 1 above their balance with margins of 0.05 % and 0.05 ps plus the ripple's reach.
