* comparator: StrongARM latch with a 5-bit offset trim, an input short and a set-reset output
.subckt comparator inp inn t4 t3 t2 t1 t0 short sclk dec vdd vss

* Input short
Nshortbp shortb short vdd vdd pmos_slvt l=20n nfin=1  $ static, only drives the switch
Nshortbn shortb short vss vss nmos_slvt l=20n nfin=1  $ as the PMOS
Nshortn inp short inn vss nmos_lvt l=20n nfin=4  $ under 3 kohm against the 110 kohm of each RC
Nshortp inp shortb inn vdd pmos_lvt l=20n nfin=4  $ conducts at mid-rail with the NMOS

* Input low-pass
* The RC pair ripples by up to 8 mV peak to peak between its nodes at ff, and sclk has no fixed phase
* to the clock. 10 kohm into 3 fF and the pair's gates take that to under 5 mV at the gates. A longer
* time constant holds part of each decision's kickback into the next decision.
Rfilterp inp gatep {10k*rfac}
Rfiltern inn gaten {10k*rfac}
Cfilterp gatep vss {3f*cfac}
Cfiltern gaten vss {3f*cfac}

* Clock buffer, high to evaluate
Nclockbp sclkb sclk vdd vdd pmos_slvt l=20n nfin=2  $ small load on the logic's output
Nclockbn sclkb sclk vss vss nmos_slvt l=20n nfin=2  $ as the PMOS
Nclockp evaluate sclkb vdd vdd pmos_slvt l=20n nfin=6  $ drives the tail and the four resets, 16 fins
Nclockn evaluate sclkb vss vss nmos_slvt l=20n nfin=6  $ as the PMOS

* Tail
Ntail0 tail evaluate vss vss nmos_slvt l=20n nfin=2  $ 8 fins in all, so the pair sets the current
Ntail1 tail evaluate vss vss nmos_slvt l=20n nfin=2  $ finger 2 of 4
Ntail2 tail evaluate vss vss nmos_slvt l=20n nfin=2  $ finger 3 of 4
Ntail3 tail evaluate vss vss nmos_slvt l=20n nfin=2  $ finger 4 of 4

* Input pair, 32 fingers a side
* The fingers set most of the offset, which the trim must cover 3.5 times over at slow and cold,
* where its range is least.
Ninputp0 xp gatep tail vss nmos_lvt l=20n nfin=1  $ lvt at mid-rail, a trim range that moves little over the corners
Ninputp1 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 2 of 32
Ninputp2 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 3 of 32
Ninputp3 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 4 of 32
Ninputp4 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 5 of 32
Ninputp5 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 6 of 32
Ninputp6 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 7 of 32
Ninputp7 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 8 of 32
Ninputp8 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 9 of 32
Ninputp9 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 10 of 32
Ninputp10 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 11 of 32
Ninputp11 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 12 of 32
Ninputp12 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 13 of 32
Ninputp13 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 14 of 32
Ninputp14 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 15 of 32
Ninputp15 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 16 of 32
Ninputp16 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 17 of 32
Ninputp17 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 18 of 32
Ninputp18 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 19 of 32
Ninputp19 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 20 of 32
Ninputp20 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 21 of 32
Ninputp21 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 22 of 32
Ninputp22 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 23 of 32
Ninputp23 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 24 of 32
Ninputp24 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 25 of 32
Ninputp25 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 26 of 32
Ninputp26 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 27 of 32
Ninputp27 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 28 of 32
Ninputp28 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 29 of 32
Ninputp29 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 30 of 32
Ninputp30 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 31 of 32
Ninputp31 xp gatep tail vss nmos_lvt l=20n nfin=1  $ finger 32 of 32
Ninputn0 xn gaten tail vss nmos_lvt l=20n nfin=1  $ mirror of the p side
Ninputn1 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 2 of 32
Ninputn2 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 3 of 32
Ninputn3 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 4 of 32
Ninputn4 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 5 of 32
Ninputn5 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 6 of 32
Ninputn6 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 7 of 32
Ninputn7 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 8 of 32
Ninputn8 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 9 of 32
Ninputn9 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 10 of 32
Ninputn10 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 11 of 32
Ninputn11 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 12 of 32
Ninputn12 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 13 of 32
Ninputn13 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 14 of 32
Ninputn14 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 15 of 32
Ninputn15 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 16 of 32
Ninputn16 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 17 of 32
Ninputn17 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 18 of 32
Ninputn18 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 19 of 32
Ninputn19 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 20 of 32
Ninputn20 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 21 of 32
Ninputn21 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 22 of 32
Ninputn22 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 23 of 32
Ninputn23 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 24 of 32
Ninputn24 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 25 of 32
Ninputn25 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 26 of 32
Ninputn26 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 27 of 32
Ninputn27 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 28 of 32
Ninputn28 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 29 of 32
Ninputn29 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 30 of 32
Ninputn30 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 31 of 32
Ninputn31 xn gaten tail vss nmos_lvt l=20n nfin=1  $ finger 32 of 32

