Detector bench: qdet's confirming decisions with doubled wire loads
====================================================================

In the wire-load study's run of the detector bench at ss with wire = 2 (``signoff sim signoff/tunvik.toml detector --corner ss --at wire=2 -j 1 --out build/studies/wire/detector-wire2``, schematic), every figure came out within its target (qdet balanced 0.060 ps from 90°, dcdet 0.068 % from 50 %), but the bench failed on its last step: qdet decided 1 both just below and just above its balance. The confirming decisions sit 0.05 ps of skew plus the ripple's reach either side of the balance, which for qdet is only about 1 mV at the comparator.

Cause. Three errors of the bench, not of the detector, put qdet's RC pair 1 to 2 mV above where the bench meant it to be.

- The averages run moved duty and skew together (−0.5 % with −1 ps, and so on), but the measured skew takes half of I's duty error, because I's falling crossings move with it. A line through those three points could not tell the two apart, so the confirming runs, which set dcdet's duty and qdet's skew apart, got 0.15 ps of skew where the bench asked for 0.06 ps.
- The averages run started every RC node at 0 V. Each gate output feeds its RC through 110 kΩ, and qdet's gates, stacks of 3-fin devices, sagged under that load: their means read 23 mV low at ss, and their difference moved by about 0.5 mV against the same gates with the RC pair at its working level.
- Each run starts with the phases and gate outputs forced to settled levels, while in a steady cycle some of them are still switching at that instant. The first period's drive therefore differs from a steady one's, and the difference lasts on the RC pair for its 16 ns time constant. For qdet at wire = 2 it was +1.0 mV: the spines' slower edges leave more of the first edges unfinished at the run's start.

We found the causes in the run folders of the failing run and by rerunning its decks: the ripple run at 1 ps and 0.5 ps steps gave the same skew (0.152 ps) as at 2 ps, so the time step was not the cause.

Fix. The averages run now moves duty at zero skew and skew at zero duty, and the confirming and ripple runs take their sources from planes through both detectors' inputs over duty and skew, aimed at the detectors' inputs rather than at the settings. The pairs that are measured start at mid-rail, near their working level, and the RC's time constant comes from dcdet's Q pair charging from 0 V. The averages run opens with two periods at the middle setting, and the later runs start each RC node less the first period's lasting error, measured there. A scratch run of the bench script with the failing run's comparator, thresholds and spine drivers (scratch run, schematic, not kept) then put qdet's pair at 0.91 mV for a threshold of 0.92 mV, at −0.07 mV below and 1.88 mV above, and both detectors decided 0 below and 1 above. The rerun at wire = 2 on the present circuits is in the detector page.
