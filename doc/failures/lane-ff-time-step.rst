Lane: the 2 ps step lost the ff PRBS run in the clock path
==========================================================

Once the ff lane started, its PRBS run at a 2 ps maximum step stopped 578 ps in. The log held six ``singular matrix: check node xdcci.fb`` warnings and then ``Timestep too small; time = 5.77846e-10 ... trouble with node "ckip"``, and the IP supply's current jumped to −0.43 A at the last point written (``signoff sim signoff/tunvik.toml lane --corner ff``, schematic, codes 4/89/29/6). The settle run of the same lane had gone through 1.92 ns at 2 ps, and tt and ss ran their whole PRBS runs at 2 ps. The same PRBS deck at 1 ps, rerun by hand from that run folder to 0.8 ns, went through without a warning.

Cause. At ff the clock edges are the fastest of the three corners, and a 2 ps step is too coarse for them in ``dcc``, whose node ``fb`` drives the gates of the NMOS varactors of its second core. Newton's method ran away at one step (the node voltages of the failed point reach hundreds of volts), the devices then gave a singular matrix, and no shorter step could recover from the point that the run had accepted. We did not find which edge starts it.

Fix. ff keeps the 1 ps step for its whole-lane runs, and tt and ss take 2 ps, where their eyes moved by at most 0.74 mV and 0.0003 UI against 1 ps. The block deck runs at 1 ps at every corner.
