Driver: mux tails in triode at the crossing
===========================================

With the constant-swing replica bias of ``txbias``, every ``cmlmux4`` leg was a data switch and a window switch (SLVT, 2 fins a slice each) on a shared LVT tail of 10 fins a slice. At ss with rfac = cfac = 0.8 each tail needs 1.5 times its ss current. The amplifier lifted ``vbm`` to 0.406 V, and the main mux's tail node sat at 0.047 V against a vdssat of 0.171 V (VDS − VDSAT = −124 mV, gm/gds 0.27). The replica loop's DC gain fell from 25.4 dB at tt to 7.7 dB, so about 29 % of any error stayed (``signoff sim signoff/tunvik.toml driver --corner ss --at rfac=0.8 --at cfac=0.8 --out build/sim/muxtail-base-ssrclow`` at commit 88581a3, with tail probes and an AC source on ``Vloop`` added to a copy of its ``operating.sp``, schematic).

Cause. The data switch's gate sits at ``vdd``, so its source sits one VGS under it, 0.181 V at that crossing. The 2-fin window switch took 0.135 V of that, which left the tail 47 mV. The bias still gave the right current, because the replica has the same stack, but only by driving a triode tail hard.

Fix. The window switch has 4 SLVT fins a slice (about 65 mV at the crossing), the tail 40 RVT fins a slice, and the load 10 kΩ·rfac a slice instead of 9.8 kΩ·rfac, so a slice runs at 2 % less current for the same swing. The RVT tail keeps ``vbm`` between 0.28 and 0.35 V over the corners, where the amplifier's NMOS input pair still works. A wide LVT tail took ``vbm`` to 0.27 V, and the amplifier's offset then added 8 % of current. The replica slice in ``txbias`` has the same devices. The same run on the new circuits gives +8 mV with gm/gds of 9.1 and a loop gain of 25.4 dB, and at least +70 mV at tt, ss, ff, ss-cold, ff-hot and ff with high R and C (runs ``muxtail-b-*`` on branch mux-tail, commit 8d22194). The cost is a slower edge at tt and at ff: the fitted gate settling grew from 10.1 to 11.7 ps at tt, while it fell from 12.2 to 11.8 ps at ss (Driver, tap muxes and bias, section Tail headroom).
