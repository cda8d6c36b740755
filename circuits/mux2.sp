* mux2: 2:1 serialiser cell, y carries a while ck is high and b while ck is low
.subckt mux2 a b ck y vdd vss

* local clocks
Nckb_n ckb ck vss vss nmos_slvt l=20n nfin=3 $ also the select of the mux, so kept fast
Nckb_p ckb ck vdd vdd pmos_slvt l=20n nfin=3
Ncki_n cki ckb vss vss nmos_lvt l=20n nfin=1 $ minimum, only the latch and flop gates
Ncki_p cki ckb vdd vdd pmos_lvt l=20n nfin=1

* latch for a, open while ck is low and held through the high half
Nlatch_n la ckb a vss nmos_lvt l=20n nfin=1 $ minimum, 160 ps to pass a
Nlatch_p la cki a vdd pmos_lvt l=20n nfin=1
Nlatch_inv_n lab la vss vss nmos_lvt l=20n nfin=1 $ minimum, drives one mux branch
Nlatch_inv_p lab la vdd vdd pmos_lvt l=20n nfin=1
Nlatch_keep_p1 kl_p lab vdd vdd pmos_lvt l=20n nfin=1 $ minimum, holds la for half a period
Nlatch_keep_p2 la ckb kl_p vdd pmos_lvt l=20n nfin=1
Nlatch_keep_n2 la cki kl_n vss nmos_lvt l=20n nfin=1
Nlatch_keep_n1 kl_n lab vss vss nmos_lvt l=20n nfin=1

* flop for b, taken at the rising edge and shown through the low half
Nmaster_n m ckb b vss nmos_lvt l=20n nfin=1 $ minimum, the flop has a whole period of setup
Nmaster_p m cki b vdd pmos_lvt l=20n nfin=1
Nmaster_inv_n mb m vss vss nmos_lvt l=20n nfin=1 $ minimum, feeds the keeper only
Nmaster_inv_p mb m vdd vdd pmos_lvt l=20n nfin=1
Nmaster_keep_p1 km_p mb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, holds m for half a period
Nmaster_keep_p2 m ckb km_p vdd pmos_lvt l=20n nfin=1
Nmaster_keep_n2 m cki km_n vss nmos_lvt l=20n nfin=1
Nmaster_keep_n1 km_n mb vss vss nmos_lvt l=20n nfin=1
Nslave_p1 kv_p m vdd vdd pmos_lvt l=20n nfin=1 $ clocked inverter, so sl loads no latch node of the master
Nslave_p2 sl ckb kv_p vdd pmos_lvt l=20n nfin=1
Nslave_n2 sl cki kv_n vss nmos_lvt l=20n nfin=1
Nslave_n1 kv_n m vss vss nmos_lvt l=20n nfin=1
Nslave_inv_n slb sl vss vss nmos_lvt l=20n nfin=1 $ minimum, feeds the keeper only
Nslave_inv_p slb sl vdd vdd pmos_lvt l=20n nfin=1
Nslave_keep_p1 ks_p slb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, holds sl for half a period
Nslave_keep_p2 sl cki ks_p vdd pmos_lvt l=20n nfin=1
Nslave_keep_n2 sl ckb ks_n vss nmos_lvt l=20n nfin=1
Nslave_keep_n1 ks_n slb vss vss nmos_lvt l=20n nfin=1

* clocked mux, clock gates next to the output
Nsel_a_p1 ya_p lab vdd vdd pmos_slvt l=20n nfin=5 $ drives three retime inputs at the quarter rate
Nsel_a_p2 y ckb ya_p vdd pmos_slvt l=20n nfin=5
Nsel_a_n2 y ck ya_n vss nmos_slvt l=20n nfin=5
Nsel_a_n1 ya_n lab vss vss nmos_slvt l=20n nfin=5
Nsel_b_p1 yb_p sl vdd vdd pmos_slvt l=20n nfin=5 $ matches the a branch so both halves leave at the same time
Nsel_b_p2 y ck yb_p vdd pmos_slvt l=20n nfin=5
Nsel_b_n2 y ckb yb_n vss nmos_slvt l=20n nfin=5
Nsel_b_n1 yb_n sl vss vss nmos_slvt l=20n nfin=5

* local wiring
Cckb ckb vss {0.15f*wire*cfac}
Ccki cki vss {0.15f*wire*cfac}
Cla la vss {0.15f*wire*cfac}
Clab lab vss {0.15f*wire*cfac}
Ckl_p kl_p vss {0.15f*wire*cfac}
Ckl_n kl_n vss {0.15f*wire*cfac}
Cm m vss {0.15f*wire*cfac}
Cmb mb vss {0.15f*wire*cfac}
Ckm_p km_p vss {0.15f*wire*cfac}
Ckm_n km_n vss {0.15f*wire*cfac}
Ckv_p kv_p vss {0.15f*wire*cfac}
Ckv_n kv_n vss {0.15f*wire*cfac}
Csl sl vss {0.15f*wire*cfac}
Cslb slb vss {0.15f*wire*cfac}
Cks_p ks_p vss {0.15f*wire*cfac}
Cks_n ks_n vss {0.15f*wire*cfac}
Cya_p ya_p vss {0.15f*wire*cfac}
Cya_n ya_n vss {0.15f*wire*cfac}
Cyb_p yb_p vss {0.15f*wire*cfac}
Cyb_n yb_n vss {0.15f*wire*cfac}
Cy y vss {0.15f*wire*cfac}
.ends mux2
