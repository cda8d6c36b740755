* flop: master-slave D flop on complementary clocks, with true and complement outputs
.subckt flop d ck ckb q qb vdd vss params: drive=10

* master, open while ck is low
Nmaster_n a ckb d vss nmos_slvt l=20n nfin=2 $ two fins, the ser16 output drives three of these
Nmaster_p a ck d vdd pmos_slvt l=20n nfin=2
Nmaster_inv_n ab a vss vss nmos_slvt l=20n nfin=3 $ drives the gates of one slave half within the setup time
Nmaster_inv_p ab a vdd vdd pmos_slvt l=20n nfin=3

* master keeper, while ck is high
Nmaster_keep_p1 km_p ab vdd vdd pmos_lvt l=20n nfin=1 $ minimum, holds a while the slave is open
Nmaster_keep_p2 a ckb km_p vdd pmos_lvt l=20n nfin=1
Nmaster_keep_n2 a ck km_n vss nmos_lvt l=20n nfin=1
Nmaster_keep_n1 km_n ab vss vss nmos_lvt l=20n nfin=1

* slave, clocked inverters open while ck is high
* The master's nodes see only gates here. A transmission-gate slave let a large output stage flip the master at the clock edge.
Nslave_p1 kx_p ab vdd vdd pmos_slvt l=20n nfin={max(3, nint(drive/4))} $ scaled with the output buffer, sets the clock to output delay
Nslave_p2 x ckb kx_p vdd pmos_slvt l=20n nfin={max(3, nint(drive/4))}
Nslave_n2 x ck kx_n vss nmos_slvt l=20n nfin={max(3, nint(drive/4))}
Nslave_n1 kx_n ab vss vss nmos_slvt l=20n nfin={max(3, nint(drive/4))}
Nslave_bar_p1 kxb_p a vdd vdd pmos_slvt l=20n nfin={max(3, nint(drive/4))}
Nslave_bar_p2 xb ckb kxb_p vdd pmos_slvt l=20n nfin={max(3, nint(drive/4))}
Nslave_bar_n2 xb ck kxb_n vss nmos_slvt l=20n nfin={max(3, nint(drive/4))}
Nslave_bar_n1 kxb_n a vss vss nmos_slvt l=20n nfin={max(3, nint(drive/4))}

* slave keepers, while ck is low
Nkeep_x_p1 hx_p xb vdd vdd pmos_lvt l=20n nfin=1 $ minimum, holds x for half a period
Nkeep_x_p2 x ck hx_p vdd pmos_lvt l=20n nfin=1
Nkeep_x_n2 x ckb hx_n vss nmos_lvt l=20n nfin=1
Nkeep_x_n1 hx_n xb vss vss nmos_lvt l=20n nfin=1
Nkeep_xb_p1 hxb_p x vdd vdd pmos_lvt l=20n nfin=1 $ minimum, holds xb for half a period
Nkeep_xb_p2 xb ck hxb_p vdd pmos_lvt l=20n nfin=1
Nkeep_xb_n2 xb ckb hxb_n vss nmos_lvt l=20n nfin=1
Nkeep_xb_n1 hxb_n x vss vss nmos_lvt l=20n nfin=1

* outputs, a tapered buffer each, sized by the caller for its cmlmux4 input
Nq_pre_n qn x vss vss nmos_slvt l=20n nfin={max(2, nint(drive/3))} $ a third of the output stage
Nq_pre_p qn x vdd vdd pmos_slvt l=20n nfin={max(2, nint(drive/3))}
Nq_n q qn vss vss nmos_slvt l=20n nfin={drive} $ drive set per instance, see retime
Nq_p q qn vdd vdd pmos_slvt l=20n nfin={nint(1.3*drive)} $ pmos 30 % wider so the rising edge settles as fast as the falling one
Nqb_pre_n qbn xb vss vss nmos_slvt l=20n nfin={max(2, nint(drive/3))} $ as for q
Nqb_pre_p qbn xb vdd vdd pmos_slvt l=20n nfin={max(2, nint(drive/3))}
Nqb_n qb qbn vss vss nmos_slvt l=20n nfin={drive} $ as for q
Nqb_p qb qbn vdd vdd pmos_slvt l=20n nfin={nint(1.3*drive)}

* local wiring
Ca a vss {0.15f*wire*cfac}
Cab ab vss {0.15f*wire*cfac}
Ckm_p km_p vss {0.15f*wire*cfac}
Ckm_n km_n vss {0.15f*wire*cfac}
Ckx_p kx_p vss {0.15f*wire*cfac}
Ckx_n kx_n vss {0.15f*wire*cfac}
Ckxb_p kxb_p vss {0.15f*wire*cfac}
Ckxb_n kxb_n vss {0.15f*wire*cfac}
Cx x vss {0.15f*wire*cfac}
Cxb xb vss {0.15f*wire*cfac}
Chx_p hx_p vss {0.15f*wire*cfac}
Chx_n hx_n vss {0.15f*wire*cfac}
Chxb_p hxb_p vss {0.15f*wire*cfac}
Chxb_n hxb_n vss {0.15f*wire*cfac}
Cqn qn vss {0.15f*wire*cfac}
Cqbn qbn vss {0.15f*wire*cfac}
Cq q vss {0.15f*wire*cfac}
Cqb qb vss {0.15f*wire*cfac}
.ends flop
