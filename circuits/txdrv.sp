* txdrv: three-tap current-mode driver with a null pair and a 128-unit tail DAC

.subckt txdrv prep pren mainp mainn postp postn pre4 pre3 pre2 pre1 pre0
+ main7 main6 main5 main4 main3 main2 main1 main0 post5 post4 post3 post2 post1 post0
+ null5 null4 null3 null2 null1 null0 vbn txp txn vdd vss

* loads
Rloadp vdd txp {50*rfac}
Rloadn vdd txn {50*rfac}

* tap pairs, 11 fins a unit
* RVT keeps the off side under 4 % at ss with 0.45 Vppd on the gates. The width is set by slow
* transistors with low resistors, where every tail carries 1.5 times its ss current. There 11 fins
* a unit hold the source node near 0.17 V, which the unit stack needs, where 7 fins left 0.12 V.
Nmainp txn mainp smain vss nmos_rvt l=20n nfin=1408  $ 128 units of 11 fins
Nmainn txp mainn smain vss nmos_rvt l=20n nfin=1408
Nprep txp prep spre vss nmos_rvt l=20n nfin=176  $ 16 units, inverted
Npren txn pren spre vss nmos_rvt l=20n nfin=176
Npostp txp postp spost vss nmos_rvt l=20n nfin=528  $ 48 units, inverted
Npostn txn postn spost vss nmos_rvt l=20n nfin=528

* null pair
* Both gates sit at vdd, so its units split evenly between the loads. With null at 0 the pair still
* conducts from txp to txn and takes some of the swing, more the wider it is. The supply rejection at
* ss, though, improves with its width, which we take to be this bridge carrying a little more when vdd
* rises. At 9 fins a unit the off side at ss is under 2 % and the rejection at ss is -20.6 dB.
Nnullp txp vdd snull vss nmos_rvt l=20n nfin=216  $ 24 units a side, 9 fins a unit
Nnulln txn vdd snull vss nmos_rvt l=20n nfin=216

* tail DACs
* Each unit is a 56-fin LVT device over an 84-fin LVT device, both biased at vbn. At 1.25 uA a fin
* the upper device saturates with about 0.1 V even slow and hot, and the wider lower device, in
* triode, holds the node between them near 30 mV while it multiplies the upper device's output
* resistance. Bit k is the unit scaled by 2^k.
* The code switches the lower device's gate between vbn and vss, outside the current path. In the
* pre, main and post DACs the upper device's gate sits on vbn itself, which SLVT MOS capacitors beside
* the stacks hold, so the upper device shields the switched gate from the source node. With both gates
* behind the 2-fin switch, the gate-drain capacitance dragged them along with any supply ripple on the
* source node, which reached the output at -9 dB. The null DAC keeps both gates on its switches,
* because its current splits evenly between the loads and its ripple stays common mode.

