* Tunvik comparator trim: the three detector comparators of one seed, inputs shorted, trim swept

* Run from a run folder, which holds the corner, the cells, the seed's varied copies and the run's
* stimulus. The stimulus steps the trims through their codes, one sclk pulse a code, and sets the
* input sources and the transient.
.include corner.spice
.include cells.spice
.include seed.spice
.include stimulus.spice

* supplies
Vip vddip 0 {vdd}
Vbench vddb 0 {vdd}

* inputs at mid-rail through the detector's RC capacitors, with the short closed
* The short joins each pair as in the detector, and the 1 kohm feeds hold both at the source.
.subckt comparatorinput inp inn vp vn vss
Rp vp inp 1k
Rn vn inn 1k
Cp inp vss {100f*cfac}
Cn inn vss {100f*cfac}
.ends comparatorinput
Xinputi inpi inni vpi vni 0 comparatorinput
Xinputq inpq innq vpq vnq 0 comparatorinput
Xinputiq inpiq inniq vpiq vniq 0 comparatorinput

* comparators of the two dcdet and of qdet
Xcomparatori inpi inni trimi4 trimi3 trimi2 trimi1 trimi0 shorti sclk deci vddip 0 comparator_i_seed
Xcomparatorq inpq innq trimq4 trimq3 trimq2 trimq1 trimq0 shortq sclk decq vddip 0 comparator_q_seed
Xcomparatoriq inpiq inniq trimiq4 trimiq3 trimiq2 trimiq1 trimiq0 shortiq sclk deciq vddip 0 comparator_iq_seed

.option klu
.control
tran 0.1p $&stop 0 $&max_step uic
wrdata trim.txt v(sclk) v(deci) v(decq) v(deciq)
.endc
.end
