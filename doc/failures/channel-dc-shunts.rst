Channel: shunts to ground in the loss ladder
============================================

The first fitted ladder made each shunt arm the exact dual of its series arm, so that every cell stayed at 50 Ω at every frequency. The dual of the arm's DC resistance is a conductance, and the netlist put 408.7 Ω from each of the two junctions of each side to ground. A board trace has no such path. In the lane, with 100 Ω across the far end and no other path to ground, those shunts pulled the driver's output common mode 80 to 90 mV under the driver bench's and drew about 3.5 mA through the driver's loads (design review, finding R22). The channel bench ran it only in AC between 50 Ω ports, where the shunts are part of the matched loss and no operating point is looked at, and every driver row is taken without the channel, so no row saw it. With the pins driven at 0.45 V ± 0.5 V and 100 Ω across the far end, that netlist sends 4308 µA into its ground pin (``signoff sim signoff/tunvik.toml channel --corner tt`` on commit 88581a3's netlist with the bench of branch ``channel-dc``, schematic).

Cause. The dual of the DC resistance. Heaviside's condition matches each cell only if the shunt arm has a conductance wherever the series arm has a resistance, and that includes DC.

Fix. The DC resistance has no dual. It sits alone in the middle series arm, 27.71 Ω a side, and the shunt arms hold only the series R–C duals of the skin sections, which carry no DC. The ladder now reflects 0.22 at DC and 0.16 at 1 GHz, which we accept, since the trace itself reflects 0.20 at DC. The channel bench prints the DC current into ground from driven pins, 3.5e-12 µA at each corner against a row of at most 0.001 µA, and a unit test finds no DC path from any pin to ground in the committed netlist. The loss at 12.5 GHz stays 14.25 dB at tt and the DC loss 2.12 dB, and the zero-forcing spare at ss fell from 3.66 to 2.52 units (``signoff sim signoff/tunvik.toml channel --corner C`` at commit dbe8578, schematic).
