Detector: upper trim banks counting for less
============================================

With code buffers of 1, 1, 1, 2 and 4 fins for banks of 3, 6, 12, 24 and 48 fins, the comparator's threshold fell by 2.6 to 2.97 mV for each code where bit 0 or bit 1 changed, but only by 1.63 to 1.88 mV where bit 2, 3 or 4 changed, at ff. In an earlier variant with an SLVT pair the step from code 15 to 16 went the wrong way, up by 0.63 mV (full sweeps of the comparator alone at ff, schematic, scratch decks not kept).

Cause. A bank that holds a channel gives its charge back through its buffer while ``xp`` and ``xn`` fall. The buffers of the three upper banks had 12 fins of varactor to each fin of their own, so their outputs bounced and those banks held less charge than their weight.

Fix. Each buffer now has one fin for every two fins of its bank (1, 2, 4, 8 and 16 fins for banks of 2 to 32). The steps at ff now lie between 2.25 and 2.63 mV, with no dip at the upper bits.
