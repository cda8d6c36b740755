Lane: singular matrix in the driver's operating point
=====================================================

The driver part (txbias, the three muxes, txdrv and the channel, with the streams held) first got its initial state from a DC operating point. That printed ``singular matrix: check nodes xdriver.maingate3 and xdriver.postgate2``, and the bench runner failed the run on that line, although gmin stepping went on to converge. We tried, at tt with the blocks of the day, a shunt of 1 TΩ and 1 GΩ on every node (``rshunt``), ``noopiter``, a first guess from the settle run (``.nodeset``), ``pivtol`` and ``pivrel``, and smaller ``gmin``. Each cleared the message for some codes and moved it to another node (``prenot3``, ``postnot3``, ``postgate1``) for others, with the post-only code failing most often.

Cause. The tap DACs hold thousands of fins behind each code gate, next to one-fin switches and inverters, so the matrix of the DC solution is badly scaled wherever a code bit is cleared, and ngspice's pivot check trips on one node or another during its stepping.

Fix. No DC operating point of the driver part is taken any more. Its state comes from a 25 ns transient with the run's codes, started from an initial solution held at the last known voltages (txbias from its own operating point, which has no such trouble, the rest from the settle run or the previous code), with the channel's nodes left free. The run fails if the part still moves by more than 0.1 mV in its last nanosecond. Each such transient takes about 3 CPU seconds at tt.
