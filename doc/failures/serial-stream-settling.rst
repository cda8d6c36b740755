Serial: cursor streams settling too late
========================================

The first full serial bench at ss (the deck of ``signoff sim signoff/tunvik.toml serial --corner ss`` with the first ``retime``, schematic, its waveforms measured by hand because the run itself failed on the operating point) gave no stream errors but a settle margin of 24.3 ps against the 40 ps needed. Each output was one 6-fin inverter behind a transmission-gate slave, loaded by 2 fF and an estimated 8-fin gate, and it reached 90 % of the rail about 56 ps after the clock.

Cause. Two things. The output stage was too small for a 3 fF load at ss, and the estimate of the load was far too low. The cmlmux4 that was drawn meanwhile uses data devices of two fins a slice, which is 150 fins (6.4 fF at ss) for the main mux, 58 for post and 22 for pre.

Fix. The slave became clocked inverters (see the note on the slave upset) and each output got a tapered buffer whose last stage is set per instance by the parameter ``drive``, with its pmos 30 % wider so that rising and falling edges settle together. The bench now loads each stream with the drawn gate. With ``drive`` 28, 10 and 16 for main, pre and post the margin was 47.8 ps at ss with pre the worst, and with 28, 14 and 20 every stream settles within about 1.5 ps of the others and the margin is 52.6 ps.
