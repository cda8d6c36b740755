* qdet: quadrature detector, XOR(p0, p1) against XOR(p1, p2) into an RC pair and the comparator
.subckt qdet p0 p1 p2 p3 t4 t3 t2 t1 t0 short sclk dec vdd vss

* Both gates are the same complex gate, high when exactly one of a and b is high, with p2 and p3 as
* the complements of p0 and p1. Gate p takes a = p0 and b = p1, gate n takes a = p1 and b = p2, so
* each rises on an edge of its a pair and falls on an edge of its b pair through the same devices,
* and the gates' own delays cancel between gp and gn. With Q a quarter period late both are high
* half the time.

* Gate p: a = p0, b = p1
Nxpna0 gp p0 abp vss nmos_lvt l=20n nfin=1  $ pull-down a and b, top, 3 fingers of 1 fin
Nxpna1 gp p0 abp vss nmos_lvt l=20n nfin=1  $ finger 2 of 3
Nxpna2 gp p0 abp vss nmos_lvt l=20n nfin=1  $ finger 3 of 3
Nxpnb0 abp p1 vss vss nmos_lvt l=20n nfin=1  $ pull-down a and b, bottom, 3 fingers of 1 fin
Nxpnb1 abp p1 vss vss nmos_lvt l=20n nfin=1  $ finger 2 of 3
Nxpnb2 abp p1 vss vss nmos_lvt l=20n nfin=1  $ finger 3 of 3
Nxpnc0 gp p2 cdp vss nmos_lvt l=20n nfin=1  $ pull-down of the complements, top, 3 fingers of 1 fin
Nxpnc1 gp p2 cdp vss nmos_lvt l=20n nfin=1  $ finger 2 of 3
Nxpnc2 gp p2 cdp vss nmos_lvt l=20n nfin=1  $ finger 3 of 3
Nxpnd0 cdp p3 vss vss nmos_lvt l=20n nfin=1  $ pull-down of the complements, bottom, 3 fingers of 1 fin
Nxpnd1 cdp p3 vss vss nmos_lvt l=20n nfin=1  $ finger 2 of 3
Nxpnd2 cdp p3 vss vss nmos_lvt l=20n nfin=1  $ finger 3 of 3
Nxppa0 upp p0 vdd vdd pmos_lvt l=20n nfin=1  $ pull-up, conducts while a is low, 3 fingers of 1 fin
Nxppa1 upp p0 vdd vdd pmos_lvt l=20n nfin=1  $ finger 2 of 3
Nxppa2 upp p0 vdd vdd pmos_lvt l=20n nfin=1  $ finger 3 of 3
Nxppb0 upp p1 vdd vdd pmos_lvt l=20n nfin=1  $ pull-up, conducts while b is low, 3 fingers of 1 fin
Nxppb1 upp p1 vdd vdd pmos_lvt l=20n nfin=1  $ finger 2 of 3
Nxppb2 upp p1 vdd vdd pmos_lvt l=20n nfin=1  $ finger 3 of 3
Nxppc0 gp p2 upp vdd pmos_lvt l=20n nfin=1  $ pull-up, conducts while a is high, 3 fingers of 1 fin
Nxppc1 gp p2 upp vdd pmos_lvt l=20n nfin=1  $ finger 2 of 3
Nxppc2 gp p2 upp vdd pmos_lvt l=20n nfin=1  $ finger 3 of 3
Nxppd0 gp p3 upp vdd pmos_lvt l=20n nfin=1  $ pull-up, conducts while b is high, 3 fingers of 1 fin
Nxppd1 gp p3 upp vdd pmos_lvt l=20n nfin=1  $ finger 2 of 3
Nxppd2 gp p3 upp vdd pmos_lvt l=20n nfin=1  $ finger 3 of 3

* Gate n: a = p1, b = p2
Nxnna0 gn p1 abn vss nmos_lvt l=20n nfin=1  $ as gate p
Nxnna1 gn p1 abn vss nmos_lvt l=20n nfin=1  $ finger 2 of 3
Nxnna2 gn p1 abn vss nmos_lvt l=20n nfin=1  $ finger 3 of 3
Nxnnb0 abn p2 vss vss nmos_lvt l=20n nfin=1  $ as gate p
Nxnnb1 abn p2 vss vss nmos_lvt l=20n nfin=1  $ finger 2 of 3
Nxnnb2 abn p2 vss vss nmos_lvt l=20n nfin=1  $ finger 3 of 3
Nxnnc0 gn p3 cdn vss nmos_lvt l=20n nfin=1  $ as gate p
Nxnnc1 gn p3 cdn vss nmos_lvt l=20n nfin=1  $ finger 2 of 3
Nxnnc2 gn p3 cdn vss nmos_lvt l=20n nfin=1  $ finger 3 of 3
Nxnnd0 cdn p0 vss vss nmos_lvt l=20n nfin=1  $ as gate p
Nxnnd1 cdn p0 vss vss nmos_lvt l=20n nfin=1  $ finger 2 of 3
Nxnnd2 cdn p0 vss vss nmos_lvt l=20n nfin=1  $ finger 3 of 3
Nxnpa0 upn p1 vdd vdd pmos_lvt l=20n nfin=1  $ as gate p
Nxnpa1 upn p1 vdd vdd pmos_lvt l=20n nfin=1  $ finger 2 of 3
Nxnpa2 upn p1 vdd vdd pmos_lvt l=20n nfin=1  $ finger 3 of 3
Nxnpb0 upn p2 vdd vdd pmos_lvt l=20n nfin=1  $ as gate p
Nxnpb1 upn p2 vdd vdd pmos_lvt l=20n nfin=1  $ finger 2 of 3
Nxnpb2 upn p2 vdd vdd pmos_lvt l=20n nfin=1  $ finger 3 of 3
Nxnpc0 gn p3 upn vdd pmos_lvt l=20n nfin=1  $ as gate p
Nxnpc1 gn p3 upn vdd pmos_lvt l=20n nfin=1  $ finger 2 of 3
Nxnpc2 gn p3 upn vdd pmos_lvt l=20n nfin=1  $ finger 3 of 3
Nxnpd0 gn p0 upn vdd pmos_lvt l=20n nfin=1  $ as gate p
Nxnpd1 gn p0 upn vdd pmos_lvt l=20n nfin=1  $ finger 2 of 3
Nxnpd2 gn p0 upn vdd pmos_lvt l=20n nfin=1  $ finger 3 of 3

* RC pair
Rp gp inp {110k*rfac}
Rn gn inn {110k*rfac}
Cp inp vss {100f*cfac}
Cn inn vss {100f*cfac}

Xcomparator inp inn t4 t3 t2 t1 t0 short sclk dec vdd vss comparator

* Local wiring
Cwgp gp vss {0.15f*wire*cfac}
Cwgn gn vss {0.15f*wire*cfac}
Cwabp abp vss {0.15f*wire*cfac}
Cwcdp cdp vss {0.15f*wire*cfac}
Cwupp upp vss {0.15f*wire*cfac}
Cwabn abn vss {0.15f*wire*cfac}
Cwcdn cdn vss {0.15f*wire*cfac}
Cwupn upn vss {0.15f*wire*cfac}
.ends qdet
