Detector: trim step moving with the corner
==========================================

With an SLVT input pair of 16 fingers a side and 1-fin units in the trim banks, the threshold at code 0 was 28.4 mV at ss and 37.9 mV at ff, and at code 31 the mirror of that. The step at ff was a third larger than at ss, so a bank sized for the 3 mV step at ff left the range at ss under 3.5 sigmas of the estimated offset (8.3 mV at tt from single-device offsets), which the specification's 2 % row needs the trim to cover (scratch decks of the comparator alone, codes 0, 15, 16 and 31, schematic, not kept).

Cause. The trim moves the threshold by roughly the imbalance of the integration nodes' capacitance times the pair's current over its transconductance. For an SLVT pair at mid-rail that ratio follows the overdrive, which is largest at ff. Larger banks do not help much, because the banks soon make up most of the nodes' capacitance.

Fix. The pair is LVT, 24 fingers a side, with 2-fin units. Its ratio moves less with the corner, as we read it because its lower overdrive at ss is offset by the higher temperature. The range is now ±30.6 mV at ss and ±36.4 mV at ff, and the largest step 2.1 mV at ss and 2.6 mV at ff. An RVT pair moved even less (±22.6 mV at ss against ±26.6 mV at ff) but gave too little range.