* Latch, om falls first when inp wins
Nlatchnp0 om op xp vss nmos_slvt l=20n nfin=1  $ 8 fingers a side keep its share of the offset under half the pair's
Nlatchnp1 om op xp vss nmos_slvt l=20n nfin=1  $ finger 2 of 8
Nlatchnp2 om op xp vss nmos_slvt l=20n nfin=1  $ finger 3 of 8
Nlatchnp3 om op xp vss nmos_slvt l=20n nfin=1  $ finger 4 of 8
Nlatchnp4 om op xp vss nmos_slvt l=20n nfin=1  $ finger 5 of 8
Nlatchnp5 om op xp vss nmos_slvt l=20n nfin=1  $ finger 6 of 8
Nlatchnp6 om op xp vss nmos_slvt l=20n nfin=1  $ finger 7 of 8
Nlatchnp7 om op xp vss nmos_slvt l=20n nfin=1  $ finger 8 of 8
Nlatchnn0 op om xn vss nmos_slvt l=20n nfin=1  $ mirror of the p side
Nlatchnn1 op om xn vss nmos_slvt l=20n nfin=1  $ finger 2 of 8
Nlatchnn2 op om xn vss nmos_slvt l=20n nfin=1  $ finger 3 of 8
Nlatchnn3 op om xn vss nmos_slvt l=20n nfin=1  $ finger 4 of 8
Nlatchnn4 op om xn vss nmos_slvt l=20n nfin=1  $ finger 5 of 8
Nlatchnn5 op om xn vss nmos_slvt l=20n nfin=1  $ finger 6 of 8
Nlatchnn6 op om xn vss nmos_slvt l=20n nfin=1  $ finger 7 of 8
Nlatchnn7 op om xn vss nmos_slvt l=20n nfin=1  $ finger 8 of 8
Nlatchpp0 om op vdd vdd pmos_slvt l=20n nfin=1  $ acts late in the decision, 6 fingers are enough
Nlatchpp1 om op vdd vdd pmos_slvt l=20n nfin=1  $ finger 2 of 6
Nlatchpp2 om op vdd vdd pmos_slvt l=20n nfin=1  $ finger 3 of 6
Nlatchpp3 om op vdd vdd pmos_slvt l=20n nfin=1  $ finger 4 of 6
Nlatchpp4 om op vdd vdd pmos_slvt l=20n nfin=1  $ finger 5 of 6
Nlatchpp5 om op vdd vdd pmos_slvt l=20n nfin=1  $ finger 6 of 6
Nlatchpn0 op om vdd vdd pmos_slvt l=20n nfin=1  $ mirror of the p side
Nlatchpn1 op om vdd vdd pmos_slvt l=20n nfin=1  $ finger 2 of 6
Nlatchpn2 op om vdd vdd pmos_slvt l=20n nfin=1  $ finger 3 of 6
Nlatchpn3 op om vdd vdd pmos_slvt l=20n nfin=1  $ finger 4 of 6
Nlatchpn4 op om vdd vdd pmos_slvt l=20n nfin=1  $ finger 5 of 6
Nlatchpn5 op om vdd vdd pmos_slvt l=20n nfin=1  $ finger 6 of 6

