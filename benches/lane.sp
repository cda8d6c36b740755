* Tunvik lane: the whole transistor slice from the bench clocks and the flop words to the far end

* Run from a run folder, which holds the corner, the cells (with retime, ser16, clkdiv, dcdet and
* qdet), the clock path's placed copies and the run's stimulus. The stimulus sets the codes, the
* clock path's codes and trims, the flop words, the initial state and the transient's stop, step
* and start.
.include corner.spice
.include cells.spice
.include seed.spice
.include stimulus.spice

* supplies
* Every block of the slice, the logic's output register and the clock path's balance loads among
* them, runs from the IP supply, whose mean power is the lane's energy. The bench supply feeds only
* the reference current.
Vip vddip 0 {vdd}
Vbench vddb 0 {vdd}

* bench clocks, 6.25 GHz in quadrature, rail to rail, each pin behind 50 ohm
Vckip ckip_source 0 PULSE(0 {vdd} 0p 15p 15p 65p 160p)
Rckip ckip_source ckip 50
Vckin ckin_source 0 PULSE({vdd} 0 0p 15p 15p 65p 160p)
Rckin ckin_source ckin 50
Vckqp ckqp_source 0 PULSE(0 {vdd} 40p 15p 15p 65p 160p)
Rckqp ckqp_source ckqp 50
Vckqn ckqn_source 0 PULSE({vdd} 0 40p 15p 15p 65p 160p)
Rckqn ckqn_source ckqn 50

* divider reset, released by the bench at 200 ps
Vrstn rstn_source 0 PWL(0 0 200p 0 215p {vdd})
Rrstn rstn_source rstn 50

* clock path, with the codes and trims that the stimulus holds
* The blocks are placed through seed.spice's copies, which carry a seed's device offsets in the
* lane with the clock bench's worst seed and only place the cells otherwise.
Xclkin ckip ckin ckqp ckqn clki clkib clkq clkqb vddip 0 clkin_seed
Xiqtrimi clki iqi4 iqi3 iqi2 iqi1 iqi0 trimmedi vddip 0 iqtrim_i_seed
Xiqtrimq clkq iqq4 iqq3 iqq2 iqq1 iqq0 trimmedq vddip 0 iqtrim_q_seed
Xdcci trimmedi dcci5 dcci4 dcci3 dcci2 dcci1 dcci0 dcci dccib vddip 0 dcc_i_seed
Xdccq trimmedq dccq5 dccq4 dccq3 dccq2 dccq1 dccq0 dccq dccqb vddip 0 dcc_q_seed

* ib and qb carry a copy of an iqtrim, as the clock path asks, so each pair stays balanced.
* Each copy drives a dcc's input, as the trims do. With only its wire on the output, a copy
* settles in a fraction of a picosecond at ff, and the trapezoidal rule rings on that node.
Xloadib clkib 0 0 0 0 0 ibload vddip 0 iqtrim
Xloadqb clkqb 0 0 0 0 0 qbload vddip 0 iqtrim
Xinputib ibload vddip 0 dccinput
Xinputqb qbload vddip 0 dccinput
Xclkbuf dcci dccib dccq dccqb p0 p1 p2 p3 vddip 0 clkbuf_seed

* A dcc's input split, as circuits/dcc.sp has it, with each core's first inverter kept as its
* gates alone, so that the load adds no output node of its own.
.subckt dccinput in vdd vss
Nsbp ib in vdd vdd pmos_slvt l=20n nfin=4
Nsbn ib in vss vss nmos_slvt l=20n nfin=4
Nsap ia vss in vdd pmos_slvt l=20n nfin=3
Nsan ia vdd in vss nmos_slvt l=20n nfin=3
Nfap vdd ia vdd vdd pmos_slvt l=20n nfin=4
Nfan vss ia vss vss nmos_slvt l=20n nfin=2
Nfbp vdd ib vdd vdd pmos_slvt l=20n nfin=4
Nfbn vss ib vss vss nmos_slvt l=20n nfin=2
Cia ia vss {0.15f*wire*cfac}
Cib ib vss {0.15f*wire*cfac}
.ends dccinput

* detectors, idle with their comparators' sclk low
Xdcdeti p0 p2 trimi4 trimi3 trimi2 trimi1 trimi0 shorti sclk deci vddip 0 dcdet_i_seed
Xdcdetq p1 p3 trimq4 trimq3 trimq2 trimq1 trimq0 shortq sclk decq vddip 0 dcdet_q_seed
Xqdet p0 p1 p2 p3 trimiq4 trimiq3 trimiq2 trimiq1 trimiq0 shortiq sclk deciq vddip 0 qdet_seed
Xclkdiv p0 rstn ck3g ck1g5 ck781 vddip 0 clkdiv

* the logic's first register stands for ck781's load
Xlogic 0 vddip ck781 0 logicq DFFHQNx1_ASAP7_75t_R

