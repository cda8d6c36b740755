Clock: dcc with one varactor core
=================================

The second dcc had a single chain of two inverters, each loaded with an NMOS and a PMOS varactor bank driven by complementary code bits, so that each code step slowed one edge and sped the other. To reach ±8 % it needed about 380 fins of varactor on each node, driven by 5 fins. At ss the two nodes swung only from 0.01 to 0.59 V and from 0.10 to 0.54 V, and the duty at code 32 was 54.3 % at ss against 51.8 % at tt (scratch decks of the dcc alone, schematic, not kept).

Cause. An RVT varactor switched on moves the edge by only about 0.28 ps per fin for each fin of driver, and its off state still loads the node with about 0.24 ps per fin, so the nodes became triangles that never settled. The first inverter saw a sharp input and the second a slow one, so their rise and fall delays differed, and more so at ss.

Fix. The dcc now has two cores with identical structure, one for each edge of the clock. Each edge runs through two slow nodes that are released fast by a strong device, so every node settles between events. Because both cores see the same kind of input, their offsets cancel and the duty at code 32 lies within 0.3 % of 50 % at every corner.
