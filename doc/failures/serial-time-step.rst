Serial: longest time step at ff
===============================

To bring one run of the serial bench under about three CPU minutes we tried a longest step of 4 ps. At ss it changed the figures by less than 0.5 ps against a 1 ps step (settle margin 55.6 against 56.1 ps on an earlier version of ``retime``) and cut the run from 288 to 127 CPU seconds. At ff (``signoff sim signoff/tunvik.toml serial --corner ff``, schematic) the run stopped at 525 ps with ``Timestep too small``, reported at the node between a phase source's 50 Ω and its inverter.

Cause. We did not pin it down. A similar stop came with the gear method, with 100 transient iterations allowed, with a shunt of 1 TΩ on every node and without KLU, and it moved in time when parts of the circuit were removed, so it is not tied to one device. It points to the step control on the fast edges at ff rather than to the circuit. A charge tolerance of 1e-16 let the 4 ps run finish, but it took longer than a 2 ps step.

Fix. The longest step is 2 ps, which runs at every corner and stays within 0.15 ps of the 1 ps figures at ss. A run takes 3.1 to 3.4 CPU minutes.
