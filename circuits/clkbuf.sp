* clkbuf: drivers of the four quarter-rate phase spines
.subckt clkbuf ci cib cq cqb p0 p1 p2 p3 vdd vss

* I
Nsip si ci vdd vdd pmos_slvt l=20n nfin=12  $ fan-out of 3 into the spine driver
Nsin si ci vss vss nmos_slvt l=20n nfin=12  $ as the PMOS
Np0p0 p0 si vdd vdd pmos_slvt l=20n nfin=9  $ 36 fins in all, two more than the NMOS to balance the rising edge
Np0n0 p0 si vss vss nmos_slvt l=20n nfin=9  $ 34 fins in all for 15 ps edges at ss with the wire doubled
Np0p1 p0 si vdd vdd pmos_slvt l=20n nfin=9  $ finger 2 of 4
Np0n1 p0 si vss vss nmos_slvt l=20n nfin=9  $ finger 2 of 4
Np0p2 p0 si vdd vdd pmos_slvt l=20n nfin=9  $ finger 3 of 4
Np0n2 p0 si vss vss nmos_slvt l=20n nfin=8  $ finger 3 of 4
Np0p3 p0 si vdd vdd pmos_slvt l=20n nfin=9  $ finger 4 of 4
Np0n3 p0 si vss vss nmos_slvt l=20n nfin=8  $ finger 4 of 4

* I inverted
Nsibp sib cib vdd vdd pmos_slvt l=20n nfin=12  $ fan-out of 3 into the spine driver
Nsibn sib cib vss vss nmos_slvt l=20n nfin=12  $ as the PMOS
Np2p0 p2 sib vdd vdd pmos_slvt l=20n nfin=9  $ 36 fins in all, two more than the NMOS to balance the rising edge
Np2n0 p2 sib vss vss nmos_slvt l=20n nfin=9  $ 34 fins in all for 15 ps edges at ss with the wire doubled
Np2p1 p2 sib vdd vdd pmos_slvt l=20n nfin=9  $ finger 2 of 4
Np2n1 p2 sib vss vss nmos_slvt l=20n nfin=9  $ finger 2 of 4
Np2p2 p2 sib vdd vdd pmos_slvt l=20n nfin=9  $ finger 3 of 4
Np2n2 p2 sib vss vss nmos_slvt l=20n nfin=8  $ finger 3 of 4
Np2p3 p2 sib vdd vdd pmos_slvt l=20n nfin=9  $ finger 4 of 4
Np2n3 p2 sib vss vss nmos_slvt l=20n nfin=8  $ finger 4 of 4

* I pair held complementary
Nksip sib si vdd vdd pmos_slvt l=20n nfin=1  $ weak, a twelfth of the first stage
Nksin sib si vss vss nmos_slvt l=20n nfin=1  $ weak
Nksibp si sib vdd vdd pmos_slvt l=20n nfin=1  $ weak
Nksibn si sib vss vss nmos_slvt l=20n nfin=1  $ weak

* Q
Nsqp sq cq vdd vdd pmos_slvt l=20n nfin=12  $ fan-out of 3 into the spine driver
Nsqn sq cq vss vss nmos_slvt l=20n nfin=12  $ as the PMOS
Np1p0 p1 sq vdd vdd pmos_slvt l=20n nfin=9  $ 36 fins in all, two more than the NMOS to balance the rising edge
Np1n0 p1 sq vss vss nmos_slvt l=20n nfin=9  $ 34 fins in all for 15 ps edges at ss with the wire doubled
Np1p1 p1 sq vdd vdd pmos_slvt l=20n nfin=9  $ finger 2 of 4
Np1n1 p1 sq vss vss nmos_slvt l=20n nfin=9  $ finger 2 of 4
Np1p2 p1 sq vdd vdd pmos_slvt l=20n nfin=9  $ finger 3 of 4
Np1n2 p1 sq vss vss nmos_slvt l=20n nfin=8  $ finger 3 of 4
Np1p3 p1 sq vdd vdd pmos_slvt l=20n nfin=9  $ finger 4 of 4
Np1n3 p1 sq vss vss nmos_slvt l=20n nfin=8  $ finger 4 of 4

* Q inverted
Nsqbp sqb cqb vdd vdd pmos_slvt l=20n nfin=12  $ fan-out of 3 into the spine driver
Nsqbn sqb cqb vss vss nmos_slvt l=20n nfin=12  $ as the PMOS
Np3p0 p3 sqb vdd vdd pmos_slvt l=20n nfin=9  $ 36 fins in all, two more than the NMOS to balance the rising edge
Np3n0 p3 sqb vss vss nmos_slvt l=20n nfin=9  $ 34 fins in all for 15 ps edges at ss with the wire doubled
Np3p1 p3 sqb vdd vdd pmos_slvt l=20n nfin=9  $ finger 2 of 4
Np3n1 p3 sqb vss vss nmos_slvt l=20n nfin=9  $ finger 2 of 4
Np3p2 p3 sqb vdd vdd pmos_slvt l=20n nfin=9  $ finger 3 of 4
Np3n2 p3 sqb vss vss nmos_slvt l=20n nfin=8  $ finger 3 of 4
Np3p3 p3 sqb vdd vdd pmos_slvt l=20n nfin=9  $ finger 4 of 4
Np3n3 p3 sqb vss vss nmos_slvt l=20n nfin=8  $ finger 4 of 4

* Q pair held complementary
Nksqp sqb sq vdd vdd pmos_slvt l=20n nfin=1  $ weak, a twelfth of the first stage
Nksqn sqb sq vss vss nmos_slvt l=20n nfin=1  $ weak
Nksqbp sq sqb vdd vdd pmos_slvt l=20n nfin=1  $ weak
Nksqbn sq sqb vss vss nmos_slvt l=20n nfin=1  $ weak

* Local wiring and the spine estimates
Csi si vss {0.15f*wire*cfac}
Csib sib vss {0.15f*wire*cfac}
Csq sq vss {0.15f*wire*cfac}
Csqb sqb vss {0.15f*wire*cfac}
Cp0 p0 vss {4f*wire*cfac}
Cp1 p1 vss {4f*wire*cfac}
Cp2 p2 vss {4f*wire*cfac}
Cp3 p3 vss {4f*wire*cfac}
.ends clkbuf
