Serial: leg 3 pre lost a bit with doubled wire loads
====================================================

With the first sizes of ``mux2`` (2-fin local complement clock, 3-fin select) and ``clkdiv`` (3-fin slave and 6-fin ``ck3g`` driver), the serial bench passed at every corner, but with every wire load doubled it gave one stream error at ss (the bench's deck with ``wire`` set to 2, run by hand with ngspice, schematic). ``pre3`` carried the wrong value for line bit 27, and the worst retime setup was 17 ps.

Cause. Leg 3's pre flop samples ``s0`` of the next cycle straight from ``ser16`` at ``p2``, 80 ps after ``p0``, which is the tightest path of the timing plan. With doubled wires the streams changed up to 62 ps after ``p0``, and the slowest edges were those where the select had to wait for the ``mux2``'s own complement clock. The flop's setup is about 10 ps, so a few ps were missing.

Fix. The select tristates of ``mux2`` went to 5 fins and its complement clock inverter to 3, and the toggle's slave and NAND to 4 fins with a 10-fin ``ck3g`` driver (a 12-fin driver was slower, as it loaded the toggle's slave node). The streams now change within 36 ps of ``p0`` at ss. Leg 3's pre has 43.5 ps of setup at ss and 33.4 ps with doubled wires, where the bench now shows no error.
