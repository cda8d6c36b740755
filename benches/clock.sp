* Tunvik clock bench: the clock path and its three detectors, with one seed's device offsets

* Run from a run folder, which holds the corner, the cells (with dcdet and qdet), the seed's varied
* copies and the run's stimulus. The copies are named as below whether or not they carry offsets.
* The stimulus sets the codes, trims, shorts and sclk, the RC nodes' start, and the transient.
.include corner.spice
.include cells.spice
.include seed.spice
.include stimulus.spice

* supplies: the IP's blocks, and the bench loads and drivers
Vip vddip 0 {vdd}
Vbench vddb 0 {vdd}

* bench clocks, 6.25 GHz in quadrature, rail to rail, each pin behind 50 ohm
Vckip ckip_source 0 PULSE(0 {vdd} 20p 15p 15p 65p 160p)
Rckip ckip_source ckip 50
Vckin ckin_source 0 PULSE({vdd} 0 20p 15p 15p 65p 160p)
Rckin ckin_source ckin 50
Vckqp ckqp_source 0 PULSE(0 {vdd} 60p 15p 15p 65p 160p)
Rckqp ckqp_source ckqp 50
Vckqn ckqn_source 0 PULSE({vdd} 0 60p 15p 15p 65p 160p)
Rckqn ckqn_source ckqn 50

* clock path
Xclkin ckip ckin ckqp ckqn clki clkib clkq clkqb vddip 0 clkin_seed
Xiqtrimi clki iqi4 iqi3 iqi2 iqi1 iqi0 trimmedi vddip 0 iqtrim_i_seed
Xiqtrimq clkq iqq4 iqq3 iqq2 iqq1 iqq0 trimmedq vddip 0 iqtrim_q_seed
Xdcci trimmedi dcci5 dcci4 dcci3 dcci2 dcci1 dcci0 dcci dccib vddip 0 dcc_i_seed
Xdccq trimmedq dccq5 dccq4 dccq3 dccq2 dccq1 dccq0 dccq dccqb vddip 0 dcc_q_seed
Xclkbuf dcci dccib dccq dccqb p0 p1 p2 p3 vddip 0 clkbuf_seed

* ib and qb carry a copy of an iqtrim input, so each pair stays balanced
Xloadib clkib 0 0 0 0 0 ibload vddb 0 iqtrim
Xloadqb clkqb 0 0 0 0 0 qbload vddb 0 iqtrim

* detectors
Xdcdeti p0 p2 trimi4 trimi3 trimi2 trimi1 trimi0 shorti sclk deci vddip 0 dcdet_i_seed
Xdcdetq p1 p3 trimq4 trimq3 trimq2 trimq1 trimq0 shortq sclk decq vddip 0 dcdet_q_seed
Xqdet p0 p1 p2 p3 trimiq4 trimiq3 trimiq2 trimiq1 trimiq0 shortiq sclk deciq vddip 0 qdet_seed

* decision nets to the logic
Cdeci deci 0 {0.15f*wire*cfac}
Cdecq decq 0 {0.15f*wire*cfac}
Cdeciq deciq 0 {0.15f*wire*cfac}

* spine loads
* The retime clock pins, the three muxes' pulse gates and clkdiv, which these three inverters of
* 36+36 fins a spine stand for, as in the clock path bench.
.subckt spineload in vdd vss
Nload0p out0 in vdd vdd pmos_slvt l=20n nfin=36
Nload0n out0 in vss vss nmos_slvt l=20n nfin=36
Nload1p out1 in vdd vdd pmos_slvt l=20n nfin=36
Nload1n out1 in vss vss nmos_slvt l=20n nfin=36
Nload2p out2 in vdd vdd pmos_slvt l=20n nfin=36
Nload2n out2 in vss vss nmos_slvt l=20n nfin=36
Cout0 out0 vss {0.15f*wire*cfac}
Cout1 out1 vss {0.15f*wire*cfac}
Cout2 out2 vss {0.15f*wire*cfac}
.ends spineload
Xload0 p0 vddb 0 spineload
Xload1 p1 vddb 0 spineload
Xload2 p2 vddb 0 spineload
Xload3 p3 vddb 0 spineload

.option klu
.control
* The kit's models make the DC operating point singular at the code buffers, so every run starts
* from zero with the supplies up, and the first cycles are never measured.
tran 0.1p $&stop 0 $&max_step uic
wrdata clock.txt v(p0) v(p1) v(p2) v(p3)
+ v(xdcdeti.gp) v(xdcdeti.gn) v(xdcdetq.gp) v(xdcdetq.gn) v(xqdet.gp) v(xqdet.gn)
+ v(deci) v(decq) v(deciq) v(xdcdeti.inp) v(xdcdeti.inn) v(xdcdetq.inp) v(xdcdetq.inn)
+ v(xqdet.inp) v(xqdet.inn) i(vip)
.endc
.end