* pre DAC
Nprehold vss vbn vss vss nmos_slvt l=20n nfin=95232  $ 3072 fins for each of its 31 units, about 0.15 pF a unit
Npreupper4 spre vbn premid4 vss nmos_lvt l=20n nfin=896  $ 16 units
Nprelower4 premid4 pregate4 vss vss nmos_lvt l=20n nfin=1344  $ 1.5 times the upper device, for a low middle node
Nprepass4 pregate4 pre4 vbn vss nmos_slvt l=20n nfin=2  $ only the lower gate to charge
Npreclear4 pregate4 prenot4 vss vss nmos_slvt l=20n nfin=2  $ as the pass switch
Npreinvertn4 prenot4 pre4 vss vss nmos_lvt l=20n nfin=1
Npreinvertp4 prenot4 pre4 vdd vdd pmos_lvt l=20n nfin=1
Npreupper3 spre vbn premid3 vss nmos_lvt l=20n nfin=448  $ 8 units
Nprelower3 premid3 pregate3 vss vss nmos_lvt l=20n nfin=672
Nprepass3 pregate3 pre3 vbn vss nmos_slvt l=20n nfin=2
Npreclear3 pregate3 prenot3 vss vss nmos_slvt l=20n nfin=2
Npreinvertn3 prenot3 pre3 vss vss nmos_lvt l=20n nfin=1
Npreinvertp3 prenot3 pre3 vdd vdd pmos_lvt l=20n nfin=1
Npreupper2 spre vbn premid2 vss nmos_lvt l=20n nfin=224  $ 4 units
Nprelower2 premid2 pregate2 vss vss nmos_lvt l=20n nfin=336
Nprepass2 pregate2 pre2 vbn vss nmos_slvt l=20n nfin=2
Npreclear2 pregate2 prenot2 vss vss nmos_slvt l=20n nfin=2
Npreinvertn2 prenot2 pre2 vss vss nmos_lvt l=20n nfin=1
Npreinvertp2 prenot2 pre2 vdd vdd pmos_lvt l=20n nfin=1
Npreupper1 spre vbn premid1 vss nmos_lvt l=20n nfin=112  $ 2 units
Nprelower1 premid1 pregate1 vss vss nmos_lvt l=20n nfin=168
Nprepass1 pregate1 pre1 vbn vss nmos_slvt l=20n nfin=2
Npreclear1 pregate1 prenot1 vss vss nmos_slvt l=20n nfin=2
Npreinvertn1 prenot1 pre1 vss vss nmos_lvt l=20n nfin=1
Npreinvertp1 prenot1 pre1 vdd vdd pmos_lvt l=20n nfin=1
Npreupper0 spre vbn premid0 vss nmos_lvt l=20n nfin=56  $ 1 unit
Nprelower0 premid0 pregate0 vss vss nmos_lvt l=20n nfin=84
Nprepass0 pregate0 pre0 vbn vss nmos_slvt l=20n nfin=2
Npreclear0 pregate0 prenot0 vss vss nmos_slvt l=20n nfin=2
Npreinvertn0 prenot0 pre0 vss vss nmos_lvt l=20n nfin=1
Npreinvertp0 prenot0 pre0 vdd vdd pmos_lvt l=20n nfin=1

