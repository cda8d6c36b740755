* txdrv: three-tap current-mode driver with a null pair and a 128-unit tail DAC

.subckt txdrv prep pren mainp mainn postp postn pre4 pre3 pre2 pre1 pre0
+ main7 main6 main5 main4 main3 main2 main1 main0 post5 post4 post3 post2 post1 post0
+ null5 null4 null3 null2 null1 null0 vbn txp txn vdd vss

* loads
Rloadp vdd txp {50*rfac}
Rloadn vdd txn {50*rfac}

* tap pairs, 7 fins a unit
* RVT keeps the off side under 4 % at ss with 0.45 Vppd on the gates, and 7 fins a unit hold
* the source node near 0.17 V there, above the unit cell's saturation voltage.
Nmainp txn mainp smain vss nmos_rvt l=20n nfin=896  $ 128 units
Nmainn txp mainn smain vss nmos_rvt l=20n nfin=896
Nprep txp prep spre vss nmos_rvt l=20n nfin=112  $ 16 units, inverted
Npren txn pren spre vss nmos_rvt l=20n nfin=112
Npostp txp postp spost vss nmos_rvt l=20n nfin=336  $ 48 units, inverted
Npostn txn postn spost vss nmos_rvt l=20n nfin=336

* null pair
* Both gates sit at vdd, so its units split evenly between the loads.
Nnullp txp vdd snull vss nmos_rvt l=20n nfin=168  $ 24 units a side
Nnulln txn vdd snull vss nmos_rvt l=20n nfin=168

* tail DACs
* Each unit is a stack of two 28-fin LVT devices, twice the channel length of one device, for a
* better output resistance at about 2.5 uA a fin, so the source node can sit near 0.18 V at ss.
* The code switches the stack's gate between vbn and vss rather than sitting in the current path,
* which leaves the whole source node to the stack. Bit k is the unit scaled by 2^k.

* pre DAC
Npreupper4 spre pregate4 premid4 vss nmos_lvt l=20n nfin=448  $ 16 units
Nprelower4 premid4 pregate4 vss vss nmos_lvt l=20n nfin=448
Nprepass4 pregate4 pre4 vbn vss nmos_slvt l=20n nfin=2
Npreclear4 pregate4 prenot4 vss vss nmos_slvt l=20n nfin=2
Npreinvertn4 prenot4 pre4 vss vss nmos_lvt l=20n nfin=1
Npreinvertp4 prenot4 pre4 vdd vdd pmos_lvt l=20n nfin=1
Npreupper3 spre pregate3 premid3 vss nmos_lvt l=20n nfin=224  $ 8 units
Nprelower3 premid3 pregate3 vss vss nmos_lvt l=20n nfin=224
Nprepass3 pregate3 pre3 vbn vss nmos_slvt l=20n nfin=2
Npreclear3 pregate3 prenot3 vss vss nmos_slvt l=20n nfin=2
Npreinvertn3 prenot3 pre3 vss vss nmos_lvt l=20n nfin=1
Npreinvertp3 prenot3 pre3 vdd vdd pmos_lvt l=20n nfin=1
Npreupper2 spre pregate2 premid2 vss nmos_lvt l=20n nfin=112  $ 4 units
Nprelower2 premid2 pregate2 vss vss nmos_lvt l=20n nfin=112
Nprepass2 pregate2 pre2 vbn vss nmos_slvt l=20n nfin=2
Npreclear2 pregate2 prenot2 vss vss nmos_slvt l=20n nfin=2
Npreinvertn2 prenot2 pre2 vss vss nmos_lvt l=20n nfin=1
Npreinvertp2 prenot2 pre2 vdd vdd pmos_lvt l=20n nfin=1
Npreupper1 spre pregate1 premid1 vss nmos_lvt l=20n nfin=56  $ 2 units
Nprelower1 premid1 pregate1 vss vss nmos_lvt l=20n nfin=56
Nprepass1 pregate1 pre1 vbn vss nmos_slvt l=20n nfin=2
Npreclear1 pregate1 prenot1 vss vss nmos_slvt l=20n nfin=2
Npreinvertn1 prenot1 pre1 vss vss nmos_lvt l=20n nfin=1
Npreinvertp1 prenot1 pre1 vdd vdd pmos_lvt l=20n nfin=1
Npreupper0 spre pregate0 premid0 vss nmos_lvt l=20n nfin=28  $ 1 unit
Nprelower0 premid0 pregate0 vss vss nmos_lvt l=20n nfin=28
Nprepass0 pregate0 pre0 vbn vss nmos_slvt l=20n nfin=2
Npreclear0 pregate0 prenot0 vss vss nmos_slvt l=20n nfin=2
Npreinvertn0 prenot0 pre0 vss vss nmos_lvt l=20n nfin=1
Npreinvertp0 prenot0 pre0 vdd vdd pmos_lvt l=20n nfin=1

