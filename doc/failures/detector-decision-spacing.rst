Detector: thresholds read high at short decision spacing
========================================================

With a 20 kohm and 5 fF low-pass in each comparator input, the bench's bisection at 0.5 ns a decision put the threshold at code 0 at 31.19 mV at ss, against 30.63 mV from decisions 1.5 ns apart, and 12 of the 32 codes ended with brackets too wide to use. At 0.6 ns a decision the error was still 0.16 mV at code 0 and 0.22 mV at code 29 (comparator sweeps at ss, schematic, scratch runs of the bench script, not kept).

Cause. A decision leaves a differential charge on the low-pass nodes that grows with the input difference, and it decays with the low-pass's time constant, 0.135 ns at ss. The bench reads the level at the clock edge, but the comparator integrates a few tens of ps after it while the level still moves.

Fix. The low-pass is now 10 kohm into 3 fF (0.07 ns at ss). At 0.5 ns a decision the thresholds agree with 1.5 ns decisions within 0.05 mV at codes 0, 1, 16 and 29, and no code needs a second search. The low-pass still cuts the clock ripple at the pair's gates by 2.1 times at tt, 2.7 times at ss and 1.6 times at ff.