* main DAC
Nmainhold vss vbn vss vss nmos_slvt l=20n nfin=783360  $ 3072 fins for each of its 255 units, about 0.15 pF a unit
Nmainupper7 smain vbn mainmid7 vss nmos_lvt l=20n nfin=7168  $ 128 units of 56 fins, 1.25 uA a fin
Nmainlower7 mainmid7 maingate7 vss vss nmos_lvt l=20n nfin=10752  $ 1.5 times the upper device, for a low middle node
Nmainpass7 maingate7 main7 vbn vss nmos_slvt l=20n nfin=2  $ only the lower gate to charge
Nmainclear7 maingate7 mainnot7 vss vss nmos_slvt l=20n nfin=2  $ as the pass switch
Nmaininvertn7 mainnot7 main7 vss vss nmos_lvt l=20n nfin=1
Nmaininvertp7 mainnot7 main7 vdd vdd pmos_lvt l=20n nfin=1
Nmainupper6 smain vbn mainmid6 vss nmos_lvt l=20n nfin=3584  $ 64 units
Nmainlower6 mainmid6 maingate6 vss vss nmos_lvt l=20n nfin=5376
Nmainpass6 maingate6 main6 vbn vss nmos_slvt l=20n nfin=2
Nmainclear6 maingate6 mainnot6 vss vss nmos_slvt l=20n nfin=2
Nmaininvertn6 mainnot6 main6 vss vss nmos_lvt l=20n nfin=1
Nmaininvertp6 mainnot6 main6 vdd vdd pmos_lvt l=20n nfin=1
Nmainupper5 smain vbn mainmid5 vss nmos_lvt l=20n nfin=1792  $ 32 units
Nmainlower5 mainmid5 maingate5 vss vss nmos_lvt l=20n nfin=2688
Nmainpass5 maingate5 main5 vbn vss nmos_slvt l=20n nfin=2
Nmainclear5 maingate5 mainnot5 vss vss nmos_slvt l=20n nfin=2
Nmaininvertn5 mainnot5 main5 vss vss nmos_lvt l=20n nfin=1
Nmaininvertp5 mainnot5 main5 vdd vdd pmos_lvt l=20n nfin=1
Nmainupper4 smain vbn mainmid4 vss nmos_lvt l=20n nfin=896  $ 16 units
Nmainlower4 mainmid4 maingate4 vss vss nmos_lvt l=20n nfin=1344
Nmainpass4 maingate4 main4 vbn vss nmos_slvt l=20n nfin=2
Nmainclear4 maingate4 mainnot4 vss vss nmos_slvt l=20n nfin=2
Nmaininvertn4 mainnot4 main4 vss vss nmos_lvt l=20n nfin=1
Nmaininvertp4 mainnot4 main4 vdd vdd pmos_lvt l=20n nfin=1
Nmainupper3 smain vbn mainmid3 vss nmos_lvt l=20n nfin=448  $ 8 units
Nmainlower3 mainmid3 maingate3 vss vss nmos_lvt l=20n nfin=672
Nmainpass3 maingate3 main3 vbn vss nmos_slvt l=20n nfin=2
Nmainclear3 maingate3 mainnot3 vss vss nmos_slvt l=20n nfin=2
Nmaininvertn3 mainnot3 main3 vss vss nmos_lvt l=20n nfin=1
Nmaininvertp3 mainnot3 main3 vdd vdd pmos_lvt l=20n nfin=1
Nmainupper2 smain vbn mainmid2 vss nmos_lvt l=20n nfin=224  $ 4 units
Nmainlower2 mainmid2 maingate2 vss vss nmos_lvt l=20n nfin=336
Nmainpass2 maingate2 main2 vbn vss nmos_slvt l=20n nfin=2
Nmainclear2 maingate2 mainnot2 vss vss nmos_slvt l=20n nfin=2
Nmaininvertn2 mainnot2 main2 vss vss nmos_lvt l=20n nfin=1
Nmaininvertp2 mainnot2 main2 vdd vdd pmos_lvt l=20n nfin=1
Nmainupper1 smain vbn mainmid1 vss nmos_lvt l=20n nfin=112  $ 2 units
Nmainlower1 mainmid1 maingate1 vss vss nmos_lvt l=20n nfin=168
Nmainpass1 maingate1 main1 vbn vss nmos_slvt l=20n nfin=2
Nmainclear1 maingate1 mainnot1 vss vss nmos_slvt l=20n nfin=2
Nmaininvertn1 mainnot1 main1 vss vss nmos_lvt l=20n nfin=1
Nmaininvertp1 mainnot1 main1 vdd vdd pmos_lvt l=20n nfin=1
Nmainupper0 smain vbn mainmid0 vss nmos_lvt l=20n nfin=56  $ 1 unit
Nmainlower0 mainmid0 maingate0 vss vss nmos_lvt l=20n nfin=84
Nmainpass0 maingate0 main0 vbn vss nmos_slvt l=20n nfin=2
Nmainclear0 maingate0 mainnot0 vss vss nmos_slvt l=20n nfin=2
Nmaininvertn0 mainnot0 main0 vss vss nmos_lvt l=20n nfin=1
Nmaininvertp0 mainnot0 main0 vdd vdd pmos_lvt l=20n nfin=1

