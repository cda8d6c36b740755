* Tunvik driver part: supply ripple to the differential output, everything held at main 128

* Run from a run folder, which holds the corner, the cells and the run's stimulus. The stimulus holds
* the code pins and the levels behind the bench inverters: window 0 open and every data stream high,
* so the main mux holds mainp high as in the driver bench's operating point.
.include corner.spice
.include cells.spice
.include stimulus.spice

* supplies
* The IP supply feeds txdrv, the muxes and txbias, and carries 1 V of AC ripple. The bench inverters
* and the reference current stay on a clean supply.
Vip vddip 0 dc {vdd} ac 1
Vbench vddbench 0 dc {vdd}
Iref vddbench iref {50u/rfac}

* bench inverters, as in the driver bench
.subckt benchinverter in out vdd vss
Nbenchn out in vss vss nmos_lvt l=20n nfin=8
Nbenchp out in vdd vdd pmos_lvt l=20n nfin=10
.ends benchinverter

* phases, each behind 50 ohm and an inverter with its spine load
Rp0 p0in p0gate 50
Rp1 p1in p1gate 50
Rp2 p2in p2gate 50
Rp3 p3in p3gate 50
Xp0 p0gate p0 vddbench 0 benchinverter
Xp1 p1gate p1 vddbench 0 benchinverter
Xp2 p2gate p2 vddbench 0 benchinverter
Xp3 p3gate p3 vddbench 0 benchinverter
Cp0 p0 0 {4f*wire*cfac}
Cp1 p1 0 {4f*wire*cfac}
Cp2 p2 0 {4f*wire*cfac}
Cp3 p3 0 {4f*wire*cfac}

* cursor streams, likewise with their stream loads
.subckt stream in out vdd vss
Rsource in gate 50
Xinverter gate out vdd vss benchinverter
Cload out vss {2f*wire*cfac}
.ends stream
Xpred0 pred0in pred0 vddbench 0 stream
Xpred1 pred1in pred1 vddbench 0 stream
Xpred2 pred2in pred2 vddbench 0 stream
Xpred3 pred3in pred3 vddbench 0 stream
Xpredb0 predb0in predb0 vddbench 0 stream
Xpredb1 predb1in predb1 vddbench 0 stream
Xpredb2 predb2in predb2 vddbench 0 stream
Xpredb3 predb3in predb3 vddbench 0 stream
Xmaind0 maind0in maind0 vddbench 0 stream
Xmaind1 maind1in maind1 vddbench 0 stream
Xmaind2 maind2in maind2 vddbench 0 stream
Xmaind3 maind3in maind3 vddbench 0 stream
Xmaindb0 maindb0in maindb0 vddbench 0 stream
Xmaindb1 maindb1in maindb1 vddbench 0 stream
Xmaindb2 maindb2in maindb2 vddbench 0 stream
Xmaindb3 maindb3in maindb3 vddbench 0 stream
Xpostd0 postd0in postd0 vddbench 0 stream
Xpostd1 postd1in postd1 vddbench 0 stream
Xpostd2 postd2in postd2 vddbench 0 stream
Xpostd3 postd3in postd3 vddbench 0 stream
Xpostdb0 postdb0in postdb0 vddbench 0 stream
Xpostdb1 postdb1in postdb1 vddbench 0 stream
Xpostdb2 postdb2in postdb2 vddbench 0 stream
Xpostdb3 postdb3in postdb3 vddbench 0 stream

* muxes and bias
Xmuxpre pred0 pred1 pred2 pred3 predb0 predb1 predb2 predb3 p0 p1 p2 p3 vbm prep pren vddip 0 cmlmux4 units=16
Xmuxmain maind0 maind1 maind2 maind3 maindb0 maindb1 maindb2 maindb3 p0 p1 p2 p3 vbm mainp mainn vddip 0 cmlmux4 units=128
Xmuxpost postd0 postd1 postd2 postd3 postdb0 postdb1 postdb2 postdb3 p0 p1 p2 p3 vbm postp postn vddip 0 cmlmux4 units=48
Xbias iref vbn vbm vddip 0 txbias

* driver, with its code pins from the stimulus
Xdriver prep pren mainp mainn postp postn pre4 pre3 pre2 pre1 pre0
+ main7 main6 main5 main4 main3 main2 main1 main0 post5 post4 post3 post2 post1 post0
+ null5 null4 null3 null2 null1 null0 vbn txp txn vddip 0 txdrv

* pads and termination
Cpadp txp 0 {200f*cfac}
Cpadn txn 0 {200f*cfac}
Rterm txp txn 100

* ripple transfer
* The source's AC value is 1 V, so each measure is the differential output per volt of ripple.
* ngspice's .meas takes no difference of two nodes, so a unit VCVS forms it, and a batch run keeps
* only the vectors that .save names.
Ediff difference 0 txp txn 1
.save v(difference) v(txp) v(txn)
.ac dec 20 10meg 10g
.meas ac ripple100m find vm(difference) at=100meg
.meas ac ripple1g find vm(difference) at=1g
.end
