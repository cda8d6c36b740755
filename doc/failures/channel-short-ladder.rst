Channel: a short ladder with all the conductor loss in series
=============================================================

The first ladder had four T cells with 20 ps of delay in all. Its series arms held the whole conductor loss (a DC resistor and R ∥ L skin sections), and its shunt arms held only the dielectric (series R–C branches) beside the line's capacitance. With 15 Ω of DC resistance and 15 % dielectric loss, scaled to 14.25 dB, it reflected up to 0.50 below 15 GHz, and the zero-forcing codes at ss were 8.7/80.0/33.2 (pre/main/post), under the main bound of 82. A 40 ps ladder was no better, and an 80 ps one in four cells ran past the cells' cutoff and gave pre codes near 28. These figures come from the chain-matrix model of those ladders, at the three corners, before the generator was written. The model was not kept.

Cause. A ladder that holds 14 dB of loss in a few tens of picoseconds has a series resistance larger than the reactance of its own inductance. It then behaves as a diffusive RC line rather than as a trace, with a large reflection and a slow, more symmetric pulse.

Fix. Each shunt arm is now the dual of its series arm (Heaviside's condition), so each cell stays at 50 Ω at every frequency and the transfer is set by the series arm alone. The ladder is fitted to a 2 ns trace with its delay taken out. It reflects 0.062 at 12.5 GHz, and its codes at ss are 6.5/84.6/30.9 (``signoff sim signoff/tunvik.toml channel --corner ss``, schematic).
