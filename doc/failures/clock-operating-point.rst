Clock: singular DC operating point
==================================

Decks with the dcc printed ``singular matrix`` at nodes ``cp0`` and ``xb`` during the DC operating point, and ngspice went on to gmin stepping, which converged. The bench runner treats that message as a failed run, so the clockpath bench stopped at every corner.

Cause. The code buffers' outputs connect only to inverter drains and to the sources and drains of varactors whose gates sit on another node. In ngspice's first Newton step from zero some of these nodes have no conductance to anything else.

Fix. The bench's transients start with ``uic`` from zero node voltages with the supplies up, so no DC point is computed, and the first two cycles, in which every node settles, are never measured. From the second cycle on, the waveforms agree with those of a run from the operating point to within the solver's tolerance.
