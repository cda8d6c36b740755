* toggle: divide-by-two flop with asynchronous reset, used by clkdiv
.subckt toggle ck rstn rst qb vdd vss

* local clock complement
Nckb_n ckb ck vss vss nmos_slvt l=20n nfin=2 $ one local inverter, the slave's pmos waits on it
Nckb_p ckb ck vdd vdd pmos_slvt l=20n nfin=2

* master, open while ck is low
Nmaster_n m ckb d vss nmos_slvt l=20n nfin=1 $ minimum, the loop has half a period to settle
Nmaster_p m ck d vdd pmos_slvt l=20n nfin=1
Nnand_p1 mb m vdd vdd pmos_slvt l=20n nfin=3 $ reset forces mb high, so the first edge after release sets q
Nnand_p2 mb rstn vdd vdd pmos_slvt l=20n nfin=3
Nnand_n1 mb m nand_n vss nmos_slvt l=20n nfin=4 $ wider for the two-high stack, mb falls fast enough to drive the slave
Nnand_n2 nand_n rstn vss vss nmos_slvt l=20n nfin=4

* master keeper, while ck is high
Nmaster_keep_p1 km_p mb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, holds m for half a period
Nmaster_keep_p2 m ckb km_p vdd pmos_lvt l=20n nfin=1
Nmaster_keep_n2 m ck km_n vss nmos_lvt l=20n nfin=1
Nmaster_keep_n1 km_n mb vss vss nmos_lvt l=20n nfin=1

* slave, open while ck is high
Nslave_n qb ck mb vss nmos_slvt l=20n nfin=4 $ the critical pass from ck to the divided clock
Nslave_p qb ckb mb vdd pmos_slvt l=20n nfin=4
Nnor_p1 nor_p qb vdd vdd pmos_lvt l=20n nfin=2 $ two in series to match the nmos pull-down
Nnor_p2 q rst nor_p vdd pmos_lvt l=20n nfin=2
Nnor_n1 q qb vss vss nmos_lvt l=20n nfin=1 $ minimum, q only feeds the keeper and d
Nnor_n2 q rst vss vss nmos_lvt l=20n nfin=1

* slave keeper, while ck is low
Nslave_keep_p1 ks_p q vdd vdd pmos_lvt l=20n nfin=1 $ minimum, holds qb while ck is low
Nslave_keep_p2 qb ck ks_p vdd pmos_lvt l=20n nfin=1
Nslave_keep_n2 qb ckb ks_n vss nmos_lvt l=20n nfin=1
Nslave_keep_n1 ks_n q vss vss nmos_lvt l=20n nfin=1

* next state
Nd_n d q vss vss nmos_lvt l=20n nfin=1 $ minimum, one transmission gate load
Nd_p d q vdd vdd pmos_lvt l=20n nfin=1

* local wiring
Cckb ckb vss {0.15f*wire*cfac}
Cm m vss {0.15f*wire*cfac}
Cmb mb vss {0.15f*wire*cfac}
Cnand_n nand_n vss {0.15f*wire*cfac}
Ckm_p km_p vss {0.15f*wire*cfac}
Ckm_n km_n vss {0.15f*wire*cfac}
Cqb qb vss {0.15f*wire*cfac}
Cnor_p nor_p vss {0.15f*wire*cfac}
Cq q vss {0.15f*wire*cfac}
Cks_p ks_p vss {0.15f*wire*cfac}
Cks_n ks_n vss {0.15f*wire*cfac}
Cd d vss {0.15f*wire*cfac}
.ends toggle
