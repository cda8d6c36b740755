Detector: comparator decisions biased by the one before
=======================================================

The first comparator drove its set-reset latch, two NAND gates, straight from the StrongARM outputs ``om`` and ``op``. At tt and trim code 1, a bisection that came from code 0, where the decisions had been 1, put the threshold at 26.06 mV, while a bisection that started at code 1 put it at 32.06 mV. Held at a fixed input, the comparator decided 0 at 31.0 mV and 1 at 33.0 mV after decisions of the same sign, but 1 at 28.1 mV right after a decision of 1 (scratch decks of the comparator alone behind 100 ohm, 0.8 ns a decision, schematic, not kept).

Cause. A NAND gate's input capacitance depends on the state of its other input, which is the latch's own output. The latch therefore loaded ``om`` and ``op`` unequally, in the direction of the last decision, and the regeneration leaned the same way by several mV.

Fix. One-fin inverters stand between ``om`` and ``op`` and the latch, which is now a NOR latch, so both outputs see equal loads whatever the state. The same two bisections then agree within 0.003 mV (29.057 and 29.059 mV at code 1).
