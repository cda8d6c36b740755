Lane: no operating point with the kit flop
==========================================

The first lane decks stopped before their transient. A deck with one ``DFFHQNx1_ASAP7_75t_R`` alone, D high and the clock low, failed dynamic and true gmin stepping and source stepping, and its output came out NaN. The whole clock probe took 486 CPU seconds where it ran at all.

Cause. The kit's extracted netlist of the flop holds resistors of 10 µΩ between pieces of its wires. Their conductance swamps the matrix, and ngspice's rounding stalls on them.

Fix. The lane script includes a copy of the netlist in which every resistor under 0.05 Ω is raised to 0.05 Ω, as signoff does for its own runs of kit cells. The lone flop then finds its operating point at once (Q at 0.7 V). The copy is written into the run folder as ``cells.solvable.spice``, and the netlist that signoff hands the bench is not changed.
