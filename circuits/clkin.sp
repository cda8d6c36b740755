* clkin: CMOS receivers for the bench's quadrature clocks
.subckt clkin ckip ckin ckqp ckqn i ib q qb vdd vss

* I true path
Nuip ui ckip vdd vdd pmos_slvt l=20n nfin=2  $ small input load on the 50 ohm source
Nuin ui ckip vss vss nmos_slvt l=20n nfin=2  $ same as the PMOS, balanced edges
Nip i ui vdd vdd pmos_slvt l=20n nfin=4  $ drives one dcc input, fan-out of about 3
Nin i ui vss vss nmos_slvt l=20n nfin=4  $ same as the PMOS

* I complement path
Nuibp uib ckin vdd vdd pmos_slvt l=20n nfin=2  $ mirror of the true path
Nuibn uib ckin vss vss nmos_slvt l=20n nfin=2  $ mirror of the true path
Nibp ib uib vdd vdd pmos_slvt l=20n nfin=4  $ mirror of the true path
Nibn ib uib vss vss nmos_slvt l=20n nfin=4  $ mirror of the true path

* I pair held complementary
Nkip uib ui vdd vdd pmos_slvt l=20n nfin=1  $ weak, a quarter of the first stage
Nkin uib ui vss vss nmos_slvt l=20n nfin=1  $ weak
Nkibp ui uib vdd vdd pmos_slvt l=20n nfin=1  $ weak
Nkibn ui uib vss vss nmos_slvt l=20n nfin=1  $ weak

* Q true path
Nuqp uq ckqp vdd vdd pmos_slvt l=20n nfin=2  $ as the I path
Nuqn uq ckqp vss vss nmos_slvt l=20n nfin=2  $ as the I path
Nqp q uq vdd vdd pmos_slvt l=20n nfin=4  $ as the I path
Nqn q uq vss vss nmos_slvt l=20n nfin=4  $ as the I path

* Q complement path
Nuqbp uqb ckqn vdd vdd pmos_slvt l=20n nfin=2  $ as the I path
Nuqbn uqb ckqn vss vss nmos_slvt l=20n nfin=2  $ as the I path
Nqbp qb uqb vdd vdd pmos_slvt l=20n nfin=4  $ as the I path
Nqbn qb uqb vss vss nmos_slvt l=20n nfin=4  $ as the I path

* Q pair held complementary
Nkqp uqb uq vdd vdd pmos_slvt l=20n nfin=1  $ weak
Nkqn uqb uq vss vss nmos_slvt l=20n nfin=1  $ weak
Nkqbp uq uqb vdd vdd pmos_slvt l=20n nfin=1  $ weak
Nkqbn uq uqb vss vss nmos_slvt l=20n nfin=1  $ weak

* Local wiring
Cui ui vss {0.15f*wire*cfac}
Cuib uib vss {0.15f*wire*cfac}
Cuq uq vss {0.15f*wire*cfac}
Cuqb uqb vss {0.15f*wire*cfac}
Ci i vss {0.15f*wire*cfac}
Cib ib vss {0.15f*wire*cfac}
Cq q vss {0.15f*wire*cfac}
Cqb qb vss {0.15f*wire*cfac}
.ends clkin
