Serial: operating point of the serial bench
===========================================

The first serial bench started from an operating point. ngspice's dynamic and true gmin stepping both failed, source stepping then converged, and the whole search took about two minutes of the run. The log held ``singular matrix`` warnings from the gmin steps, which the bench's run check rightly counts as an error, so the run failed at ss (``signoff sim signoff/tunvik.toml serial --corner ss``, schematic) although its transient had finished.

Cause. The bench holds about 60 latches and flops (the kit register, ``ser16``, ``retime`` and the divider), each bistable. From a flat start, Newton's method has no preferred state for any of them, and the gmin steps left the matrix singular at internal nodes of the devices.

Fix. The transient starts with every node at 0 V (``uic``) and the supply ramps up in 20 ps, like a power-up. The divider is in reset and the data path flushes itself long before the first word is checked, and the setup and hold measurements ignore the clock edges before the reset release. KLU is used as the solver, which also made each Newton iteration about 20 % faster.
