* cmlmux4: CML 4:1 mux, one leg a window of 40 ps

* The parameter units is the full-scale unit count of the tap pair that the mux drives (128 for main,
* 48 for post, 16 for pre). The tail current scales with that pair's gate load, so tau and swing
* stay the same for every tap. A slice is about 27 uA at tt, set by txbias for a fixed swing.
* The data switch's gate sits at vdd, so its source is only about 0.18 V up at ss with low R and C,
* and the window switch and the tail share that. The 4-fin window switch, the wide RVT tail and a
* load 2 % over the first one's keep the tail in saturation there.
.subckt cmlmux4 d0 d1 d2 d3 db0 db1 db2 db3 p0 p1 p2 p3 vbm outp outn vdd vss params: units=128
.param slices={nint(2+0.57*units)}
.param nandfins={max(2, nint(slices/12))}
.param inverterfins={max(2, nint(slices/6))}

* loads, about 0.27 V of single-ended swing
Rloadp vdd outp {10k/slices*rfac}  $ 2 % over 9.8k, a little less current and headroom a slice
Rloadn vdd outn {10k/slices*rfac}

* tail
Ntail tail vbm vss vss nmos_rvt l=20n nfin={40*slices}  $ 40 RVT fins a slice: low vdssat, and vbm stays in the amplifier's range

* window gates, CMOS AND of adjacent phases
* The rising path (NAND pull-down, inverter pull-up) is a third stronger than the falling one, so the
* next window opens slightly before the last one closes. Equal paths starve the tail for a moment at
* each handover (a dip of a tenth of the gate swing), and a larger skew keeps the closing leg's current
* for longer, which slows the mux's settling.
Nnand0a nand0 p0 middle0 vss nmos_lvt l=20n nfin={2*nandfins}  $ NAND inputs are the phase spine's load
Nnand0b middle0 p1 vss vss nmos_lvt l=20n nfin={2*nandfins}
Nnand0pa nand0 p0 vdd vdd pmos_lvt l=20n nfin={nint(1.5*nandfins)}
Nnand0pb nand0 p1 vdd vdd pmos_lvt l=20n nfin={nint(1.5*nandfins)}
Ninvert0n window0 nand0 vss vss nmos_lvt l=20n nfin={nint(1.5*inverterfins)}  $ 16 to 22 ps edges at ss into the main mux's window switch
Ninvert0p window0 nand0 vdd vdd pmos_lvt l=20n nfin={2*inverterfins}
Nnand1a nand1 p1 middle1 vss nmos_lvt l=20n nfin={2*nandfins}
Nnand1b middle1 p2 vss vss nmos_lvt l=20n nfin={2*nandfins}
Nnand1pa nand1 p1 vdd vdd pmos_lvt l=20n nfin={nint(1.5*nandfins)}
Nnand1pb nand1 p2 vdd vdd pmos_lvt l=20n nfin={nint(1.5*nandfins)}
Ninvert1n window1 nand1 vss vss nmos_lvt l=20n nfin={nint(1.5*inverterfins)}
Ninvert1p window1 nand1 vdd vdd pmos_lvt l=20n nfin={2*inverterfins}
Nnand2a nand2 p2 middle2 vss nmos_lvt l=20n nfin={2*nandfins}
Nnand2b middle2 p3 vss vss nmos_lvt l=20n nfin={2*nandfins}
Nnand2pa nand2 p2 vdd vdd pmos_lvt l=20n nfin={nint(1.5*nandfins)}
Nnand2pb nand2 p3 vdd vdd pmos_lvt l=20n nfin={nint(1.5*nandfins)}
Ninvert2n window2 nand2 vss vss nmos_lvt l=20n nfin={nint(1.5*inverterfins)}
Ninvert2p window2 nand2 vdd vdd pmos_lvt l=20n nfin={2*inverterfins}
Nnand3a nand3 p3 middle3 vss nmos_lvt l=20n nfin={2*nandfins}
Nnand3b middle3 p0 vss vss nmos_lvt l=20n nfin={2*nandfins}
Nnand3pa nand3 p3 vdd vdd pmos_lvt l=20n nfin={nint(1.5*nandfins)}
Nnand3pb nand3 p0 vdd vdd pmos_lvt l=20n nfin={nint(1.5*nandfins)}
Ninvert3n window3 nand3 vss vss nmos_lvt l=20n nfin={nint(1.5*inverterfins)}
Ninvert3p window3 nand3 vdd vdd pmos_lvt l=20n nfin={2*inverterfins}

* legs: a one on d steers the tail into outn, so outp goes high
Nwindow0 source0 window0 tail vss nmos_slvt l=20n nfin={4*slices}  $ 4 fins a slice, 65 mV at ss with low R and C
Ndata0 outn d0 source0 vss nmos_slvt l=20n nfin={2*slices}  $ 2 fins a slice, the retime flops' load
Ndatab0 outp db0 source0 vss nmos_slvt l=20n nfin={2*slices}
Nwindow1 source1 window1 tail vss nmos_slvt l=20n nfin={4*slices}
Ndata1 outn d1 source1 vss nmos_slvt l=20n nfin={2*slices}
Ndatab1 outp db1 source1 vss nmos_slvt l=20n nfin={2*slices}
Nwindow2 source2 window2 tail vss nmos_slvt l=20n nfin={4*slices}
Ndata2 outn d2 source2 vss nmos_slvt l=20n nfin={2*slices}
Ndatab2 outp db2 source2 vss nmos_slvt l=20n nfin={2*slices}
Nwindow3 source3 window3 tail vss nmos_slvt l=20n nfin={4*slices}
Ndata3 outn d3 source3 vss nmos_slvt l=20n nfin={2*slices}
Ndatab3 outp db3 source3 vss nmos_slvt l=20n nfin={2*slices}

* local nets
Cwtail tail vss {0.15f*wire*cfac}
Cwsource0 source0 vss {0.15f*wire*cfac}
Cwsource1 source1 vss {0.15f*wire*cfac}
Cwsource2 source2 vss {0.15f*wire*cfac}
Cwsource3 source3 vss {0.15f*wire*cfac}
Cwoutp outp vss {0.15f*wire*cfac}
Cwoutn outn vss {0.15f*wire*cfac}
Cwnand0 nand0 vss {0.15f*wire*cfac}
Cwmiddle0 middle0 vss {0.15f*wire*cfac}
Cwwindow0 window0 vss {0.15f*wire*cfac}
Cwnand1 nand1 vss {0.15f*wire*cfac}
Cwmiddle1 middle1 vss {0.15f*wire*cfac}
Cwwindow1 window1 vss {0.15f*wire*cfac}
Cwnand2 nand2 vss {0.15f*wire*cfac}
Cwmiddle2 middle2 vss {0.15f*wire*cfac}
Cwwindow2 window2 vss {0.15f*wire*cfac}
Cwnand3 nand3 vss {0.15f*wire*cfac}
Cwmiddle3 middle3 vss {0.15f*wire*cfac}
Cwwindow3 window3 vss {0.15f*wire*cfac}
.ends cmlmux4
