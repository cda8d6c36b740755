Driver: pulse gate as a cell of its own
=======================================

The window gates of ``cmlmux4`` were first drawn as a leaf subcircuit, ``pulsegate``, instantiated four times. The driver bench then failed before simulating, because its cell list names ``txbias``, ``txdrv`` and ``cmlmux4`` only, and signoff refuses a cell that uses a subcircuit it does not hold (``signoff sim signoff/tunvik.toml driver --corner ss``).

Cause. Signoff builds the bench's netlist from the listed cells alone.

Fix. The four AND gates are written out inside ``cmlmux4``, six devices each, so the cell stands alone. A leaf cell would need its own entry in the sign-off configuration.
