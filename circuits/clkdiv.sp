* clkdiv: ripple divider from the quarter-rate clock to 3.125, 1.5625 and 0.78125 GHz
.subckt clkdiv ck rstn ck3g ck1g5 ck781 vdd vss

* reset, active high copy
Nrst_n rst rstn vss vss nmos_lvt l=20n nfin=1 $ minimum, three NOR inputs
Nrst_p rst rstn vdd vdd pmos_lvt l=20n nfin=1

* divide by 2, one inverter to the port to keep ck to ck3g short
Xdiv2 ck rstn rst qb2 vdd vss toggle
Nck3g_n ck3g qb2 vss vss nmos_slvt l=20n nfin=10 $ four mux2 clocks and the next toggle
Nck3g_p ck3g qb2 vdd vdd pmos_slvt l=20n nfin=10

* divide by 4
Xdiv4 ck3g rstn rst qb4 vdd vss toggle
Nb4a_n b4a qb4 vss vss nmos_lvt l=20n nfin=2 $ taper of about 3 into the 14-fin driver
Nb4a_p b4a qb4 vdd vdd pmos_lvt l=20n nfin=2
Nb4b_n b4b b4a vss vss nmos_lvt l=20n nfin=5
Nb4b_p b4b b4a vdd vdd pmos_lvt l=20n nfin=5
Nck1g5_n ck1g5 b4b vss vss nmos_lvt l=20n nfin=14 $ 16 register flops, eight mux2 clocks and the last toggle
Nck1g5_p ck1g5 b4b vdd vdd pmos_lvt l=20n nfin=14

* divide by 8
Xdiv8 ck1g5 rstn rst qb8 vdd vss toggle
Nck781_n ck781 qb8 vss vss nmos_lvt l=20n nfin=4 $ the logic's clock root
Nck781_p ck781 qb8 vdd vdd pmos_lvt l=20n nfin=4

* local wiring
Crst rst vss {0.15f*wire*cfac}
Cqb2 qb2 vss {0.15f*wire*cfac}
Cck3g ck3g vss {0.15f*wire*cfac}
Cqb4 qb4 vss {0.15f*wire*cfac}
Cb4a b4a vss {0.15f*wire*cfac}
Cb4b b4b vss {0.15f*wire*cfac}
Cck1g5 ck1g5 vss {0.15f*wire*cfac}
Cqb8 qb8 vss {0.15f*wire*cfac}
Cck781 ck781 vss {0.15f*wire*cfac}
.ends clkdiv
