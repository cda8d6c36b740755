Lane: start-up from zero volts moved the bias
=============================================

Once the flop's netlist could be solved, the whole lane still had no usable operating point. With the 16 flops and ser16 the DC solution took about 80 CPU seconds of gmin stepping, and without ser16's load it failed. We then started every run with ``uic`` from zero node voltages, with the driver's own operating point (taken with its streams held) as ``.ic`` on the analog nodes. The near-end level of a long run of ones then fell from 172 mV to 147 mV over 2.4 ns, and the supply current drifted with it. The driver alone, started the same way with static inputs, drifted too (``vbn`` jumped by 15 mV at the first step), while the same deck from its operating point stayed flat to the last digit. These runs were made on the tt corner with the blocks of circuits/ at the time.

Cause. ``uic`` leaves every node without an ``.ic`` at zero, including the BSIM-CMG devices' internal nodes, which ``wrnodev`` does not list. The first step charges them, the kick lands on ``vbn`` through the large DAC gates, and the 2 kΩ filter of ``txbias`` takes nanoseconds to bring it back.

Fix. Each corner first runs the lane once from zero for twelve clock cycles (the settle run), sending zeros until they have passed every stage, and keeps every logic node's voltage at the end. Each later run holds the logic at those voltages and the analog nodes at the driver part's settled state with the run's own codes (see the note on the singular matrix), and lets ngspice compute its initial solution from there, which also solves the internal nodes. The run asserts the divider's reset at its start, as the bench always does, so the divider begins where the clock probe saw it. The near-end level of a run of zeros then stays within 1 mV over 3 ns, and the supply current within 0.3 mA.