* post DAC
Nposthold vss vbn vss vss nmos_slvt l=20n nfin=193536  $ 3072 fins for each of its 63 units, about 0.15 pF a unit
Npostupper5 spost vbn postmid5 vss nmos_lvt l=20n nfin=1792  $ 32 units
Npostlower5 postmid5 postgate5 vss vss nmos_lvt l=20n nfin=2688  $ 1.5 times the upper device, for a low middle node
Npostpass5 postgate5 post5 vbn vss nmos_slvt l=20n nfin=2  $ only the lower gate to charge
Npostclear5 postgate5 postnot5 vss vss nmos_slvt l=20n nfin=2  $ as the pass switch
Npostinvertn5 postnot5 post5 vss vss nmos_lvt l=20n nfin=1
Npostinvertp5 postnot5 post5 vdd vdd pmos_lvt l=20n nfin=1
Npostupper4 spost vbn postmid4 vss nmos_lvt l=20n nfin=896  $ 16 units
Npostlower4 postmid4 postgate4 vss vss nmos_lvt l=20n nfin=1344
Npostpass4 postgate4 post4 vbn vss nmos_slvt l=20n nfin=2
Npostclear4 postgate4 postnot4 vss vss nmos_slvt l=20n nfin=2
Npostinvertn4 postnot4 post4 vss vss nmos_lvt l=20n nfin=1
Npostinvertp4 postnot4 post4 vdd vdd pmos_lvt l=20n nfin=1
Npostupper3 spost vbn postmid3 vss nmos_lvt l=20n nfin=448  $ 8 units
Npostlower3 postmid3 postgate3 vss vss nmos_lvt l=20n nfin=672
Npostpass3 postgate3 post3 vbn vss nmos_slvt l=20n nfin=2
Npostclear3 postgate3 postnot3 vss vss nmos_slvt l=20n nfin=2
Npostinvertn3 postnot3 post3 vss vss nmos_lvt l=20n nfin=1
Npostinvertp3 postnot3 post3 vdd vdd pmos_lvt l=20n nfin=1
Npostupper2 spost vbn postmid2 vss nmos_lvt l=20n nfin=224  $ 4 units
Npostlower2 postmid2 postgate2 vss vss nmos_lvt l=20n nfin=336
Npostpass2 postgate2 post2 vbn vss nmos_slvt l=20n nfin=2
Npostclear2 postgate2 postnot2 vss vss nmos_slvt l=20n nfin=2
Npostinvertn2 postnot2 post2 vss vss nmos_lvt l=20n nfin=1
Npostinvertp2 postnot2 post2 vdd vdd pmos_lvt l=20n nfin=1
Npostupper1 spost vbn postmid1 vss nmos_lvt l=20n nfin=112  $ 2 units
Npostlower1 postmid1 postgate1 vss vss nmos_lvt l=20n nfin=168
Npostpass1 postgate1 post1 vbn vss nmos_slvt l=20n nfin=2
Npostclear1 postgate1 postnot1 vss vss nmos_slvt l=20n nfin=2
Npostinvertn1 postnot1 post1 vss vss nmos_lvt l=20n nfin=1
Npostinvertp1 postnot1 post1 vdd vdd pmos_lvt l=20n nfin=1
Npostupper0 spost vbn postmid0 vss nmos_lvt l=20n nfin=56  $ 1 unit
Npostlower0 postmid0 postgate0 vss vss nmos_lvt l=20n nfin=84
Npostpass0 postgate0 post0 vbn vss nmos_slvt l=20n nfin=2
Npostclear0 postgate0 postnot0 vss vss nmos_slvt l=20n nfin=2
Npostinvertn0 postnot0 post0 vss vss nmos_lvt l=20n nfin=1
Npostinvertp0 postnot0 post0 vdd vdd pmos_lvt l=20n nfin=1

