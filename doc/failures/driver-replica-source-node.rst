Driver: the unit replica misses the tap pairs' source node
==========================================================

With slow transistors and low resistors and capacitors (ss with rfac = cfac = 0.8) the main DAC gave 10.03 mA at main 128 against the 11.20 mA of 128 units of 70 µA/rfac, 10.4 % short. The upper device of bit 7 had 90 mV across it against a saturation voltage of 128 mV, with a gm/gds of 2.2, and the swing row read 0.412 Vppd there. At ss the same device sat only 15 mV over its saturation voltage (``signoff sim signoff/tunvik.toml driver --corner ss --at rfac=0.8 --at cfac=0.8 --out build/sim/dactail-base-ssrclow`` and the same at tt, ss and ff, with ``print @n.xdriver.nmainupper7[vdssat]`` added to a copy of each run's DC deck, schematic, branch dac-tail before the fix).

Cause. Two things went wrong together. The replica in ``txbias`` held its drain a fixed 0.17 V under its gate with 3.4 kΩ·rfac, while the tap pairs' source node moves from 0.243 V at ff to 0.138 V at that crossing, so the mirror copied IREF at the wrong drain voltage wherever the stack's output resistance was low. And at 2.5 µA a fin the stack needed more voltage than the source node had: at the crossing every tail carries 1.5 times its ss current through slow devices, so the 896-fin RVT main pair left only 0.12 V for the tail once the current was right, less than even a much wider stack needs for 25 mV of margin there.

Fix. A copy of the tap pairs (RVT, 8 fins at 50 µA, nearly the pairs' current density, gate at ``vdd`` as a pair's gate is at the mux's high level) now sits between the IREF node and the replica stack, so the replica's drain follows the real source node at every corner. Each unit is a 56-fin LVT device over an 84-fin LVT device (1.25 µA a fin, saturation near 0.1 V even slow and hot, 20 to 30 mV across the lower device), with the replica at 40 and 60 fins. Its filter to ``vbn`` drops from 2 kΩ·rfac to 200 Ω·rfac, since the hold capacitors of the supply rejection's mend now filter ``vbn``. The tap pairs grow from 7 to 11 fins a unit, which lifts the source node by about 45 mV, and the null pair to 9 fins a unit. The copy that sets the swing reference follows the new density (17 and 26 fins), which keeps the gate swing within 1.3 % of before and the mux current no higher.

=========================  ======  ======  ======  ========
At main 128                tt      ss      ff      crossing
=========================  ======  ======  ======  ========
VDS − VDSAT before, mV     70.2    14.9    116.5   −37.6
VDS − VDSAT now, mV        144.3   90.4    188.1   36.1
DAC current before, %      +1.62   −1.47   +2.72   −10.44
DAC current now, %         +1.00   +0.40   +1.57   −0.06
source node now, V         0.251   0.216   0.284   0.172
=========================  ======  ======  ======  ========

The figures are DC points of the driver bench's own DC deck (runs dactail-base-tt, -ss, -ff and -ssrclow before, dactail-a5-tt, -ss, -ff and -ssrclow now, the crossing run with ``--at rfac=0.8 --at cfac=0.8``), ngspice, schematic, branch dac-tail. The DAC current is the driver supply's DC current against 128 × 70 µA/rfac.

A narrower pair did not leave enough. At 9 fins a unit the crossing gave 15 mV of margin with 56 and 112 fins in the unit and 23 mV with 84 and 168, and at 10 fins 31 mV with 56 and 112 but a thinner supply rejection at ss (one-off DC and AC points of the same deck). The wider pair costs the muxes some settling, as Driver, tap muxes and bias lists under The tap muxes and Open points.
