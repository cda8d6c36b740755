* Tunvik detector bench: two dcdet and qdet on four phase spines driven like clkbuf's

* Run from a run folder, which holds the corner, the cells with dcdet and qdet, and the run's
* stimulus. The stimulus sets the phase waveforms, the trims, shorts and sclk, the start of the RC
* nodes and latches, and the transient's stop and step.
.include corner.spice
.include cells.spice
.include stimulus.spice

* supplies: the detectors, and the bench drivers
Vip vddip 0 {vdd}
Vbench vddb 0 {vdd}

* phase drivers
* A phase comes from its source through 50 ohm and an inverter pair like a clkbuf spine driver.
.subckt phasedriver in out vdd vss
Nfirstn outbar in vss vss nmos_slvt l=20n nfin=12
Nfirstp outbar in vdd vdd pmos_slvt l=20n nfin=12
Noutn out outbar vss vss nmos_slvt l=20n nfin=34
Noutp out outbar vdd vdd pmos_slvt l=20n nfin=36
Coutbar outbar vss {0.15f*wire*cfac}
.ends phasedriver
Rphase0 p0_source p0_in 50
Rphase1 p1_source p1_in 50
Rphase2 p2_source p2_in 50
Rphase3 p3_source p3_in 50
Xphase0 p0_in p0 vddb 0 phasedriver
Xphase1 p1_in p1 vddb 0 phasedriver
Xphase2 p2_in p2 vddb 0 phasedriver
Xphase3 p3_in p3 vddb 0 phasedriver

* spine loads
* Each spine carries its wire estimate, and 10 fF stands for the retime clock pins, the three muxes'
* pulse gates and clkdiv, so the edges are about 11 ps (20 to 80 %) at ss as from clkbuf.
Cspine0 p0 0 {10f*cfac+4f*wire*cfac}
Cspine1 p1 0 {10f*cfac+4f*wire*cfac}
Cspine2 p2 0 {10f*cfac+4f*wire*cfac}
Cspine3 p3 0 {10f*cfac+4f*wire*cfac}

* sclk from the logic, a CMOS level behind 200 ohm
Rsclk sclk_source sclk 200

* detectors
Xdcdeti p0 p2 ti4 ti3 ti2 ti1 ti0 shorti sclk deci vddip 0 dcdet
Xdcdetq p1 p3 tq4 tq3 tq2 tq1 tq0 shortq sclk decq vddip 0 dcdet
Xqdet p0 p1 p2 p3 tiq4 tiq3 tiq2 tiq1 tiq0 shortiq sclk deciq vddip 0 qdet

* The kit's models can leave the DC point singular, so each run starts from its initial conditions.
.control
tran 0.1p $&stop 0 $&max_step uic
wrdata detector.txt v(p0) v(p1) v(p2) v(p3) v(sclk)
+ v(xdcdeti.gp) v(xdcdeti.gn) v(xdcdeti.inp) v(xdcdeti.inn) v(deci)
+ v(xdcdetq.gp) v(xdcdetq.gn) v(xdcdetq.inp) v(xdcdetq.inn) v(decq)
+ v(xqdet.gp) v(xqdet.gn) v(xqdet.inp) v(xqdet.inn) v(deciq)
+ v(xdcdeti.xcomparator.gatep) v(xdcdeti.xcomparator.gaten) v(xqdet.xcomparator.gatep) v(xqdet.xcomparator.gaten)
.endc
.end