* Reset while sclk is low
Nresetom om evaluate vdd vdd pmos_slvt l=20n nfin=2  $ full reset within 100 ps at ss
Nresetop op evaluate vdd vdd pmos_slvt l=20n nfin=2  $ as om
Nresetxp xp evaluate vdd vdd pmos_slvt l=20n nfin=2  $ as om
Nresetxn xn evaluate vdd vdd pmos_slvt l=20n nfin=2  $ as om

* Trim code buffers
* cn is the inverted bit and cp the bit again. Each holds the channel charge of its banks while xp and
* xn fall, so its drive grows with the bank; a weaker buffer let the upper banks count for less.
Ncodenp4 cn4 t4 vdd vdd pmos_slvt l=20n nfin=16  $ for banks of 32 fins
Ncodenn4 cn4 t4 vss vss nmos_slvt l=20n nfin=16  $ as the PMOS
Ncodepp4 cp4 cn4 vdd vdd pmos_slvt l=20n nfin=16  $ for banks of 32 fins
Ncodepn4 cp4 cn4 vss vss nmos_slvt l=20n nfin=16  $ as the PMOS
Ncodenp3 cn3 t3 vdd vdd pmos_slvt l=20n nfin=8  $ for banks of 16 fins
Ncodenn3 cn3 t3 vss vss nmos_slvt l=20n nfin=8  $ as the PMOS
Ncodepp3 cp3 cn3 vdd vdd pmos_slvt l=20n nfin=8  $ for banks of 16 fins
Ncodepn3 cp3 cn3 vss vss nmos_slvt l=20n nfin=8  $ as the PMOS
Ncodenp2 cn2 t2 vdd vdd pmos_slvt l=20n nfin=4  $ for banks of 8 fins
Ncodenn2 cn2 t2 vss vss nmos_slvt l=20n nfin=4  $ as the PMOS
Ncodepp2 cp2 cn2 vdd vdd pmos_slvt l=20n nfin=4  $ for banks of 8 fins
Ncodepn2 cp2 cn2 vss vss nmos_slvt l=20n nfin=4  $ as the PMOS
Ncodenp1 cn1 t1 vdd vdd pmos_slvt l=20n nfin=2  $ for banks of 4 fins
Ncodenn1 cn1 t1 vss vss nmos_slvt l=20n nfin=2  $ as the PMOS
Ncodepp1 cp1 cn1 vdd vdd pmos_slvt l=20n nfin=2  $ for banks of 4 fins
Ncodepn1 cp1 cn1 vss vss nmos_slvt l=20n nfin=2  $ as the PMOS
Ncodenp0 cn0 t0 vdd vdd pmos_slvt l=20n nfin=1  $ for banks of 2 fins
Ncodenn0 cn0 t0 vss vss nmos_slvt l=20n nfin=1  $ as the PMOS
Ncodepp0 cp0 cn0 vdd vdd pmos_slvt l=20n nfin=1  $ for banks of 2 fins
Ncodepn0 cp0 cn0 vss vss nmos_slvt l=20n nfin=1  $ as the PMOS

* Trim banks
* A bank whose source and drain sit at 0 V holds a channel while its gate node is high and slows
* that node's fall. The xp banks follow the bit and the xn banks its complement, so a higher code
* takes capacitance off xp, puts it on xn and lowers the threshold.
Nbankp4 cp4 xp cp4 vss nmos_slvt l=20n nfin=32  $ slvt, whose channel charge moves least with temperature
Nbankn4 cn4 xn cn4 vss nmos_slvt l=20n nfin=32  $ mirror of the p side
Nbankp3 cp3 xp cp3 vss nmos_slvt l=20n nfin=16  $ binary weight
Nbankn3 cn3 xn cn3 vss nmos_slvt l=20n nfin=16  $ binary weight
Nbankp2 cp2 xp cp2 vss nmos_slvt l=20n nfin=8  $ binary weight
Nbankn2 cn2 xn cn2 vss nmos_slvt l=20n nfin=8  $ binary weight
Nbankp1 cp1 xp cp1 vss nmos_slvt l=20n nfin=4  $ binary weight
Nbankn1 cn1 xn cn1 vss nmos_slvt l=20n nfin=4  $ binary weight
Nbankp0 cp0 xp cp0 vss nmos_slvt l=20n nfin=2  $ binary weight
Nbankn0 cn0 xn cn0 vss nmos_slvt l=20n nfin=2  $ binary weight

