* iqtrim: I/Q delay trim, four inverters with NMOS varactor banks on the two falling-edge nodes
.subckt iqtrim in c4 c3 c2 c1 c0 out vdd vss

* Code buffers. cn is the inverted bit and drives the source and drain of both banks of that bit.
* Nodes a and b fall on opposite edges of in, so only one bank at a time draws channel charge.
Ncn4p cn4 c4 vdd vdd pmos_slvt l=20n nfin=8  $ two banks of 16 fins, a quarter of their fins
Ncn4n cn4 c4 vss vss nmos_slvt l=20n nfin=8  $ as the PMOS
Ncn3p cn3 c3 vdd vdd pmos_slvt l=20n nfin=4  $ two banks of 8 fins
Ncn3n cn3 c3 vss vss nmos_slvt l=20n nfin=4  $ as the PMOS
Ncn2p cn2 c2 vdd vdd pmos_slvt l=20n nfin=2  $ two banks of 4 fins
Ncn2n cn2 c2 vss vss nmos_slvt l=20n nfin=2  $ as the PMOS
Ncn1p cn1 c1 vdd vdd pmos_slvt l=20n nfin=1  $ two banks of 2 fins
Ncn1n cn1 c1 vss vss nmos_slvt l=20n nfin=1  $ as the PMOS
Ncn0p cn0 c0 vdd vdd pmos_slvt l=20n nfin=1  $ two banks of 1 fin
Ncn0n cn0 c0 vss vss nmos_slvt l=20n nfin=1  $ as the PMOS

* Stage 1, in to a. Node a falls on the rising edge of in.
Ns1p a in vdd vdd pmos_lvt l=20n nfin=3  $ lvt, worth about 2.6 slvt fins, evens the rise and fall steps
Ns1n a in vss vss nmos_slvt l=20n nfin=2  $ weak, sets the step of the rising edge of out

* Stage 2, a to b. Node b falls on the falling edge of in.
Ns2p b a vdd vdd pmos_slvt l=20n nfin=4  $ fast rise, keeps bank b's share of the rising edge small
Ns2n b a vss vss nmos_slvt l=20n nfin=3  $ one fin more than stage 1 because a's edge is slow

* Stage 3 squares up b, stage 4 drives the dcc input
Ns3p c b vdd vdd pmos_slvt l=20n nfin=2  $ small load on b
Ns3n c b vss vss nmos_slvt l=20n nfin=2  $ as the PMOS
Ns4p out c vdd vdd pmos_slvt l=20n nfin=4  $ a dcc input of 4+4 fins and a 3+3 pass gate
Ns4n out c vss vss nmos_slvt l=20n nfin=4  $ as the PMOS

* Varactor bank on a. With the bit at 1, cn is low and the channel forms while a is high,
* so a's falling edge must remove its charge. With the bit at 0 only the overlap charge is left.
* Bits 4 and 3 are split into fingers of 4 fins, so that one offset moves the middle step less.
Nva4f0 cn4 a cn4 vss nmos_lvt l=20n nfin=4  $ lvt, a step as flat over the corners as rvt and large enough
Nva4f1 cn4 a cn4 vss nmos_lvt l=20n nfin=4  $ finger 2 of 4
Nva4f2 cn4 a cn4 vss nmos_lvt l=20n nfin=4  $ finger 3 of 4
Nva4f3 cn4 a cn4 vss nmos_lvt l=20n nfin=4  $ finger 4 of 4
Nva3f0 cn3 a cn3 vss nmos_lvt l=20n nfin=4  $ binary weight, finger 1 of 2
Nva3f1 cn3 a cn3 vss nmos_lvt l=20n nfin=4  $ finger 2 of 2
Nva2 cn2 a cn2 vss nmos_lvt l=20n nfin=4  $ binary weight
Nva1 cn1 a cn1 vss nmos_lvt l=20n nfin=2  $ binary weight
Nva0 cn0 a cn0 vss nmos_lvt l=20n nfin=1  $ one fin in each bank moves out by about 0.21 ps at tt

* Varactor bank on b, the same for the falling edge of out
Nvb4f0 cn4 b cn4 vss nmos_lvt l=20n nfin=4  $ as bank a
Nvb4f1 cn4 b cn4 vss nmos_lvt l=20n nfin=4  $ finger 2 of 4
Nvb4f2 cn4 b cn4 vss nmos_lvt l=20n nfin=4  $ finger 3 of 4
Nvb4f3 cn4 b cn4 vss nmos_lvt l=20n nfin=4  $ finger 4 of 4
Nvb3f0 cn3 b cn3 vss nmos_lvt l=20n nfin=4  $ binary weight, finger 1 of 2
Nvb3f1 cn3 b cn3 vss nmos_lvt l=20n nfin=4  $ finger 2 of 2
Nvb2 cn2 b cn2 vss nmos_lvt l=20n nfin=4  $ binary weight
Nvb1 cn1 b cn1 vss nmos_lvt l=20n nfin=2  $ binary weight
Nvb0 cn0 b cn0 vss nmos_lvt l=20n nfin=1  $ binary weight

* Local wiring
Ca a vss {0.15f*wire*cfac}
Cb b vss {0.15f*wire*cfac}
Cc c vss {0.15f*wire*cfac}
Cout out vss {0.15f*wire*cfac}
Ccn0 cn0 vss {0.15f*wire*cfac}
Ccn1 cn1 vss {0.15f*wire*cfac}
Ccn2 cn2 vss {0.15f*wire*cfac}
Ccn3 cn3 vss {0.15f*wire*cfac}
Ccn4 cn4 vss {0.15f*wire*cfac}
.ends iqtrim
