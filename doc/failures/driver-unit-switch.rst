Driver: code switch in the unit's current path
==============================================

The first tail DAC had each unit as a 14-fin LVT current source on ``vbn`` over a 7-fin SLVT switch driven by the code bit. At ss the switch took 54 mV, which left the current source with about 0.12 V between its drain (the pair's source node, 0.18 V) and its source, in the knee of its curve. The driver drew 7.04 mA at main 128 against the 7.47 mA of 128 units, which cut the main-only swing to 0.366 Vppd, and the supply current rose by 4.1 % at main 80 with post 48 (``signoff sim signoff/tunvik.toml driver --corner ss`` on that version, schematic).

Cause. At 20 nm a single device's current still climbs with its drain voltage near 0.15 V, and the main pair's source node sits about 50 mV higher at main 80 than at main 128. Every millivolt lost in the switch came off the current source's headroom.

Fix. The code now switches each bit's gate between ``vbn`` and ``vss`` through small devices outside the current path, and each unit is a stack of two 28-fin LVT devices for a better output resistance. The replica in ``txbias`` has the same stack, with a 3.4 kΩ·rfac resistor in its diode connection that puts its drain near the pairs' source node. The same run now gives 7.35 mA at main 128 and a 2.4 % change.
