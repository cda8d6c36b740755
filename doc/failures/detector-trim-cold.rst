Detector: comparator trim range short at slow and cold
======================================================

In the crossed-corner study, the detector bench at ss with temp = −20 (``make crossed``, schematic) found the comparator's thresholds at codes 0 and 31 only 21.7 mV from the middle, against 30.6 mV at ss and 36.4 mV at ff. With the 7.1 mV of offset sigma estimated at ss, that is 3.0 sigmas, short of the 3.5 that the trim must cover. The largest step at ff was already 2.63 mV, so scaling the banks to reach 3.5 sigmas cold would have taken the step at ff past its 3 mV.

Cause. At ss and −20 °C the LVT pair at mid-rail works nearly in weak inversion, where the threshold shift that an imbalance of the integration nodes buys follows the absolute temperature, and the RVT varactors form their channels later in the nodes' fall. The range therefore shrinks from ff to slow and cold by 1.68 times, while the offset it must cover hardly moves.

Fix. We tried the comparator alone at codes 0, 15, 16 and 31, at ss −20 °C and at ff (scratch runs of the comparator deck, schematic, not kept), and give the range at code 0 for each:

==================================  ============  =========  =====
Variant                             ss, −20 °C    ff         Ratio
==================================  ============  =========  =====
RVT banks, 24 pair fingers          21.73 mV      36.44 mV   1.68
LVT banks, 24 pair fingers          23.74 mV      38.32 mV   1.61
RVT banks, SLVT pair, 24 fingers    25.99 mV      43.07 mV   1.66
SLVT banks, 24 pair fingers         25.00 mV      39.44 mV   1.58
SLVT banks, 28 pair fingers         23.90 mV      37.44 mV   1.57
SLVT banks, 32 pair fingers         23.05 mV      35.69 mV   1.55
==================================  ============  =========  =====

SLVT banks hold their channel charge over more of the nodes' fall and narrow the spread over the corners most. More pair fingers narrow it further and lower the offset, which the pair dominates, at the cost of some range. The comparator now has SLVT banks and 32 pair fingers a side. Its offset at ss and −20 °C is 6.51 mV, and the range of 23.0 mV is 3.53 sigmas (``TUNVIK_DETECTOR_OFFSETS=1 signoff sim signoff/tunvik.toml detector --corner ss --at temp=-20 --out build/sim/clockside-detector-offsets-sscold``, schematic). The margin is thin, and a 6-bit trim would widen it, but the logic's trim codes have 5 bits.
