Flow: the FFE update path missed the slow corner
================================================

The first run of the logic through the stock OpenROAD flow (``flow/run.sh`` with regular-threshold cells and the platform's adder map) stopped making progress in the timing repair after the clock tree with a setup slack of −2.52 ns at the slow corner, on 150 endpoints, all of them codes and accumulators of ``ffe_loop``. We stopped that run there. A second run with super-low threshold cells and without the adder map reached the same repair with −176 ps on 18 endpoints, the four code registers, and we stopped it too.

Cause. An update takes the back channel's correlation, shifts it by the step, adds it to its 24-bit accumulator, rounds the sum to whole units, saturates it and clamps post, then pre, then main against each other, and ``code_null`` is what is left of 128. The codes take the result at the same edge as the accumulators, which the onset rows rely on, so the whole chain from the ``bc_r_*`` ports to ``code_null`` is one clk cycle, about 38 gates deep. The platform's adder map builds the adders as ripple chains of full adders, which made the path 3.8 ns long at the slow corner (0.63 V, 100 °C) before any wire. Without the map, Yosys and ABC build faster adders and the same netlist measured 2.10 ns with ideal wires, 1.66 ns in low-threshold cells and 1.43 ns in super-low-threshold cells, all with the back channel's fields arriving 384 ps (30 %) into the cycle. The timing repair can't shorten a chain of that depth by the 180 ps still missing.

Fix. The flow builds the adders without the platform's map and uses super-low threshold cells throughout (``ADDER_MAP_FILE`` empty and ``ASAP7_USE_VT = SLVT`` in ``flow/config.mk``). The back channel's message is taken as registered on clk beside the block, so its fields have a budget of 128 ps, a tenth of the cycle, instead of the host inputs' 384 ps. That assumption now stands in the constraints and on the flow page, and the block that drives the back channel must meet it. A pipeline stage between the message and the codes would free the budget but move the codes one cycle later than the onset rows assume, which is for the logic to decide.
