* dcc: duty-cycle corrector with two edge-delay cores and a set-reset output
.subckt dcc in c5 c4 c3 c2 c1 c0 out outb vdd vss

* Code buffers. cn is the inverted bit and cp the bit again. They carry the varactor
* channel charge, so their drive grows with the bank that each bit switches.
Ncn5p cn5 c5 vdd vdd pmos_slvt l=20n nfin=8  $ for banks of 32 fins
Ncn5n cn5 c5 vss vss nmos_slvt l=20n nfin=8  $ as the PMOS
Ncp5p cp5 cn5 vdd vdd pmos_slvt l=20n nfin=8  $ for banks of 32 fins
Ncp5n cp5 cn5 vss vss nmos_slvt l=20n nfin=8  $ as the PMOS
Ncn4p cn4 c4 vdd vdd pmos_slvt l=20n nfin=4  $ for banks of 16 fins
Ncn4n cn4 c4 vss vss nmos_slvt l=20n nfin=4  $ as the PMOS
Ncp4p cp4 cn4 vdd vdd pmos_slvt l=20n nfin=4  $ for banks of 16 fins
Ncp4n cp4 cn4 vss vss nmos_slvt l=20n nfin=4  $ as the PMOS
Ncn3p cn3 c3 vdd vdd pmos_slvt l=20n nfin=2  $ for banks of 8 fins
Ncn3n cn3 c3 vss vss nmos_slvt l=20n nfin=2  $ as the PMOS
Ncp3p cp3 cn3 vdd vdd pmos_slvt l=20n nfin=2  $ for banks of 8 fins
Ncp3n cp3 cn3 vss vss nmos_slvt l=20n nfin=2  $ as the PMOS
Ncn2p cn2 c2 vdd vdd pmos_slvt l=20n nfin=1  $ for banks of 4 fins
Ncn2n cn2 c2 vss vss nmos_slvt l=20n nfin=1  $ as the PMOS
Ncp2p cp2 cn2 vdd vdd pmos_slvt l=20n nfin=1  $ for banks of 4 fins
Ncp2n cp2 cn2 vss vss nmos_slvt l=20n nfin=1  $ as the PMOS
Ncn1p cn1 c1 vdd vdd pmos_slvt l=20n nfin=1  $ for banks of 2 fins
Ncn1n cn1 c1 vss vss nmos_slvt l=20n nfin=1  $ as the PMOS
Ncp1p cp1 cn1 vdd vdd pmos_slvt l=20n nfin=1  $ for banks of 2 fins
Ncp1n cp1 cn1 vss vss nmos_slvt l=20n nfin=1  $ as the PMOS
Ncn0p cn0 c0 vdd vdd pmos_slvt l=20n nfin=1  $ for banks of 1 fin
Ncn0n cn0 c0 vss vss nmos_slvt l=20n nfin=1  $ as the PMOS
Ncp0p cp0 cn0 vdd vdd pmos_slvt l=20n nfin=1  $ for banks of 1 fin
Ncp0n cp0 cn0 vss vss nmos_slvt l=20n nfin=1  $ as the PMOS

* Input split. Core a takes the clock through a pass gate, core b through an inverter.
Nsbp ib in vdd vdd pmos_slvt l=20n nfin=4  $ 4 fins match the 3-fin pass gate's delay
Nsbn ib in vss vss nmos_slvt l=20n nfin=4  $ as the PMOS
Nsap ia vss in vdd pmos_slvt l=20n nfin=3  $ always on
Nsan ia vdd in vss nmos_slvt l=20n nfin=3  $ always on

* Core a delays the rising edge of in and sets out
Nfap fa ia vdd vdd pmos_slvt l=20n nfin=4  $ fast release keeps the set and reset pulses apart
Nfan fa ia vss vss nmos_slvt l=20n nfin=2  $ weak, so the NMOS varactors set the falling edge
Nvna5 cp5 fa cp5 vss nmos_rvt l=20n nfin=32  $ rvt, whose step hardly moves over the corners
Nvna4 cp4 fa cp4 vss nmos_rvt l=20n nfin=16  $ binary weight
Nvna3 cp3 fa cp3 vss nmos_rvt l=20n nfin=8  $ binary weight
Nvna2 cp2 fa cp2 vss nmos_rvt l=20n nfin=4  $ binary weight
Nvna1 cp1 fa cp1 vss nmos_rvt l=20n nfin=2  $ binary weight
Nvna0 cp0 fa cp0 vss nmos_rvt l=20n nfin=1  $ binary weight
Nrap ra fa vdd vdd pmos_slvt l=20n nfin=5  $ 5 fins set the code range to about 18 %
Nran ra fa vss vss nmos_slvt l=20n nfin=4  $ fast release
Nvpa5 cn5 ra cn5 vdd pmos_rvt l=20n nfin=32  $ slow the rising edge
Nvpa4 cn4 ra cn4 vdd pmos_rvt l=20n nfin=16  $ binary weight
Nvpa3 cn3 ra cn3 vdd pmos_rvt l=20n nfin=8  $ binary weight
Nvpa2 cn2 ra cn2 vdd pmos_rvt l=20n nfin=4  $ binary weight
Nvpa1 cn1 ra cn1 vdd pmos_rvt l=20n nfin=2  $ binary weight
Nvpa0 cn0 ra cn0 vdd pmos_rvt l=20n nfin=1  $ binary weight
Neap ea ra vdd vdd pmos_slvt l=20n nfin=2  $ squares up the slow edge
Nean ea ra vss vss nmos_slvt l=20n nfin=2  $ as the PMOS
Nnap na ea vdd vdd pmos_slvt l=20n nfin=2  $ gate of an output NMOS
Nnan na ea vss vss nmos_slvt l=20n nfin=2  $ as the PMOS
Npap pa vss ea vdd pmos_slvt l=20n nfin=2  $ pass gate, as slow as the inverter beside it
Npan pa vdd ea vss nmos_slvt l=20n nfin=2  $ pass gate

