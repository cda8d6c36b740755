* Tunvik output bench: the driver part as the lane holds it, with the pads and no termination

* Included by the output decks, which add their own termination, analysis and measures. The run
* folder's stimulus drives the sources named here: code pins code_TAPn, streams TAPn_source and
* TAPbn_source, phases pn_source.

* supplies
* The IP supply feeds txdrv, the muxes and txbias. The bench drivers and the reference current sit
* on a supply of their own.
Vip vddip 0 {vdd}
Vbench vddb 0 {vdd}
Iref vddb iref {50u/rfac}

* bench drivers, as in the pulse deck
.subckt streamdriver in out vdd vss params: drive=10
Nfirstn outbar in vss vss nmos_slvt l=20n nfin={max(2, nint(drive/3))}
Nfirstp outbar in vdd vdd pmos_slvt l=20n nfin={max(2, nint(drive/3))}
Noutn out outbar vss vss nmos_slvt l=20n nfin={drive}
Noutp out outbar vdd vdd pmos_slvt l=20n nfin={nint(1.3*drive)}
Coutbar outbar vss {0.15f*wire*cfac}
.ends streamdriver

.subckt phasedriver in out vdd vss
Nfirstn outbar in vss vss nmos_slvt l=20n nfin=10
Nfirstp outbar in vdd vdd pmos_slvt l=20n nfin=10
Noutn out outbar vss vss nmos_slvt l=20n nfin=28
Noutp out outbar vdd vdd pmos_slvt l=20n nfin=30
Coutbar outbar vss {0.15f*wire*cfac}
.ends phasedriver

* phases with the lane's spine load
Xphase0 p0_source p0 vddb 0 phasedriver
Xphase1 p1_source p1 vddb 0 phasedriver
Xphase2 p2_source p2 vddb 0 phasedriver
Xphase3 p3_source p3 vddb 0 phasedriver
Cphase0 p0 0 {8f*cfac+4f*wire*cfac}
Cphase1 p1 0 {8f*cfac+4f*wire*cfac}
Cphase2 p2 0 {8f*cfac+4f*wire*cfac}
Cphase3 p3 0 {8f*cfac+4f*wire*cfac}

* cursor streams with the retime flops' drive
Xpre0 pre0_source pre0 vddb 0 streamdriver drive=14
Xpre1 pre1_source pre1 vddb 0 streamdriver drive=14
Xpre2 pre2_source pre2 vddb 0 streamdriver drive=14
Xpre3 pre3_source pre3 vddb 0 streamdriver drive=14
Xpreb0 preb0_source preb0 vddb 0 streamdriver drive=14
Xpreb1 preb1_source preb1 vddb 0 streamdriver drive=14
Xpreb2 preb2_source preb2 vddb 0 streamdriver drive=14
Xpreb3 preb3_source preb3 vddb 0 streamdriver drive=14
Xmain0 main0_source main0 vddb 0 streamdriver drive=28
Xmain1 main1_source main1 vddb 0 streamdriver drive=28
Xmain2 main2_source main2 vddb 0 streamdriver drive=28
Xmain3 main3_source main3 vddb 0 streamdriver drive=28
Xmainb0 mainb0_source mainb0 vddb 0 streamdriver drive=28
Xmainb1 mainb1_source mainb1 vddb 0 streamdriver drive=28
Xmainb2 mainb2_source mainb2 vddb 0 streamdriver drive=28
Xmainb3 mainb3_source mainb3 vddb 0 streamdriver drive=28
Xpost0 post0_source post0 vddb 0 streamdriver drive=20
Xpost1 post1_source post1 vddb 0 streamdriver drive=20
Xpost2 post2_source post2 vddb 0 streamdriver drive=20
Xpost3 post3_source post3 vddb 0 streamdriver drive=20
Xpostb0 postb0_source postb0 vddb 0 streamdriver drive=20
Xpostb1 postb1_source postb1 vddb 0 streamdriver drive=20
Xpostb2 postb2_source postb2 vddb 0 streamdriver drive=20
Xpostb3 postb3_source postb3 vddb 0 streamdriver drive=20
Cpre0 pre0 0 {2f*wire*cfac}
Cpre1 pre1 0 {2f*wire*cfac}
Cpre2 pre2 0 {2f*wire*cfac}
Cpre3 pre3 0 {2f*wire*cfac}
Cpreb0 preb0 0 {2f*wire*cfac}
Cpreb1 preb1 0 {2f*wire*cfac}
Cpreb2 preb2 0 {2f*wire*cfac}
Cpreb3 preb3 0 {2f*wire*cfac}
Cmain0 main0 0 {2f*wire*cfac}
Cmain1 main1 0 {2f*wire*cfac}
Cmain2 main2 0 {2f*wire*cfac}
Cmain3 main3 0 {2f*wire*cfac}
Cmainb0 mainb0 0 {2f*wire*cfac}
Cmainb1 mainb1 0 {2f*wire*cfac}
Cmainb2 mainb2 0 {2f*wire*cfac}
Cmainb3 mainb3 0 {2f*wire*cfac}
Cpost0 post0 0 {2f*wire*cfac}
Cpost1 post1 0 {2f*wire*cfac}
Cpost2 post2 0 {2f*wire*cfac}
Cpost3 post3 0 {2f*wire*cfac}
Cpostb0 postb0 0 {2f*wire*cfac}
Cpostb1 postb1 0 {2f*wire*cfac}
Cpostb2 postb2 0 {2f*wire*cfac}
Cpostb3 postb3 0 {2f*wire*cfac}

* muxes, bias and driver, named as in the lane
Xmuxpre pre0 pre1 pre2 pre3 preb0 preb1 preb2 preb3 p0 p1 p2 p3 vbm prep pren vddip 0 cmlmux4 units=16
Xmuxmain main0 main1 main2 main3 mainb0 mainb1 mainb2 mainb3 p0 p1 p2 p3 vbm mainp mainn vddip 0 cmlmux4 units=128
Xmuxpost post0 post1 post2 post3 postb0 postb1 postb2 postb3 p0 p1 p2 p3 vbm postp postn vddip 0 cmlmux4 units=48
Xbias iref vbn vbm vddip 0 txbias
Xdriver prep pren mainp mainn postp postn
+ code_pre4 code_pre3 code_pre2 code_pre1 code_pre0
+ code_main7 code_main6 code_main5 code_main4 code_main3 code_main2 code_main1 code_main0
+ code_post5 code_post4 code_post3 code_post2 code_post1 code_post0
+ code_null5 code_null4 code_null3 code_null2 code_null1 code_null0 vbn txp txn vddip 0 txdrv

* near-end pads, as the channel has them
Cpadp txp 0 {200f*cfac}
Cpadn txn 0 {200f*cfac}