* null DAC
Nnullupper5 snull nullgate5 nullmid5 vss nmos_lvt l=20n nfin=1792  $ 32 units
Nnulllower5 nullmid5 nullgate5 vss vss nmos_lvt l=20n nfin=2688  $ 1.5 times the upper device, for a low middle node
Nnullpass5 nullgate5 null5 vbn vss nmos_slvt l=20n nfin=2  $ both of its gates, which need no hold
Nnullclear5 nullgate5 nullnot5 vss vss nmos_slvt l=20n nfin=2  $ as the pass switch
Nnullinvertn5 nullnot5 null5 vss vss nmos_lvt l=20n nfin=1
Nnullinvertp5 nullnot5 null5 vdd vdd pmos_lvt l=20n nfin=1
Nnullupper4 snull nullgate4 nullmid4 vss nmos_lvt l=20n nfin=896  $ 16 units
Nnulllower4 nullmid4 nullgate4 vss vss nmos_lvt l=20n nfin=1344
Nnullpass4 nullgate4 null4 vbn vss nmos_slvt l=20n nfin=2
Nnullclear4 nullgate4 nullnot4 vss vss nmos_slvt l=20n nfin=2
Nnullinvertn4 nullnot4 null4 vss vss nmos_lvt l=20n nfin=1
Nnullinvertp4 nullnot4 null4 vdd vdd pmos_lvt l=20n nfin=1
Nnullupper3 snull nullgate3 nullmid3 vss nmos_lvt l=20n nfin=448  $ 8 units
Nnulllower3 nullmid3 nullgate3 vss vss nmos_lvt l=20n nfin=672
Nnullpass3 nullgate3 null3 vbn vss nmos_slvt l=20n nfin=2
Nnullclear3 nullgate3 nullnot3 vss vss nmos_slvt l=20n nfin=2
Nnullinvertn3 nullnot3 null3 vss vss nmos_lvt l=20n nfin=1
Nnullinvertp3 nullnot3 null3 vdd vdd pmos_lvt l=20n nfin=1
Nnullupper2 snull nullgate2 nullmid2 vss nmos_lvt l=20n nfin=224  $ 4 units
Nnulllower2 nullmid2 nullgate2 vss vss nmos_lvt l=20n nfin=336
Nnullpass2 nullgate2 null2 vbn vss nmos_slvt l=20n nfin=2
Nnullclear2 nullgate2 nullnot2 vss vss nmos_slvt l=20n nfin=2
Nnullinvertn2 nullnot2 null2 vss vss nmos_lvt l=20n nfin=1
Nnullinvertp2 nullnot2 null2 vdd vdd pmos_lvt l=20n nfin=1
Nnullupper1 snull nullgate1 nullmid1 vss nmos_lvt l=20n nfin=112  $ 2 units
Nnulllower1 nullmid1 nullgate1 vss vss nmos_lvt l=20n nfin=168
Nnullpass1 nullgate1 null1 vbn vss nmos_slvt l=20n nfin=2
Nnullclear1 nullgate1 nullnot1 vss vss nmos_slvt l=20n nfin=2
Nnullinvertn1 nullnot1 null1 vss vss nmos_lvt l=20n nfin=1
Nnullinvertp1 nullnot1 null1 vdd vdd pmos_lvt l=20n nfin=1
Nnullupper0 snull nullgate0 nullmid0 vss nmos_lvt l=20n nfin=56  $ 1 unit
Nnulllower0 nullmid0 nullgate0 vss vss nmos_lvt l=20n nfin=84
Nnullpass0 nullgate0 null0 vbn vss nmos_slvt l=20n nfin=2
Nnullclear0 nullgate0 nullnot0 vss vss nmos_slvt l=20n nfin=2
Nnullinvertn0 nullnot0 null0 vss vss nmos_lvt l=20n nfin=1
Nnullinvertp0 nullnot0 null0 vdd vdd pmos_lvt l=20n nfin=1

