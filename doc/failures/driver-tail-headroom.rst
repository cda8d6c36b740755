Driver: tail stacks out of saturation with slow transistors and low resistors
=============================================================================

The driver bench's new headroom rows missed on today's circuits (``signoff sim signoff/tunvik.toml driver --corner ss -j 1 --out build/sim/db-ss``, and ``--corner ss --at rfac=0.8 --at cfac=0.8`` for run db-ssrclow, schematic, commit 646193d of branch driver-bench). At ss and main 128 the upper device of the main DAC's bit 7 has 14.9 mV between its VDS and its VDSAT, against at least 25. At ss with rfac = cfac = 0.8 it is 37.6 mV under VDSAT (VDS 90 mV, VDSAT 128 mV), and the DAC gives 10.03 mA, 10.5 % under the 11.20 mA of 128 units. The main mux's tail node sits at 47 mV there, 124 mV under its tail device's VDSAT, and the mux replica loop's gain falls to 7.7 dB from 25.4 at tt. tt and ff meet every headroom row, with 70 and 117 mV on the DAC and 88 and 136 mV on the mux tail.

Cause. The Tunvik design review found both in its section Review of the built lane (R23 and R24). ``txbias`` holds the DAC replica's drain a fixed 0.17 V under its gate, while the tap pairs' source node falls from 0.243 V at ff to 0.138 V at the crossing, so the replica no longer matches the stack it mirrors and the stack runs out of room. The mux's three-device stack leaves its tail too little room once the crossing asks for 1.5 times the ss current and the amplifier lifts ``vbm`` to 0.41 V.

Fix. The replica now copies the tap pairs' source node through a tap device of their kind, the pairs grew to 11 fins a unit and the unit to 56 over 84 fins (see the failure note on the replica and the source node), and the mux's window switches grew to 4 fins a slice over a 40-fin RVT tail (see the failure note on the mux tail's headroom). The driver bench then gave 144, 91, 188 and 36 mV of tail headroom at tt, ss, ff and the crossing, within 1.6 % of the DAC's design current, and 170, 97, 218 and 14 mV on the mux tail (driver page, section Results, commit bddf93d).