* main DAC
Nmainupper7 smain maingate7 mainmid7 vss nmos_lvt l=20n nfin=3584  $ 128 units
Nmainlower7 mainmid7 maingate7 vss vss nmos_lvt l=20n nfin=3584
Nmainpass7 maingate7 main7 vbn vss nmos_slvt l=20n nfin=2
Nmainclear7 maingate7 mainnot7 vss vss nmos_slvt l=20n nfin=2
Nmaininvertn7 mainnot7 main7 vss vss nmos_lvt l=20n nfin=1
Nmaininvertp7 mainnot7 main7 vdd vdd pmos_lvt l=20n nfin=1
Nmainupper6 smain maingate6 mainmid6 vss nmos_lvt l=20n nfin=1792  $ 64 units
Nmainlower6 mainmid6 maingate6 vss vss nmos_lvt l=20n nfin=1792
Nmainpass6 maingate6 main6 vbn vss nmos_slvt l=20n nfin=2
Nmainclear6 maingate6 mainnot6 vss vss nmos_slvt l=20n nfin=2
Nmaininvertn6 mainnot6 main6 vss vss nmos_lvt l=20n nfin=1
Nmaininvertp6 mainnot6 main6 vdd vdd pmos_lvt l=20n nfin=1
Nmainupper5 smain maingate5 mainmid5 vss nmos_lvt l=20n nfin=896  $ 32 units
Nmainlower5 mainmid5 maingate5 vss vss nmos_lvt l=20n nfin=896
Nmainpass5 maingate5 main5 vbn vss nmos_slvt l=20n nfin=2
Nmainclear5 maingate5 mainnot5 vss vss nmos_slvt l=20n nfin=2
Nmaininvertn5 mainnot5 main5 vss vss nmos_lvt l=20n nfin=1
Nmaininvertp5 mainnot5 main5 vdd vdd pmos_lvt l=20n nfin=1
Nmainupper4 smain maingate4 mainmid4 vss nmos_lvt l=20n nfin=448  $ 16 units
Nmainlower4 mainmid4 maingate4 vss vss nmos_lvt l=20n nfin=448
Nmainpass4 maingate4 main4 vbn vss nmos_slvt l=20n nfin=2
Nmainclear4 maingate4 mainnot4 vss vss nmos_slvt l=20n nfin=2
Nmaininvertn4 mainnot4 main4 vss vss nmos_lvt l=20n nfin=1
Nmaininvertp4 mainnot4 main4 vdd vdd pmos_lvt l=20n nfin=1
Nmainupper3 smain maingate3 mainmid3 vss nmos_lvt l=20n nfin=224  $ 8 units
Nmainlower3 mainmid3 maingate3 vss vss nmos_lvt l=20n nfin=224
Nmainpass3 maingate3 main3 vbn vss nmos_slvt l=20n nfin=2
Nmainclear3 maingate3 mainnot3 vss vss nmos_slvt l=20n nfin=2
Nmaininvertn3 mainnot3 main3 vss vss nmos_lvt l=20n nfin=1
Nmaininvertp3 mainnot3 main3 vdd vdd pmos_lvt l=20n nfin=1
Nmainupper2 smain maingate2 mainmid2 vss nmos_lvt l=20n nfin=112  $ 4 units
Nmainlower2 mainmid2 maingate2 vss vss nmos_lvt l=20n nfin=112
Nmainpass2 maingate2 main2 vbn vss nmos_slvt l=20n nfin=2
Nmainclear2 maingate2 mainnot2 vss vss nmos_slvt l=20n nfin=2
Nmaininvertn2 mainnot2 main2 vss vss nmos_lvt l=20n nfin=1
Nmaininvertp2 mainnot2 main2 vdd vdd pmos_lvt l=20n nfin=1
Nmainupper1 smain maingate1 mainmid1 vss nmos_lvt l=20n nfin=56  $ 2 units
Nmainlower1 mainmid1 maingate1 vss vss nmos_lvt l=20n nfin=56
Nmainpass1 maingate1 main1 vbn vss nmos_slvt l=20n nfin=2
Nmainclear1 maingate1 mainnot1 vss vss nmos_slvt l=20n nfin=2
Nmaininvertn1 mainnot1 main1 vss vss nmos_lvt l=20n nfin=1
Nmaininvertp1 mainnot1 main1 vdd vdd pmos_lvt l=20n nfin=1
Nmainupper0 smain maingate0 mainmid0 vss nmos_lvt l=20n nfin=28  $ 1 unit
Nmainlower0 mainmid0 maingate0 vss vss nmos_lvt l=20n nfin=28
Nmainpass0 maingate0 main0 vbn vss nmos_slvt l=20n nfin=2
Nmainclear0 maingate0 mainnot0 vss vss nmos_slvt l=20n nfin=2
Nmaininvertn0 mainnot0 main0 vss vss nmos_lvt l=20n nfin=1
Nmaininvertp0 mainnot0 main0 vdd vdd pmos_lvt l=20n nfin=1