* Set-reset latch
* The latch's input load depends on its state, and on om and op directly it biased each decision
* toward the one before by a few mV, so inverters stand between them.
Nbufmp sm om vdd vdd pmos_slvt l=20n nfin=1  $ light load on om
Nbufmn sm om vss vss nmos_slvt l=20n nfin=1  $ as the PMOS
Nbufpp sp op vdd vdd pmos_slvt l=20n nfin=1  $ light load on op
Nbufpn sp op vss vss nmos_slvt l=20n nfin=1  $ as the PMOS
Nqpa qmid sp vdd vdd pmos_slvt l=20n nfin=2  $ nor of sp and qb, stacked PMOS twice the NMOS
Nqpb q qb qmid vdd pmos_slvt l=20n nfin=2  $ stacked PMOS
Nqna q sp vss vss nmos_slvt l=20n nfin=1  $ pulls q low when op falls
Nqnb q qb vss vss nmos_slvt l=20n nfin=1  $ holds q low
Nqbpa qbmid sm vdd vdd pmos_slvt l=20n nfin=2  $ nor of sm and q, as the other side
Nqbpb qb q qbmid vdd pmos_slvt l=20n nfin=2  $ stacked PMOS
Nqbna qb sm vss vss nmos_slvt l=20n nfin=1  $ pulls qb low when om falls
Nqbnb qb q vss vss nmos_slvt l=20n nfin=1  $ holds qb low

* Output
Noutp dec qb vdd vdd pmos_slvt l=20n nfin=2  $ drives a synchroniser flop's input
Noutn dec qb vss vss nmos_slvt l=20n nfin=2  $ as the PMOS
Ndummyp decb q vdd vdd pmos_slvt l=20n nfin=2  $ same load on q as on qb
Ndummyn decb q vss vss nmos_slvt l=20n nfin=2  $ as the PMOS

* Local wiring
Cshortb shortb vss {0.15f*wire*cfac}
Cgatep gatep vss {0.15f*wire*cfac}
Cgaten gaten vss {0.15f*wire*cfac}
Csclkb sclkb vss {0.15f*wire*cfac}
Cevaluate evaluate vss {0.15f*wire*cfac}
Ctail tail vss {0.15f*wire*cfac}
Cxp xp vss {0.15f*wire*cfac}
Cxn xn vss {0.15f*wire*cfac}
Com om vss {0.15f*wire*cfac}
Cop op vss {0.15f*wire*cfac}
Ccn4 cn4 vss {0.15f*wire*cfac}
Ccn3 cn3 vss {0.15f*wire*cfac}
Ccn2 cn2 vss {0.15f*wire*cfac}
Ccn1 cn1 vss {0.15f*wire*cfac}
Ccn0 cn0 vss {0.15f*wire*cfac}
Ccp4 cp4 vss {0.15f*wire*cfac}
Ccp3 cp3 vss {0.15f*wire*cfac}
Ccp2 cp2 vss {0.15f*wire*cfac}
Ccp1 cp1 vss {0.15f*wire*cfac}
Ccp0 cp0 vss {0.15f*wire*cfac}
Csm sm vss {0.15f*wire*cfac}
Csp sp vss {0.15f*wire*cfac}
Cqmid qmid vss {0.15f*wire*cfac}
Cq q vss {0.15f*wire*cfac}
Cqbmid qbmid vss {0.15f*wire*cfac}
Cqb qb vss {0.15f*wire*cfac}
Cdec dec vss {0.15f*wire*cfac}
Cdecb decb vss {0.15f*wire*cfac}
.ends comparator
