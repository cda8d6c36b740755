Lane: the settle run's bias did not come up with the held tail gates
====================================================================

With the unit replica and the hold capacitors on ``vbn`` in the driver, the lane failed at tt and ff before its PRBS run, with ``settle: the driver still sends ones 1.92e-09 s after the start`` (``signoff sim signoff/tunvik.toml lane --corner tt --at wire=1 --out build/sim/m2-lane-tt``, and the same at ff, on the circuits of commit bddf93d, schematic). The ss run of the same commit went through.

Cause. The settle run starts every node from zero volts with ``uic``. The hold capacitors on ``vbn`` are about 55 pF at tt, and the replica charges them with IREF, about 50 µA, so ``vbn`` needs of the order of 300 ns to reach its 0.29 V. Over the 1.92 ns of the settle run the tail DACs carried almost no current, and the near end's differential level was whatever the loads left, a hair above zero at tt and ff and under it at ss. The check that the driver sends zeros then failed on that hair.

Fix. The settle run now takes its analog nodes (``txbias``, the muxes and ``txdrv``) from the driver part's own held operating point at the settle run's codes, run ``settle_op`` of the pulse deck (about 1 to 2 CPU seconds), as ``.ic`` lines beside the logic's zeros. The logic still starts from zero, which the settle run is for. The tt and ff lanes of commit 575286a then trained, ran their PRBS runs and met every row (runs m3-lane-tt and m3-lane-ff).