* post DAC
Npostupper5 spost postgate5 postmid5 vss nmos_lvt l=20n nfin=896  $ 32 units
Npostlower5 postmid5 postgate5 vss vss nmos_lvt l=20n nfin=896
Npostpass5 postgate5 post5 vbn vss nmos_slvt l=20n nfin=2
Npostclear5 postgate5 postnot5 vss vss nmos_slvt l=20n nfin=2
Npostinvertn5 postnot5 post5 vss vss nmos_lvt l=20n nfin=1
Npostinvertp5 postnot5 post5 vdd vdd pmos_lvt l=20n nfin=1
Npostupper4 spost postgate4 postmid4 vss nmos_lvt l=20n nfin=448  $ 16 units
Npostlower4 postmid4 postgate4 vss vss nmos_lvt l=20n nfin=448
Npostpass4 postgate4 post4 vbn vss nmos_slvt l=20n nfin=2
Npostclear4 postgate4 postnot4 vss vss nmos_slvt l=20n nfin=2
Npostinvertn4 postnot4 post4 vss vss nmos_lvt l=20n nfin=1
Npostinvertp4 postnot4 post4 vdd vdd pmos_lvt l=20n nfin=1
Npostupper3 spost postgate3 postmid3 vss nmos_lvt l=20n nfin=224  $ 8 units
Npostlower3 postmid3 postgate3 vss vss nmos_lvt l=20n nfin=224
Npostpass3 postgate3 post3 vbn vss nmos_slvt l=20n nfin=2
Npostclear3 postgate3 postnot3 vss vss nmos_slvt l=20n nfin=2
Npostinvertn3 postnot3 post3 vss vss nmos_lvt l=20n nfin=1
Npostinvertp3 postnot3 post3 vdd vdd pmos_lvt l=20n nfin=1
Npostupper2 spost postgate2 postmid2 vss nmos_lvt l=20n nfin=112  $ 4 units
Npostlower2 postmid2 postgate2 vss vss nmos_lvt l=20n nfin=112
Npostpass2 postgate2 post2 vbn vss nmos_slvt l=20n nfin=2
Npostclear2 postgate2 postnot2 vss vss nmos_slvt l=20n nfin=2
Npostinvertn2 postnot2 post2 vss vss nmos_lvt l=20n nfin=1
Npostinvertp2 postnot2 post2 vdd vdd pmos_lvt l=20n nfin=1
Npostupper1 spost postgate1 postmid1 vss nmos_lvt l=20n nfin=56  $ 2 units
Npostlower1 postmid1 postgate1 vss vss nmos_lvt l=20n nfin=56
Npostpass1 postgate1 post1 vbn vss nmos_slvt l=20n nfin=2
Npostclear1 postgate1 postnot1 vss vss nmos_slvt l=20n nfin=2
Npostinvertn1 postnot1 post1 vss vss nmos_lvt l=20n nfin=1
Npostinvertp1 postnot1 post1 vdd vdd pmos_lvt l=20n nfin=1
Npostupper0 spost postgate0 postmid0 vss nmos_lvt l=20n nfin=28  $ 1 unit
Npostlower0 postmid0 postgate0 vss vss nmos_lvt l=20n nfin=28
Npostpass0 postgate0 post0 vbn vss nmos_slvt l=20n nfin=2
Npostclear0 postgate0 postnot0 vss vss nmos_slvt l=20n nfin=2
Npostinvertn0 postnot0 post0 vss vss nmos_lvt l=20n nfin=1
Npostinvertp0 postnot0 post0 vdd vdd pmos_lvt l=20n nfin=1

