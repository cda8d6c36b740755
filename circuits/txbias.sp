* txbias: reference mirror for the driver's tail units and the mux tails

.subckt txbias iref vbn vbm vdd vss

* unit replica
* The resistor drops the replica's drain about 0.17 V below its gate, near the source node of the
* tap pairs, so the 1:1.4 ratio to the 70 uA unit holds despite the short channel's output
* conductance. IREF scales as 1/rfac, so the drop stays put over the corners.
Rshift iref replica {3.4k*rfac}
Nreplicaupper replica iref replicamid vss nmos_lvt l=20n nfin=20  $ 20 of the unit's 28 fins, 50 of 70 uA
Nreplicalower replicamid iref vss vss nmos_lvt l=20n nfin=20
Rfilter iref vbn {2k*rfac}

* copy for the mux tails, 25 uA
Ncopyupper mirror vbn copymid vss nmos_lvt l=20n nfin=9  $ half the replica, less one fin for its higher drain
Ncopylower copymid vbn vss vss nmos_lvt l=20n nfin=9
Nmirrorin mirror mirror vdd vdd pmos_lvt l=20n nfin=6  $ 1:1 mirror, 25 uA
Nmirrorout tailref mirror vdd vdd pmos_lvt l=20n nfin=6

* mux tail reference, 10 fins at 25 uA like one slice of a mux tail
Rtailshift tailref tailreplica {6.8k*rfac}
Ntailreplica tailreplica tailref vss vss nmos_lvt l=20n nfin=10
Rtailfilter tailref vbm {2k*rfac}

* local nets
Cwreplica replica vss {0.15f*wire*cfac}
Cwreplicamid replicamid vss {0.15f*wire*cfac}
Cwmirror mirror vss {0.15f*wire*cfac}
Cwcopymid copymid vss {0.15f*wire*cfac}
Cwtailref tailref vss {0.15f*wire*cfac}
Cwtailreplica tailreplica vss {0.15f*wire*cfac}
Cwiref iref vss {0.15f*wire*cfac}
Cwvbn vbn vss {0.15f*wire*cfac}
Cwvbm vbm vss {0.15f*wire*cfac}
.ends txbias
