* dcdet: duty detector, matched copies of a pulse-gate input on clk and clkb into an RC pair and the comparator
.subckt dcdet clk clkb t4 t3 t2 t1 t0 short sclk dec vdd vss

* Each copy is the main mux's pulse-gate NAND with its other input held high, fingered so that the
* copies' mismatch averages down. The copy on clkb drives gp, which is high while clkb is low, so gp
* averages to vdd times clk's duty when the pair is complementary.

* Copy on clkb
Ncopypn0 gp clkb midp vss nmos_lvt l=20n nfin=1  $ 12 fins as in the main mux's NAND, one fin a finger
Ncopypn1 gp clkb midp vss nmos_lvt l=20n nfin=1  $ finger 2 of 12
Ncopypn2 gp clkb midp vss nmos_lvt l=20n nfin=1  $ finger 3 of 12
Ncopypn3 gp clkb midp vss nmos_lvt l=20n nfin=1  $ finger 4 of 12
Ncopypn4 gp clkb midp vss nmos_lvt l=20n nfin=1  $ finger 5 of 12
Ncopypn5 gp clkb midp vss nmos_lvt l=20n nfin=1  $ finger 6 of 12
Ncopypn6 gp clkb midp vss nmos_lvt l=20n nfin=1  $ finger 7 of 12
Ncopypn7 gp clkb midp vss nmos_lvt l=20n nfin=1  $ finger 8 of 12
Ncopypn8 gp clkb midp vss nmos_lvt l=20n nfin=1  $ finger 9 of 12
Ncopypn9 gp clkb midp vss nmos_lvt l=20n nfin=1  $ finger 10 of 12
Ncopypn10 gp clkb midp vss nmos_lvt l=20n nfin=1  $ finger 11 of 12
Ncopypn11 gp clkb midp vss nmos_lvt l=20n nfin=1  $ finger 12 of 12
Ncopyps0 midp vdd vss vss nmos_lvt l=20n nfin=2  $ the NAND's second input, held on
Ncopyps1 midp vdd vss vss nmos_lvt l=20n nfin=2  $ finger 2 of 6
Ncopyps2 midp vdd vss vss nmos_lvt l=20n nfin=2  $ finger 3 of 6
Ncopyps3 midp vdd vss vss nmos_lvt l=20n nfin=2  $ finger 4 of 6
Ncopyps4 midp vdd vss vss nmos_lvt l=20n nfin=2  $ finger 5 of 6
Ncopyps5 midp vdd vss vss nmos_lvt l=20n nfin=2  $ finger 6 of 6
Ncopypp0 gp clkb vdd vdd pmos_lvt l=20n nfin=1  $ 9 fins as in the NAND, one fin a finger
Ncopypp1 gp clkb vdd vdd pmos_lvt l=20n nfin=1  $ finger 2 of 9
Ncopypp2 gp clkb vdd vdd pmos_lvt l=20n nfin=1  $ finger 3 of 9
Ncopypp3 gp clkb vdd vdd pmos_lvt l=20n nfin=1  $ finger 4 of 9
Ncopypp4 gp clkb vdd vdd pmos_lvt l=20n nfin=1  $ finger 5 of 9
Ncopypp5 gp clkb vdd vdd pmos_lvt l=20n nfin=1  $ finger 6 of 9
Ncopypp6 gp clkb vdd vdd pmos_lvt l=20n nfin=1  $ finger 7 of 9
Ncopypp7 gp clkb vdd vdd pmos_lvt l=20n nfin=1  $ finger 8 of 9
Ncopypp8 gp clkb vdd vdd pmos_lvt l=20n nfin=1  $ finger 9 of 9
Ncopypo gp vdd vdd vdd pmos_lvt l=20n nfin=9  $ the NAND's second PMOS, held off

* Copy on clk
Ncopynn0 gn clk midn vss nmos_lvt l=20n nfin=1  $ as the copy on clkb
Ncopynn1 gn clk midn vss nmos_lvt l=20n nfin=1  $ finger 2 of 12
Ncopynn2 gn clk midn vss nmos_lvt l=20n nfin=1  $ finger 3 of 12
Ncopynn3 gn clk midn vss nmos_lvt l=20n nfin=1  $ finger 4 of 12
Ncopynn4 gn clk midn vss nmos_lvt l=20n nfin=1  $ finger 5 of 12
Ncopynn5 gn clk midn vss nmos_lvt l=20n nfin=1  $ finger 6 of 12
Ncopynn6 gn clk midn vss nmos_lvt l=20n nfin=1  $ finger 7 of 12
Ncopynn7 gn clk midn vss nmos_lvt l=20n nfin=1  $ finger 8 of 12
Ncopynn8 gn clk midn vss nmos_lvt l=20n nfin=1  $ finger 9 of 12
Ncopynn9 gn clk midn vss nmos_lvt l=20n nfin=1  $ finger 10 of 12
Ncopynn10 gn clk midn vss nmos_lvt l=20n nfin=1  $ finger 11 of 12
Ncopynn11 gn clk midn vss nmos_lvt l=20n nfin=1  $ finger 12 of 12
Ncopyns0 midn vdd vss vss nmos_lvt l=20n nfin=2  $ as the copy on clkb
Ncopyns1 midn vdd vss vss nmos_lvt l=20n nfin=2  $ finger 2 of 6
Ncopyns2 midn vdd vss vss nmos_lvt l=20n nfin=2  $ finger 3 of 6
Ncopyns3 midn vdd vss vss nmos_lvt l=20n nfin=2  $ finger 4 of 6
Ncopyns4 midn vdd vss vss nmos_lvt l=20n nfin=2  $ finger 5 of 6
Ncopyns5 midn vdd vss vss nmos_lvt l=20n nfin=2  $ finger 6 of 6
Ncopynp0 gn clk vdd vdd pmos_lvt l=20n nfin=1  $ as the copy on clkb
Ncopynp1 gn clk vdd vdd pmos_lvt l=20n nfin=1  $ finger 2 of 9
Ncopynp2 gn clk vdd vdd pmos_lvt l=20n nfin=1  $ finger 3 of 9
Ncopynp3 gn clk vdd vdd pmos_lvt l=20n nfin=1  $ finger 4 of 9
Ncopynp4 gn clk vdd vdd pmos_lvt l=20n nfin=1  $ finger 5 of 9
Ncopynp5 gn clk vdd vdd pmos_lvt l=20n nfin=1  $ finger 6 of 9
Ncopynp6 gn clk vdd vdd pmos_lvt l=20n nfin=1  $ finger 7 of 9
Ncopynp7 gn clk vdd vdd pmos_lvt l=20n nfin=1  $ finger 8 of 9
Ncopynp8 gn clk vdd vdd pmos_lvt l=20n nfin=1  $ finger 9 of 9
Ncopyno gn vdd vdd vdd pmos_lvt l=20n nfin=9  $ as the copy on clkb

* RC pair
Rp gp inp {110k*rfac}
Rn gn inn {110k*rfac}
Cp inp vss {100f*cfac}
Cn inn vss {100f*cfac}

Xcomparator inp inn t4 t3 t2 t1 t0 short sclk dec vdd vss comparator

* Local wiring
Cwgp gp vss {0.15f*wire*cfac}
Cwgn gn vss {0.15f*wire*cfac}
Cwmidp midp vss {0.15f*wire*cfac}
Cwmidn midn vss {0.15f*wire*cfac}
.ends dcdet
