Detector bench: qdet's confirming decisions with doubled wire loads
====================================================================

In the wire-load study's run of the detector bench at ss with wire = 2 (``signoff sim signoff/tunvik.toml detector --corner ss --at wire=2 -j 1 --out build/studies/wire/detector-wire2``, schematic), every figure came out within its target (qdet balanced 0.060 ps from 90°, dcdet 0.068 % from 50 %), but the bench failed on its last step: qdet decided 1 both just below and just above its balance.

Cause. The confirming decisions sit 0.05 ps of skew plus the ripple's reach either side of the balance, which for qdet is only about 1 mV at the comparator. The runs start the RC nodes at their steady values, but the comparators' kickback and the first cycles still move the pair by about that much, so the decision below the balance can land on the wrong side. With wire = 2 the spines' edges slow from 13 to 16 ps, and that was enough here.

Fix. None yet. The balance itself is measured from the detector's input and does not depend on the confirmation, so the design is not in question, but the bench's confirming step needs a margin that covers the start-up error, or a longer run before the decision. Until then the run stays a listed miss of the wire-load study.