* null DAC
Nnullupper5 snull nullgate5 nullmid5 vss nmos_lvt l=20n nfin=896  $ 32 units
Nnulllower5 nullmid5 nullgate5 vss vss nmos_lvt l=20n nfin=896
Nnullpass5 nullgate5 null5 vbn vss nmos_slvt l=20n nfin=2
Nnullclear5 nullgate5 nullnot5 vss vss nmos_slvt l=20n nfin=2
Nnullinvertn5 nullnot5 null5 vss vss nmos_lvt l=20n nfin=1
Nnullinvertp5 nullnot5 null5 vdd vdd pmos_lvt l=20n nfin=1
Nnullupper4 snull nullgate4 nullmid4 vss nmos_lvt l=20n nfin=448  $ 16 units
Nnulllower4 nullmid4 nullgate4 vss vss nmos_lvt l=20n nfin=448
Nnullpass4 nullgate4 null4 vbn vss nmos_slvt l=20n nfin=2
Nnullclear4 nullgate4 nullnot4 vss vss nmos_slvt l=20n nfin=2
Nnullinvertn4 nullnot4 null4 vss vss nmos_lvt l=20n nfin=1
Nnullinvertp4 nullnot4 null4 vdd vdd pmos_lvt l=20n nfin=1
Nnullupper3 snull nullgate3 nullmid3 vss nmos_lvt l=20n nfin=224  $ 8 units
Nnulllower3 nullmid3 nullgate3 vss vss nmos_lvt l=20n nfin=224
Nnullpass3 nullgate3 null3 vbn vss nmos_slvt l=20n nfin=2
Nnullclear3 nullgate3 nullnot3 vss vss nmos_slvt l=20n nfin=2
Nnullinvertn3 nullnot3 null3 vss vss nmos_lvt l=20n nfin=1
Nnullinvertp3 nullnot3 null3 vdd vdd pmos_lvt l=20n nfin=1
Nnullupper2 snull nullgate2 nullmid2 vss nmos_lvt l=20n nfin=112  $ 4 units
Nnulllower2 nullmid2 nullgate2 vss vss nmos_lvt l=20n nfin=112
Nnullpass2 nullgate2 null2 vbn vss nmos_slvt l=20n nfin=2
Nnullclear2 nullgate2 nullnot2 vss vss nmos_slvt l=20n nfin=2
Nnullinvertn2 nullnot2 null2 vss vss nmos_lvt l=20n nfin=1
Nnullinvertp2 nullnot2 null2 vdd vdd pmos_lvt l=20n nfin=1
Nnullupper1 snull nullgate1 nullmid1 vss nmos_lvt l=20n nfin=56  $ 2 units
Nnulllower1 nullmid1 nullgate1 vss vss nmos_lvt l=20n nfin=56
Nnullpass1 nullgate1 null1 vbn vss nmos_slvt l=20n nfin=2
Nnullclear1 nullgate1 nullnot1 vss vss nmos_slvt l=20n nfin=2
Nnullinvertn1 nullnot1 null1 vss vss nmos_lvt l=20n nfin=1
Nnullinvertp1 nullnot1 null1 vdd vdd pmos_lvt l=20n nfin=1
Nnullupper0 snull nullgate0 nullmid0 vss nmos_lvt l=20n nfin=28  $ 1 unit
Nnulllower0 nullmid0 nullgate0 vss vss nmos_lvt l=20n nfin=28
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
