Driver: mux tails starve with slow transistors and low resistors
================================================================

At the crossed corner ss-rc-low (slow transistors at 105 °C and 0.665 V, with rfac and cfac at 0.8), the driver bench missed two budgets of the Tunvik architecture (``signoff sim signoff/tunvik.toml driver --corner ss --at rfac=0.8 --at cfac=0.8 -j 1``, schematic, made by ``make crossed``). The off side of the main pair took 8.81 % of its tail against at most 4 %, and the gate swing of the main mux was 0.427 Vppd against at least 0.45. The swing and de-emphasis rows still held, at 0.376 Vppd and 9.12 dB. At ss with wire = 1 (the wire-load study's run) the same figures are 2.98 %, 0.514 Vppd, 0.378 Vppd and 10.06 dB.

Cause. IREF is a bandgap voltage over a resistor of the load's kind, so it scales as 1/rfac, and at rfac = 0.8 every tail asks for 1.5 times its ss current through the slow devices. The driver drew 10.2 mA at main 128 (7.37 mA at ss), but the muxes drew 3.08 mA, only 1.25 times their 2.46 mA at ss. The PMOS mirror in ``txbias`` fell about 7 % short, and the mux tail node sat at 0.116 V (0.158 V at ss), since the window and data switches need more gate voltage for the larger current, so the tail device lost more. The DC gate swing fell with the mux current to 0.419 Vppd (0.502 at ss), and the main pair's larger current with a smaller gate swing let its off side conduct. The supply current also moved by 5.0 % between main 128 and main 80 with post 48 (2.4 % at ss), as the source node of the pairs fell to 0.145 V.

The same pairing shows more mildly at ff-hot (fast transistors at 105 °C and 0.665 V), where the off side took 4.04 % with the lowest output level of any run, 0.328 V. The 4 % budget is stated at ss, where the locked corners put the largest current density into the slowest devices, but the crossing of slow devices with low resistors gives them 1.5 times more.

Fix. ``txbias`` now biases the mux tails by constant-swing replica bias. Half of IREF through 10.8 kΩ·rfac gives a swing reference, a replica of one mux slice (its share of the load, its data and window switches held on, a 10-fin tail) hangs from ``vdd``, and a 5 µA amplifier drives ``vbm`` until the replica's load drops as much as the reference. The PMOS mirror and the tail replica's fixed drain are gone, so the mux current follows the swing even where the tail device leaves saturation, and the reference is a tenth over the former 0.245 V because the full current alone would have left the off side near 4.8 % (one-off DC points with ideal tails). The devices of ``cmlmux4`` and ``txdrv`` are unchanged. The same crossing now gives 3.75 % off side, 0.520 Vppd of gate swing, 0.412 Vppd and 9.80 dB (``signoff sim signoff/tunvik.toml driver --corner ss --at rfac=0.8 --at cfac=0.8 -j 1 --out build/sim/drivermend-a1-ssrclow``, schematic). At tt, ss and ff (runs drivermend-a1-tt, -ss and -ff) every figure of the driver bench meets its target, the margins of the swing and de-emphasis rows grew at all three, and the driver part draws 1.8 % more at tt (12.75 mA against 12.53 mA), nearly all of it in the muxes. The other crossings give 0.45 % off side at ss-cold, 3.26 % at ff-hot and 1.39 % at ff-rc-high (runs drivermend-sscold, drivermend-ffhot and drivermend-ffrchigh). Two figures are left thin at this crossing, as Driver, tap muxes and bias lists under Open points. The source node's minimum is 0.121 V (0.142 V before), because the larger gate swing puts the pairs' crossing lower, and the supply current moves by 6.3 % between the two codes. The far-end main cursor of the pulse bench at tt moved from 1182.0 to 1187.8 µV a unit (``signoff sim signoff/tunvik.toml pulse --corner tt``, runs drivermend-pulse-tt-before and drivermend-pulse-tt). The model and lane benches have not been run with the new bias.
