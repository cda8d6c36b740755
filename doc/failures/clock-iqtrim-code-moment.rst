Clock: iqtrim code moved during the trim's falling edge
=======================================================

The scratch decks that swept the iqtrim code first moved it a quarter period (40 ps) before the rising edge of the source. At ss the step of the falling output edge read 0.063 ps from code 14 to 15 and 0.415 ps from 15 to 16, against about 0.24 ps elsewhere, while the rising edge stayed smooth (scratch decks of ``clkin``, one iqtrim and a ``dcc``, schematic, not kept in the project).

Cause. At ss the falling edge of the source reaches the trim's input about 100 ps after the rising edge of the source, and the trim's slow node rises for the next 20 to 25 ps. A code that moved 120 ps after the rising edge moved the varactors' sources and drains while that node was still on its way, in the very cycle that the sweep read.

Fix. The code now moves 12 ps before the rising edge of its own path's source, after the trim has passed its falling edge at every corner and before the next rising edge arrives. The swept delays then agree with runs at fixed codes 0, 15, 16 and 31 to within 0.0001 ps at ss and ff. The final four-inverter cell has the same hazard, since its slow node ``b`` falls around 120 ps after the source's rising edge at ss: moving its code 40 ps ahead of the source edge gives a largest skew step of 0.703 ps at ss, against 0.465 ps with the 12 ps lead.