* flop words, rail to rail behind 100 ohm, each D the complement of its word bit since the flop gives QN
Rd0 dsource0 dflop0 100
Rd1 dsource1 dflop1 100
Rd2 dsource2 dflop2 100
Rd3 dsource3 dflop3 100
Rd4 dsource4 dflop4 100
Rd5 dsource5 dflop5 100
Rd6 dsource6 dflop6 100
Rd7 dsource7 dflop7 100
Rd8 dsource8 dflop8 100
Rd9 dsource9 dflop9 100
Rd10 dsource10 dflop10 100
Rd11 dsource11 dflop11 100
Rd12 dsource12 dflop12 100
Rd13 dsource13 dflop13 100
Rd14 dsource14 dflop14 100
Rd15 dsource15 dflop15 100
Cd0 dflop0 0 {0.15f*wire*cfac}
Cd1 dflop1 0 {0.15f*wire*cfac}
Cd2 dflop2 0 {0.15f*wire*cfac}
Cd3 dflop3 0 {0.15f*wire*cfac}
Cd4 dflop4 0 {0.15f*wire*cfac}
Cd5 dflop5 0 {0.15f*wire*cfac}
Cd6 dflop6 0 {0.15f*wire*cfac}
Cd7 dflop7 0 {0.15f*wire*cfac}
Cd8 dflop8 0 {0.15f*wire*cfac}
Cd9 dflop9 0 {0.15f*wire*cfac}
Cd10 dflop10 0 {0.15f*wire*cfac}
Cd11 dflop11 0 {0.15f*wire*cfac}
Cd12 dflop12 0 {0.15f*wire*cfac}
Cd13 dflop13 0 {0.15f*wire*cfac}
Cd14 dflop14 0 {0.15f*wire*cfac}
Cd15 dflop15 0 {0.15f*wire*cfac}

* the logic's output register and the serialiser
Xflop0 0 vddip ck1g5 dflop0 q0 DFFHQNx1_ASAP7_75t_R
Xflop1 0 vddip ck1g5 dflop1 q1 DFFHQNx1_ASAP7_75t_R
Xflop2 0 vddip ck1g5 dflop2 q2 DFFHQNx1_ASAP7_75t_R
Xflop3 0 vddip ck1g5 dflop3 q3 DFFHQNx1_ASAP7_75t_R
Xflop4 0 vddip ck1g5 dflop4 q4 DFFHQNx1_ASAP7_75t_R
Xflop5 0 vddip ck1g5 dflop5 q5 DFFHQNx1_ASAP7_75t_R
Xflop6 0 vddip ck1g5 dflop6 q6 DFFHQNx1_ASAP7_75t_R
Xflop7 0 vddip ck1g5 dflop7 q7 DFFHQNx1_ASAP7_75t_R
Xflop8 0 vddip ck1g5 dflop8 q8 DFFHQNx1_ASAP7_75t_R
Xflop9 0 vddip ck1g5 dflop9 q9 DFFHQNx1_ASAP7_75t_R
Xflop10 0 vddip ck1g5 dflop10 q10 DFFHQNx1_ASAP7_75t_R
Xflop11 0 vddip ck1g5 dflop11 q11 DFFHQNx1_ASAP7_75t_R
Xflop12 0 vddip ck1g5 dflop12 q12 DFFHQNx1_ASAP7_75t_R
Xflop13 0 vddip ck1g5 dflop13 q13 DFFHQNx1_ASAP7_75t_R
Xflop14 0 vddip ck1g5 dflop14 q14 DFFHQNx1_ASAP7_75t_R
Xflop15 0 vddip ck1g5 dflop15 q15 DFFHQNx1_ASAP7_75t_R
Xser16 q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 ck1g5 ck3g s0 s1 s2 s3 vddip 0 ser16

* retiming
Xretime s0 s1 s2 s3 p0 p1 p2 p3
+ pre0 pre1 pre2 pre3 preb0 preb1 preb2 preb3
+ main0 main1 main2 main3 mainb0 mainb1 mainb2 mainb3
+ post0 post1 post2 post3 postb0 postb1 postb2 postb3 vddip 0 retime

* muxes, bias and driver
Xmuxpre pre0 pre1 pre2 pre3 preb0 preb1 preb2 preb3 p0 p1 p2 p3 vbm prep pren vddip 0 cmlmux4 units=16
Xmuxmain main0 main1 main2 main3 mainb0 mainb1 mainb2 mainb3 p0 p1 p2 p3 vbm mainp mainn vddip 0 cmlmux4 units=128
Xmuxpost post0 post1 post2 post3 postb0 postb1 postb2 postb3 p0 p1 p2 p3 vbm postp postn vddip 0 cmlmux4 units=48
Xbias iref vbn vbm vddip 0 txbias
Iref vddb iref {50u/rfac}
Xdriver prep pren mainp mainn postp postn
+ code_pre4 code_pre3 code_pre2 code_pre1 code_pre0
+ code_main7 code_main6 code_main5 code_main4 code_main3 code_main2 code_main1 code_main0
+ code_post5 code_post4 code_post3 code_post2 code_post1 code_post0
+ code_null5 code_null4 code_null3 code_null2 code_null1 code_null0 vbn txp txn vddip 0 txdrv

* channel and the far-end termination, which does not spread
Xchannel txp txn farp farn 0 channel
Rterm farp farn 100

.option klu
.save v(farp) v(farn) v(txp) v(txn) v(ck1g5) i(vip)
.control
if start_from_zero
  tran 0.1p $&stop 0 $&max_step uic
else
  tran 0.1p $&stop 0 $&max_step
end
wrdata lane.txt v(farp,farn) v(txp,txn) v(ck1g5) i(vip)
wrnodev state.ic
.endc
.end
