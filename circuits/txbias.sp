* txbias: reference mirror for the driver's tail units and constant-swing bias for the mux tails

.subckt txbias iref vbn vbm vdd vss

* unit replica
* A copy of the tap pairs sits between the IREF node and the replica stack, RVT at nearly their
* current density and with its gate at vdd, the mux's high level. The replica's drain then sits where
* the pairs' source node sits at every corner, so the 50:70 ratio to the unit holds even where the
* stack nears the edge of saturation.
Ntapreplica iref vdd replica vss nmos_rvt l=20n nfin=8  $ 50 uA, as 70 uA in a pair's 11 fins a unit
Nreplicaupper replica iref replicamid vss nmos_lvt l=20n nfin=40  $ 40 of the unit's 56 fins, 50 of 70 uA
Nreplicalower replicamid iref vss vss nmos_lvt l=20n nfin=60  $ 60 of the unit's 84
Rfilter iref vbn {200*rfac}  $ small, since the hold capacitors on vbn filter it, so vbn refills quickly after a code change

* swing reference
* Half of IREF through a resistor of the mux loads' kind sets the single-ended swing that every mux
* copies, about 0.27 V at tt.
Rswing vdd swingref {10.8k*rfac}  $ a tenth over the former 0.245 V, for the off side with low resistors
Ncopyupper swingref vbn copymid vss nmos_lvt l=20n nfin=17  $ under half the replica, for its higher drain
Ncopylower copymid vbn vss vss nmos_lvt l=20n nfin=26

* mux slice replica
* One slice of a mux with its data and window switches held on, the same devices as a mux slice.
* With slow transistors and low resistors the mux tails need 1.5 times the ss current, and a plain
* mirror fell 14 % short there. The amplifier below sets vbm until this slice's load drops as much
* as the reference. The tail stays in saturation at that crossing too, so the loop keeps its gain.
Rsliceload vdd slicetop {10k*rfac}  $ one slice's share of a mux load
Nslicedata slicetop vdd slicesource vss nmos_slvt l=20n nfin=2  $ as a data switch, on
Nslicewindow slicesource vdd slicetail vss nmos_slvt l=20n nfin=4  $ as a window switch, open
Nslicetail slicetail slicegate vss vss nmos_rvt l=20n nfin=40  $ as one slice of a mux tail
* The loop closes through this 0 V source, where the driver bench's AC run breaks it.
Vloop tailref slicegate dc 0

* amplifier, 5 uA at tt
* A load drop short of the reference lifts slicetop, and with it tailref.
Nsenseslice amplifiermirror slicetop amplifiertail vss nmos_slvt l=20n nfin=4  $ SLVT, inputs sit at 0.38 to 0.47 V
Nsensereference tailref swingref amplifiertail vss nmos_slvt l=20n nfin=4  $ drives tailref from 0.28 to 0.35 V
Nmirrorin amplifiermirror amplifiermirror vdd vdd pmos_lvt l=20n nfin=4  $ amplifier load
Nmirrorout tailref amplifiermirror vdd vdd pmos_lvt l=20n nfin=4
Namplifierupper amplifiertail vbn amplifiermid vss nmos_lvt l=20n nfin=4  $ a unit's 56 over 84 fins scaled to 5 uA
Namplifierlower amplifiermid vbn vss vss nmos_lvt l=20n nfin=6
Rtailfilter tailref vbm {2k*rfac}

* local nets
Cwreplica replica vss {0.15f*wire*cfac}
Cwreplicamid replicamid vss {0.15f*wire*cfac}
Cwswingref swingref vss {0.15f*wire*cfac}
Cwcopymid copymid vss {0.15f*wire*cfac}
Cwslicetop slicetop vss {0.15f*wire*cfac}
Cwslicesource slicesource vss {0.15f*wire*cfac}
Cwslicetail slicetail vss {0.15f*wire*cfac}
Cwamplifiermirror amplifiermirror vss {0.15f*wire*cfac}
Cwamplifiertail amplifiertail vss {0.15f*wire*cfac}
Cwamplifiermid amplifiermid vss {0.15f*wire*cfac}
Cwtailref tailref vss {0.15f*wire*cfac}
Cwiref iref vss {0.15f*wire*cfac}
Cwvbn vbn vss {0.15f*wire*cfac}
Cwvbm vbm vss {0.15f*wire*cfac}
.ends txbias
