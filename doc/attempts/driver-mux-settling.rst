Mux settling with the tail headroom
===================================

The mux tails now stay in saturation at ss with low R and C (Driver, tap muxes and bias, section Tail headroom), but the fitted gate settling at tt grew from 10.1 to 11.7 ps, and at ff with high R and C from 10.5 to 12.1 ps. We looked for a point that keeps the tail's margin at the crossing, the mux RC under 10 ps and the tt settling of before without more mux power. None did. Each try below is a real change of ``cmlmux4`` with its replica in ``txbias`` to match, run with ``signoff sim signoff/tunvik.toml driver --corner tt --out build/sim/NAME-tt`` on the schematic (scratch runs, not kept). The margin at the crossing is the main mux tail's VDS − VDSAT from the same command with ``--corner ss --at rfac=0.8 --at cfac=0.8``. Where no such run was made, it is marked DC and comes from a run with the same legs (the window inverter does not move the DC point) or, for candF, from a DC point of the base run's deck. Before the change the figures were 10.1 ps, 2.45 mW and −124 mV.

=============  ==============================================  ==========  ============  ===============  ============
Run            Window, tail, load, window inverter             Settling    Mux power     Margin at the    Settling at
                                                               at tt (ps)  at tt (mW)    crossing (mV)    ss (ps)
=============  ==============================================  ==========  ============  ===============  ============
candF          2 SLVT, 30 RVT, 9.8 kΩ, as before               10.0        2.41          −76 (DC)
candD          4 SLVT, 30 RVT, 9.8 kΩ, as before               11.6        2.51          +1               11.7
candE          5 SLVT, 30 RVT, 9.8 kΩ, as before               11.8        2.55          +15              11.2
candG          4 SLVT, 30 RVT, 9.8 kΩ, twice as strong         11.3        2.59          +1 (DC)          11.3
candK          4 SLVT, 30 RVT, 9.8 kΩ, PMOS half again         11.4        2.56          +1 (DC)
candL          4 SLVT, 30 RVT, 9.8 kΩ, NMOS half again         11.8        2.49          +1 (DC)
candI          4 SLVT, 30 RVT, 10.8 kΩ, twice as strong        12.3        2.39          +25              12.0
candH          3 SLVT, 30 RVT, 11.8 kΩ, half again             13.5        2.13          +25              13.3
candP3         3 SLVT, 40 RVT, 10.8 kΩ, as before              12.2        2.27          +5               12.7
X3             4 SLVT, 30 RVT, 10.3 kΩ, as before              12.1        2.40          +13
muxtail-final  4 SLVT, 40 RVT, 10.3 kΩ, as before              12.0        2.41          +15              12.0
candP4         4 SLVT, 40 RVT, 10.3 kΩ, half again             12.0        2.46          +15 (DC)         11.8
X1             4 SLVT, 40 RVT, 10.3 kΩ, PMOS half again        12.0        2.47          +15 (DC)
X2             4 SLVT, 40 RVT, 10.3 kΩ, twice as strong        11.6        2.49          +15 (DC)
muxtail-b      4 SLVT, 40 RVT, 10 kΩ, as before                11.7        2.47          +8               11.8
Y1             4 SLVT, 40 RVT, 9.8 kΩ, as before               11.5        2.52          +3 (DC)
Z4             4 SLVT, 40 RVT, 10 kΩ, three quarters           11.9        2.45          +8 (DC)          11.7
=============  ==============================================  ==========  ============  ===============  ============

The tail alone costs nothing (candF), so the time goes into the wider window switches and the larger load. A wider window switch puts more capacitance on its leg's source node. That node floats up to about 0.6 V while its window is shut and gets a kick from the window's rising gate, and the tail has to pull it down before the data switch takes the current. A stronger window inverter gives back about 0.4 ps and costs up to 0.08 mW, and a larger load saves power but adds its RC.

The load is where the limits meet. With high R and C at ff (``--corner ff --at rfac=1.2 --at cfac=1.2``) the mux RC was 9.80 ps with 9.8 kΩ (Y1), 9.996 ps with 10 kΩ (muxtail-b) and 10.29 ps with 10.3 kΩ (muxtail-final), and the settling there 12.0, 12.1 and 13.5 ps. A weaker window inverter (Z4) brought the tt power back to 2.45 mW but put that settling at 13.0 ps. We kept muxtail-b, which holds 8 mV of margin and the RC bound at every corner we ran, at 1 % more mux power at tt.