* Core b delays the falling edge of in and resets out
Nfbp fb ib vdd vdd pmos_slvt l=20n nfin=4  $ fast release keeps the set and reset pulses apart
Nfbn fb ib vss vss nmos_slvt l=20n nfin=2  $ weak, so the NMOS varactors set the falling edge
Nvnb5 cn5 fb cn5 vss nmos_rvt l=20n nfin=32  $ rvt, whose step hardly moves over the corners
Nvnb4 cn4 fb cn4 vss nmos_rvt l=20n nfin=16  $ binary weight
Nvnb3 cn3 fb cn3 vss nmos_rvt l=20n nfin=8  $ binary weight
Nvnb2 cn2 fb cn2 vss nmos_rvt l=20n nfin=4  $ binary weight
Nvnb1 cn1 fb cn1 vss nmos_rvt l=20n nfin=2  $ binary weight
Nvnb0 cn0 fb cn0 vss nmos_rvt l=20n nfin=1  $ binary weight
Nrbp rb fb vdd vdd pmos_slvt l=20n nfin=5  $ 5 fins set the code range to about 18 %
Nrbn rb fb vss vss nmos_slvt l=20n nfin=4  $ fast release
Nvpb5 cp5 rb cp5 vdd pmos_rvt l=20n nfin=32  $ slow the rising edge
Nvpb4 cp4 rb cp4 vdd pmos_rvt l=20n nfin=16  $ binary weight
Nvpb3 cp3 rb cp3 vdd pmos_rvt l=20n nfin=8  $ binary weight
Nvpb2 cp2 rb cp2 vdd pmos_rvt l=20n nfin=4  $ binary weight
Nvpb1 cp1 rb cp1 vdd pmos_rvt l=20n nfin=2  $ binary weight
Nvpb0 cp0 rb cp0 vdd pmos_rvt l=20n nfin=1  $ binary weight
Nebp eb rb vdd vdd pmos_slvt l=20n nfin=2  $ squares up the slow edge
Nebn eb rb vss vss nmos_slvt l=20n nfin=2  $ as the PMOS
Nnbp nb eb vdd vdd pmos_slvt l=20n nfin=2  $ gate of an output NMOS
Nnbn nb eb vss vss nmos_slvt l=20n nfin=2  $ as the PMOS
Npbp pb vss eb vdd pmos_slvt l=20n nfin=2  $ pass gate, as slow as the inverter beside it
Npbn pb vdd eb vss nmos_slvt l=20n nfin=2  $ pass gate

* Set-reset output. Core a pulls out high and outb low, core b the reverse.
Nosp out pa vdd vdd pmos_slvt l=20n nfin=4  $ drives a clkbuf input of 20 fins
Norn out nb vss vss nmos_slvt l=20n nfin=4  $ as the pull-up
Nbsn outb na vss vss nmos_slvt l=20n nfin=4  $ as the pull-up
Nbrp outb pb vdd vdd pmos_slvt l=20n nfin=4  $ as the pull-up
Nkop outb out vdd vdd pmos_slvt l=20n nfin=1  $ weak keeper, holds the state between pulses
Nkon outb out vss vss nmos_slvt l=20n nfin=1  $ weak keeper
Nkbp out outb vdd vdd pmos_slvt l=20n nfin=1  $ weak keeper
Nkbn out outb vss vss nmos_slvt l=20n nfin=1  $ weak keeper

* Local wiring
Cia ia vss {0.15f*wire*cfac}
Cib ib vss {0.15f*wire*cfac}
Cfa fa vss {0.15f*wire*cfac}
Cfb fb vss {0.15f*wire*cfac}
Cra ra vss {0.15f*wire*cfac}
Crb rb vss {0.15f*wire*cfac}
Cea ea vss {0.15f*wire*cfac}
Ceb eb vss {0.15f*wire*cfac}
Cna na vss {0.15f*wire*cfac}
Cnb nb vss {0.15f*wire*cfac}
Cpa pa vss {0.15f*wire*cfac}
Cpb pb vss {0.15f*wire*cfac}
Cout out vss {0.15f*wire*cfac}
Coutb outb vss {0.15f*wire*cfac}
Ccn0 cn0 vss {0.15f*wire*cfac}
Ccn1 cn1 vss {0.15f*wire*cfac}
Ccn2 cn2 vss {0.15f*wire*cfac}
Ccn3 cn3 vss {0.15f*wire*cfac}
Ccn4 cn4 vss {0.15f*wire*cfac}
Ccn5 cn5 vss {0.15f*wire*cfac}
Ccp0 cp0 vss {0.15f*wire*cfac}
Ccp1 cp1 vss {0.15f*wire*cfac}
Ccp2 cp2 vss {0.15f*wire*cfac}
Ccp3 cp3 vss {0.15f*wire*cfac}
Ccp4 cp4 vss {0.15f*wire*cfac}
Ccp5 cp5 vss {0.15f*wire*cfac}
.ends dcc