* local nets
Cwsmain smain vss {0.15f*wire*cfac}
Cwspre spre vss {0.15f*wire*cfac}
Cwspost spost vss {0.15f*wire*cfac}
Cwsnull snull vss {0.15f*wire*cfac}
Cwpregate4 pregate4 vss {0.15f*wire*cfac}
Cwpremid4 premid4 vss {0.15f*wire*cfac}
Cwprenot4 prenot4 vss {0.15f*wire*cfac}
Cwpregate3 pregate3 vss {0.15f*wire*cfac}
Cwpremid3 premid3 vss {0.15f*wire*cfac}
Cwprenot3 prenot3 vss {0.15f*wire*cfac}
Cwpregate2 pregate2 vss {0.15f*wire*cfac}
Cwpremid2 premid2 vss {0.15f*wire*cfac}
Cwprenot2 prenot2 vss {0.15f*wire*cfac}
Cwpregate1 pregate1 vss {0.15f*wire*cfac}
Cwpremid1 premid1 vss {0.15f*wire*cfac}
Cwprenot1 prenot1 vss {0.15f*wire*cfac}
Cwpregate0 pregate0 vss {0.15f*wire*cfac}
Cwpremid0 premid0 vss {0.15f*wire*cfac}
Cwprenot0 prenot0 vss {0.15f*wire*cfac}
Cwmaingate7 maingate7 vss {0.15f*wire*cfac}
Cwmainmid7 mainmid7 vss {0.15f*wire*cfac}
Cwmainnot7 mainnot7 vss {0.15f*wire*cfac}
Cwmaingate6 maingate6 vss {0.15f*wire*cfac}
Cwmainmid6 mainmid6 vss {0.15f*wire*cfac}
Cwmainnot6 mainnot6 vss {0.15f*wire*cfac}
Cwmaingate5 maingate5 vss {0.15f*wire*cfac}
Cwmainmid5 mainmid5 vss {0.15f*wire*cfac}
Cwmainnot5 mainnot5 vss {0.15f*wire*cfac}
Cwmaingate4 maingate4 vss {0.15f*wire*cfac}
Cwmainmid4 mainmid4 vss {0.15f*wire*cfac}
Cwmainnot4 mainnot4 vss {0.15f*wire*cfac}
Cwmaingate3 maingate3 vss {0.15f*wire*cfac}
Cwmainmid3 mainmid3 vss {0.15f*wire*cfac}
Cwmainnot3 mainnot3 vss {0.15f*wire*cfac}
Cwmaingate2 maingate2 vss {0.15f*wire*cfac}
Cwmainmid2 mainmid2 vss {0.15f*wire*cfac}
Cwmainnot2 mainnot2 vss {0.15f*wire*cfac}
Cwmaingate1 maingate1 vss {0.15f*wire*cfac}
Cwmainmid1 mainmid1 vss {0.15f*wire*cfac}
Cwmainnot1 mainnot1 vss {0.15f*wire*cfac}
Cwmaingate0 maingate0 vss {0.15f*wire*cfac}
Cwmainmid0 mainmid0 vss {0.15f*wire*cfac}
Cwmainnot0 mainnot0 vss {0.15f*wire*cfac}
Cwpostgate5 postgate5 vss {0.15f*wire*cfac}
Cwpostmid5 postmid5 vss {0.15f*wire*cfac}
Cwpostnot5 postnot5 vss {0.15f*wire*cfac}
Cwpostgate4 postgate4 vss {0.15f*wire*cfac}
Cwpostmid4 postmid4 vss {0.15f*wire*cfac}
Cwpostnot4 postnot4 vss {0.15f*wire*cfac}
Cwpostgate3 postgate3 vss {0.15f*wire*cfac}
Cwpostmid3 postmid3 vss {0.15f*wire*cfac}
Cwpostnot3 postnot3 vss {0.15f*wire*cfac}
Cwpostgate2 postgate2 vss {0.15f*wire*cfac}
Cwpostmid2 postmid2 vss {0.15f*wire*cfac}
Cwpostnot2 postnot2 vss {0.15f*wire*cfac}
Cwpostgate1 postgate1 vss {0.15f*wire*cfac}
Cwpostmid1 postmid1 vss {0.15f*wire*cfac}
Cwpostnot1 postnot1 vss {0.15f*wire*cfac}
Cwpostgate0 postgate0 vss {0.15f*wire*cfac}
Cwpostmid0 postmid0 vss {0.15f*wire*cfac}
Cwpostnot0 postnot0 vss {0.15f*wire*cfac}
Cwnullgate5 nullgate5 vss {0.15f*wire*cfac}
Cwnullmid5 nullmid5 vss {0.15f*wire*cfac}
Cwnullnot5 nullnot5 vss {0.15f*wire*cfac}
Cwnullgate4 nullgate4 vss {0.15f*wire*cfac}
Cwnullmid4 nullmid4 vss {0.15f*wire*cfac}
Cwnullnot4 nullnot4 vss {0.15f*wire*cfac}
Cwnullgate3 nullgate3 vss {0.15f*wire*cfac}
Cwnullmid3 nullmid3 vss {0.15f*wire*cfac}
Cwnullnot3 nullnot3 vss {0.15f*wire*cfac}
Cwnullgate2 nullgate2 vss {0.15f*wire*cfac}
Cwnullmid2 nullmid2 vss {0.15f*wire*cfac}
Cwnullnot2 nullnot2 vss {0.15f*wire*cfac}
Cwnullgate1 nullgate1 vss {0.15f*wire*cfac}
Cwnullmid1 nullmid1 vss {0.15f*wire*cfac}
Cwnullnot1 nullnot1 vss {0.15f*wire*cfac}
Cwnullgate0 nullgate0 vss {0.15f*wire*cfac}
Cwnullmid0 nullmid0 vss {0.15f*wire*cfac}
Cwnullnot0 nullnot0 vss {0.15f*wire*cfac}
.ends txdrv
