Driver, tap muxes and bias
==========================

The line is driven by ``txdrv``, a current-mode driver with four differential pairs (pre, main, post and null) on two shared 50 Ω loads. Each pair gets its tail from a binary-weighted DAC, and the four DACs share 128 units of 70 µA at tt. Three ``cmlmux4`` blocks, one for each cursor, turn the four quarter-rate streams of the retime block into 25 Gb/s CML at the pair gates. ``txbias`` mirrors the host's reference current to the unit cells (``vbn``) and biases the mux tails (``vbm``) for a fixed gate swing.

Normal operation
----------------

Leg k of each mux steers its tail during window k (the AND of ``pk`` and ``p(k+1)``), so the line carries legs 0, 1, 2 and 3 in turn. A one on the main stream drives ``mainp`` high, and the main pair then pulls ``txn`` down, so ``txp`` rises. The pre and post pairs are cross-wired, so a one on their streams lowers ``txp`` and their codes are magnitudes of negative taps. The null pair has both gates at ``vdd``, so its units split evenly between the loads and carry no signal.

The logic keeps pre + main + post + null = 128, so the supply current and the output common mode do not move when the taps do. At tt the driver draws 9.0 mA, and at main 128 the outputs sit at 0.474 V common mode with the lowest level at 0.364 V. IREF is 50 µA scaled by 1/rfac, so the unit current follows the load resistors and the swing holds over the corners (58.3 µA at ss, 87.5 µA at ff).

============  ==================================  =============================================
Block         Ports                               Notes
============  ==================================  =============================================
txdrv         as in the circuit conventions        codes are static CMOS levels, MSB first
cmlmux4       as in the circuit conventions        parameter ``units``: 128 main, 48 post, 16 pre
txbias        iref vbn vbm vdd vss                 iref takes 50 µA/rfac from the host
============  ==================================  =============================================

The ``units`` parameter of ``cmlmux4`` is the full-scale unit count of the pair it drives. An instance that omits it gets the main mux, which works for any tap but spends the main mux's current.

Sizes
-----

===============================  =====================  ===============================================================
Device                           Size                   Reason
===============================  =====================  ===============================================================
tap pair devices                 RVT, 11 fins a unit    at most 4 % off side at ss, and a source node near 0.17 V at the crossing
main pair                        1408 fins a side       128 units
post and pre pairs               528 and 176 fins       48 and 16 units, same current density as main
null pair                        216 fins a side        24 units a side at full null (48), 9 fins a unit, see below
unit upper device                LVT, 56 fins           1.25 µA a fin, saturated with about 0.1 V even slow and hot
unit lower device                LVT, 84 fins           in triode, 20 to 30 mV across it, for output resistance
code switching                   lower gate, each bit   a 2-fin switch between ``vbn`` and ``vss``, outside the current path
upper gates (pre, main, post)    on ``vbn``             shield the switched gate from the source node
``vbn`` hold capacitors          SLVT, 3072 a unit      3072 fins a unit, about 55 pF at tt in all, for supply rejection at 1 GHz
txbias tap copy                  RVT, 8 fins            50 µA at the pairs' density, so the replica's drain sits at the source node
txbias replica                   LVT, 40 over 60 fins   50 of the unit's 70 µA
txbias filter                    200 Ω·rfac             the hold capacitors filter ``vbn``, so it refills quickly after a code change
txbias swing reference           10.8 kΩ·rfac           carries a copy of half of IREF (LVT, 17 over 26 fins), 0.27 V
txbias slice replica             one mux slice          10 kΩ·rfac load, data and window switches on, 40-fin RVT tail
txbias amplifier                 SLVT pair of 4 fins    5 µA from a 4-over-6-fin stack on ``vbn``, sets ``vbm`` (0.28 to 0.35 V)
mux slice                        27 µA at tt            ``slices = nint(2 + 0.57·units)``: 75, 29 and 11
mux load                         10 kΩ·rfac / slices    about 0.27 V at tt, 2 % over 9.8 kΩ so a slice needs less headroom
mux tail                         RVT, 40 fins a slice   vdssat near 0.1 V at the crossing, and ``vbm`` stays in the amplifier's range
window switch                    SLVT, 4 fins a slice   65 mV at ss with low R and C, which leaves the tail in saturation
data switch                      SLVT, 2 fins a slice   the retime flops' load, source 0.18 V up at ss with low R and C
===============================  =====================  ===============================================================

The unit current source holds its current against the source node of the pair, which falls to 0.17 V with slow transistors and low resistors. A switch in the current path took 54 mV at ss in the first version, which left the source in its knee, so we switch each bit's gate instead. The replica in ``txbias`` copies the pairs' source node with a tap device of their kind, so the mirror ratio holds within 1.6 % over the corners and at the crossing.

Unit replica and supply rejection
---------------------------------

The first replica held its drain a fixed 0.17 V under its gate, while the pairs' source node moves from 0.243 V at ff to 0.138 V at the crossing (ss with rfac = cfac = 0.8). There the DAC gave 10.4 % less than 128 units and the bit-7 upper device sat 38 mV under its saturation voltage. Now IREF flows through a copy of the tap pairs (RVT, 8 fins at 50 µA, gate at ``vdd`` as the mux's high level) into the replica stack, so the replica's drain sits where the pairs' source node sits. The unit runs at half its former current density in the upper device, and the pairs grow from 7 to 11 fins a unit, which lifts the source node by about 45 mV. The failure note "Driver: the unit replica misses the tap pairs' source node" has the details.

Supply ripple reaches the output through the tail current, because the mux's high level is its supply and the source node follows it. With both gates of a unit behind a 2-fin switch, the upper device's gate-drain capacitance dragged them with the source node, and 0.29 to 0.35 of any ripple from 100 MHz to 1 GHz reached the differential output. The upper gates of the pre, main and post DACs now sit on ``vbn`` itself, held by SLVT MOS capacitors beside the stacks, and only the lower gates are switched. The null DAC keeps both gates on its switches, because its current splits evenly between the loads.

The null pair matters here too. With null at 0 its source node floats and both devices, their gates at ``vdd``, conduct from ``txp`` to ``txn``, which the bench counts as off-side current. The rejection improves with a wider null pair, which we take to be that bridge carrying a little more when the supply rises, so that it offsets part of the tail's ripple. At 7 fins a unit the null pair gave −20.2 dB at ss, and at 11 fins, the tap pairs' density, −20.9 dB but 2.26 % off side at ss and 3.80 % with fast transistors at 105 °C and 0.665 V. We chose 9 fins a unit, which also leaves the null DAC 27 mV of headroom at full null at the crossing (main 80, null 48). These null figures were taken with the former 2 kΩ·rfac filter on ``vbn``.

We measure these figures on a copy of the driver bench's DC deck (main 128, the main mux held with ``outp`` high), with ``print @n.xdriver.nmainupper7[vdssat]`` for the headroom and a 1 V AC source on the driver, mux and bias supplies together for the rejection. The DAC current is the driver supply's DC current against 128 × 70 µA/rfac. Runs dactail-a5-tt, -ss, -ff and -ssrclow (``signoff sim signoff/tunvik.toml driver --corner CORNER --out build/sim/dactail-a5-CORNER``, the crossing with ``--corner ss --at rfac=0.8 --at cfac=0.8``) on branch dac-tail, ngspice, schematic. The decks were one-off copies, not kept as a bench:

===============================  =========  =========  =========  =========  ==============
Figure                           tt         ss         ff         crossing   Target
===============================  =========  =========  =========  =========  ==============
upper device VDS − VDSAT, mV     144.3      90.4       188.1      36.1       at least 25
upper device VDSAT, mV           83.3       98.7       74.2       106.4
source node, V                   0.251      0.216      0.284      0.172
DAC current, mA                  9.049      7.497      11.375     11.193
DAC current against design, %    +1.00      +0.40      +1.57      −0.06      within ±5
vdd to output at 100 MHz, dB     −22.3      −20.5      −23.0      −14.9      at most −20
vdd to output at 1 GHz, dB       −22.6      −20.6      −22.9      −14.8      at most −20
===============================  =========  =========  =========  =========  ==============

Before the change the same decks (runs dactail-base-tt, -ss, -ff and -ssrclow) gave 70.2, 14.9, 116.5 and −37.6 mV of headroom, +1.62, −1.47, +2.72 and −10.44 % of current, and −10.4, −9.8 and −10.9 dB at 100 MHz at tt, ss and ff. The crossing has no rejection target, and we put its −15 dB down to the stack's lower output resistance at 1.5 times the ss current.

The margin at ss is thin. What is left there is mostly the stack's output resistance, since an ideal 1 µF on ``vbn`` in place of the hold capacitors gives only −21.6 dB at 100 MHz. We tried these before settling (one-off points of the same decks, schematic):

=============================================  ================================  ===============================================
Variant                                        Figure                            Why not
=============================================  ================================  ===============================================
pairs at 9 fins, unit 84 over 168 fins         23 mV at the crossing             under 25 mV
pairs at 10 fins, unit 56 over 112 fins        31 mV, −20.3 dB at ss             rejection too thin with 0.1 pF a unit
MOS capacitor on each bit's gate, 2048 fins    −20.9 dB at ss, null at 11 fins   a code change 127 to 128 settled in about 480 ns
pass switches of 4 fins a unit                 30 % short of current at ss       leakage at 105 °C into ``vbn``
hold capacitors of 4096 fins a unit            −20.5 dB at ss, null at 7 fins    a third more area for 0.3 dB
null pair at 7 fins a unit                     −20.2 dB at ss                    0.2 dB of margin
null pair at 11 fins a unit                    3.80 % off side, ff at 105 °C     most of the 4 % bound
filter of 2 kΩ·rfac on ``vbn``                  1 % after about 280 ns            slow refill of ``vbn`` after a code change
=============================================  ================================  ===============================================

Energy and area
~~~~~~~~~~~~~~~

The hold capacitors sit on a DC node, so they cost no switching energy. Their gate leakage is about 40 nA at tt (from a one-off DC point of one capacitor), which ``vbn`` draws from IREF. The driver's supply current went down by 0.6 % at tt (9.024 against 9.074 mA at main 128, runs dactail-a5-tt and dactail-base-tt) because the DAC current now lands closer to its design value, and the muxes draw 0.7 % less (2.430 against 2.448 mW), so the energy per bit does not grow. At ss the driver draws 2.1 % more (7.480 against 7.329 mA), which is the DAC coming up to its design value of 7.467 mA.

=======================================  ===============  ===============  =============================
Item                                     Fins before      Fins now         Area of the fin and gate grid
=======================================  ===============  ===============  =============================
unit stacks, 240 units                   13,440           33,600           +29 µm²
tap and null pairs                       3,024            4,656            +2.4 µm²
``vbn`` hold capacitors, 349 units       0                1,072,128        1,560 µm²
txbias unit replica and swing copy       58               151              +0.1 µm²
=======================================  ===============  ===============  =============================

The area counts 27 nm of fin pitch by 54 nm of gate pitch for each fin, before contacts, diffusion breaks and wells. The hold capacitors give about 55 pF at tt (47 pF at ss and 64 pF at ff, from a one-off AC point of an SLVT device at 0.28 V), split as 783,360 fins beside the main DAC, 193,536 beside the post DAC and 95,232 beside the pre DAC. They are by far the largest item of the driver.

Mux bias
--------

The gate swing is the mux current times a load that scales with rfac, so the mux current has to follow IREF (1/rfac) through slow and fast devices alike. The first ``txbias`` mirrored half of IREF through a PMOS pair into a 10-fin tail replica whose drain sat 0.17 V under its gate. That held at the locked corners, but with slow transistors and low resistors (ss with rfac = cfac = 0.8) every tail asks for 1.5 times its ss current. The PMOS mirror then fell about 7 % short, and the switches above the tail left its node at 0.116 V against the replica's 0.155 V, so the muxes drew 14 % less than they should and the gate swing fell to 0.427 Vppd (run drivermend-base-ssrclow and one-off DC points of its deck, schematic).

``txbias`` now sets ``vbm`` by constant-swing replica bias. A copy of half of IREF through 10.8 kΩ·rfac gives a swing reference 0.27 V under ``vdd``. A replica of one mux slice (its share of the load, 10 kΩ·rfac, a data and a window switch held on and a 40-fin RVT tail) hangs from ``vdd``, and a 5 µA amplifier drives the tail gate until the replica's load drops as much as the reference. The replica has the same devices as a mux slice, so the muxes get the current that the swing needs. In the first version of this bias the tails left saturation at ss with low resistors, and the loop then held the current by driving a triode tail hard (next section).

The reference is a tenth over the former 0.245 V. With the full current back, a gate swing of 0.49 Vppd still left the main pair's off side at about 4.8 % at that crossing (one-off DC points with ideal tails, ngspice, schematic, not kept as a bench), and the larger swing takes it to 3.75 % (run drivermend-a1-ssrclow). The muxes draw 3.50 mA at tt against 3.28 mA before (runs drivermend-a1-tt and drivermend-base-tt), which raises the driver part's supply current (``txdrv``, the muxes and ``txbias``) by 1.8 %, from 12.53 to 12.75 mA. The DC gate swing of the driver bench now lies between 0.518 Vppd (ss with low resistors) and 0.582 Vppd (ff with high resistors) over the locked and crossed corners (the runs below), against 0.419 to 0.584 Vppd before (drivermend-base-ssrclow and the crossed-corner study's ff-rc-high run). What spread is left comes from the copy of IREF and the amplifier's offset of a few millivolts.

Tail headroom
-------------

Each leg stacks three devices under the load. The data switch's gate sits at ``vdd``, so its source sits one VGS under it, 0.18 V at ss with low R and C, and the window switch and the tail share what is left. With 2-fin window switches and a 10-fin LVT tail the window switch took 0.135 V there, the tail node sat at 47 mV against a vdssat of 0.171 V, ``vbm`` rose to 0.41 V and the replica loop's DC gain fell to 7.7 dB (Tunvik design review, section Review of the built lane, finding R24).

We now give the window switch 4 SLVT fins a slice, which drops about 65 mV there, and the tail 40 RVT fins a slice, whose vdssat is about 0.1 V. The load is 10 kΩ·rfac a slice instead of 9.8 kΩ·rfac, so each slice carries 2 % less current for the same swing and needs a little less headroom. We kept the tail RVT because a wide LVT tail took ``vbm`` down to 0.27 V, where the amplifier's reference input sat near triode and its offset added 8 % of current. The data switches and the NAND inputs are as before, so the retime flops and the phase spine see the same load. A sweep of the choices at the crossing, in one-off DC points of the base run's deck (ngspice, schematic, not kept as a bench):

===========================================  ==================  ================
Window and tail (fins a slice), load         VDS − VDSAT (mV)    loop gain (dB)
===========================================  ==================  ================
2 SLVT, 10 LVT, 9.8 kΩ (before)              −124                7.7
4 SLVT, 10 LVT, 9.8 kΩ                       −25                 20.2
4 SLVT, 30 LVT, 9.8 kΩ                       −16                 14.3
3 SLVT, 40 RVT, 9.8 kΩ                       −20                 22.5
4 SLVT, 40 RVT, 9.8 kΩ                       +3                  25.0
6 SLVT, 30 RVT, 9.8 kΩ                       +24                 27.7
3 SLVT, 30 RVT, 10.8 kΩ                      +3                  26.0
4 SLVT, 40 RVT, 10 kΩ (now, from its run)    +8                  25.4
===========================================  ==================  ================

Wider windows and larger loads buy more margin, but both slow the mux's edge, and wider windows cost power in their gates. A load of 10.3 kΩ gave 15 mV of margin and 2.41 mW at tt, but the mux RC at ff with high R and C came to 10.29 ps, over the 10 ps that the architecture asks of the mux (runs ``muxtail-final-*``, commit bd477f8). The other tries are in Mux settling with the tail headroom, among the attempts.

The figures below come from ``signoff sim signoff/tunvik.toml driver --corner CORNER --out build/sim/muxtail-b-CORNER`` on branch mux-tail (commit 8d22194) and the same with ``--corner ss --at rfac=0.8 --at cfac=0.8`` for the crossing, against runs ``muxtail-base-*`` of the same command at commit 88581a3, schematic. The tail's margin, gm/gds and ``vbm`` are read with ``show`` and ``print`` lines added to a copy of each run's ``operating.sp``. The loop gain is −v(tailref)/v(slicegate) with an AC value on ``Vloop``, and its phase margin is read where it first falls through 0 dB (one-off ngspice decks, not kept as a bench). At tt and ff the gain above 1 GHz hovers just under 0 dB, where ``vbm``'s filter resistor becomes the amplifier's load, so the crossing lies at 3.3 and 11 GHz there. At these four corners the lowest phase margin anywhere with gain above 0 dB is 107° (crossing) to 112° (ss and ff), against 110 to 117° before.

==============================  =========  =========  =========  =========  =========  =========  =========  =========
Figure                          tt before  tt now     ss before  ss now     ff before  ff now     crossing   crossing
                                                                                                  before     now
==============================  =========  =========  =========  =========  =========  =========  =========  =========
mux tail VDS − VDSAT (mV)       +88        +159       +13        +87        +136       +208       −124       +8
mux tail gm/gds                 24.2       46.8       7.4        29.9       33.5       52.5       0.27       9.1
``vbm`` (V)                     0.306      0.313      0.301      0.294      0.310      0.323      0.406      0.315
loop DC gain (dB)               25.4       31.0       19.9       25.4       24.0       30.9       7.7        25.4
loop phase margin (°)           130        166        113        136        146        152        116        115
gate_swing_vppd                 0.567      0.562      0.559      0.548      0.570      0.570      0.520      0.528
off_side_pct                    1.43       1.44       2.09       2.05       1.50       1.51       3.75       3.16
swing_vppd                      0.443      0.442      0.383      0.379      0.497      0.497      0.412      0.411
deemphasis_db                   11.06      10.89      10.24      10.11      11.30      11.28      9.80       9.61
mux_tau_ps                      7.17       7.65       7.44       8.24       6.76       7.05       5.41       5.89
gate_settling_ps                10.1       11.7       12.2       11.8       8.1        8.9        9.5        9.7
mux_power_mw                    2.45       2.47       1.95       1.99       3.24       3.25       2.69       2.83
driver_power_mw                 6.48       6.48       5.03       5.02       8.58       8.58       7.12       7.11
==============================  =========  =========  =========  =========  =========  =========  =========  =========

The other crossed corners, with the arguments of section Results (runs muxtail-base-sscold, -ffhot and -ffrchigh and ``muxtail-b-*`` of the same names, schematic):

==============================  =========  =========  =========  =========  ==========  ==========
Figure                          ss-cold    ss-cold    ff-hot     ff-hot     ff-rc-high  ff-rc-high
                                before     now        before     now        before      now
==============================  =========  =========  =========  =========  ==========  ==========
mux tail VDS − VDSAT (mV)       −26        +70        +2         +77        +199        +256
loop DC gain (dB)               28.3       41.6       14.8       21.3       21.4        28.3
loop phase margin (°)           103        151        116        139        134         138
mux_tau_ps                      7.45       8.00       6.55       7.21       9.58        9.996
gate_settling_ps                11.7       11.7       9.2        9.9        10.5        12.1
mux_power_mw                    1.84       1.85       3.02       3.11       2.33        2.33
==============================  =========  =========  =========  =========  ==========  ==========

Every row of the specification on this bench is met as before, and the tail now has margin at all seven corners, where before it had none at ss-cold and the crossing. The loop keeps at least 21 dB of DC gain, 25 dB at the four signed-off corners, so under 6 % of an error stays there. Three figures moved the wrong way. The fitted settling grew by 1.6 ps at tt and ff-rc-high and by 0.8 ps at ff, since the wider windows put more charge on each leg's source node and the larger load adds RC (``mux_tau_ps`` rose by 0.3 to 0.8 ps), while at ss it fell by 0.5 ps. The worst settling over the seven corners is 12.1 ps against 12.2 ps before. The mux RC at ff with high R and C sits at the 10 ps bound. The muxes draw 1 % more at tt (2.47 against 2.45 mW), which is the charge of the wider window gates, and 2 to 5 % more at ss and the crossing, where the tails now give their full current through each handover.

Pair flavour
------------

With the tail fixed, the off side's share depends on the on device's current density and on the gate swing. For a given number of fins, a lower threshold lifts the source node, which in turn leaves the on device's drain (at the lowest output level, 0.34 V at ss) in triode and lets the off side conduct. A one-off DC sweep of the main pair alone at ss (ngspice, schematic, 7.47 mA from an ideal sink, 0.45 Vppd on the gates, not kept as a bench) gave:

========  =====================  ===================  ==============
Flavour   Fins a side            Off-side share       Source node
========  =====================  ===================  ==============
SLVT      900                    9.8 %                0.27 V
LVT       900                    5.6 %                0.23 V
LVT       1200                   4.0 %                0.25 V
RVT       700                    5.9 %                0.15 V
RVT       900                    3.8 %                0.18 V
RVT       1408                   1.8 %                0.22 V
========  =====================  ===================  ==============

We chose RVT, first at 7 fins a unit (896), which meets the 4 % bound at the smallest gate swing allowed. The tail's headroom with slow transistors and low resistors now sets the width at 11 fins a unit (1408). The same sweep, repeated for 1408 fins on branch dac-tail, gives 1.8 % there (the table's last row). The bound is read at ss, where the driver bench's DC point (main 128, the main mux held with ``outp`` high) gives 1.97 % at the mux's own 0.55 Vppd, against 2.09 % with 896 fins, and 3.31 % against 3.75 % at the crossing. The bench's figure also counts the null pair's bridge at null 0 (see Unit replica and supply rejection).

The tap muxes
-------------

Each leg is a data pair on a window switch, and the four window switches share one tail. The window gates are CMOS AND gates of adjacent phases inside the block. Their rising path is a third stronger than the falling one, so the next window opens just before the last one closes. With equal paths the tail starved for a moment at each handover and the gate swing dipped by 10 %. A stronger skew held current in the closing leg and slowed the mux's settling.

The main pair and the mux's own devices load each mux output, counting the Miller charge through the pads. With the 896-fin pair that was about 55 fF. The mux's RC into that load is 8.78 ps at ss with the 1408-fin pair, against 7.4 ps before, from the AC impedance at the pair gates in the DC point. The large-signal edge settles more slowly, with a fitted 15.2 ps at ss (12.2 ps before), because the window gates take about 10 ps to hand the tail from one leg to the next.

Driver bench
------------

``signoff sim signoff/tunvik.toml driver --corner CORNER`` runs ``python3 -m tunvik.bench driver``. It places the three muxes on ``txdrv`` with ``txbias`` biasing both, and 200 fF·cfac pads on ``txp`` and ``txn`` with 100 Ω across them. The phases (6.25 GHz, 50 % duty) and the twelve complementary data streams come from PWL sources with 15 ps edges through 50 Ω and a CMOS inverter, and their nets carry the phase spine and cursor stream loads. The line pattern is 8 zeros and then six runs of 8 bits.

A DC point at main 128 gives the off-side share from the output voltages, the source node and the mux tail node, and an AC probe at the main pair gates gives the mux RC. Two transients then run side by side, one at main 128 and one at main 80 with post 48. Swing and de-emphasis are read at the bit centres of the first and last bits of each run, and the worst run is reported. A run fails if the output's polarity is wrong, a run is missing or a crossing shows inside a run. The supply currents are averages over whole 160 ps cycles, and ``driver_power_mw`` counts ``txdrv`` and ``txbias`` together. The same DC point also gives the tail stacks' headroom and the replica loop's gain, and a plain deck beside it gives the supply rejection (see Headroom, replica loop and supply rejection below). The DC point and the supply deck run side by side, then the two transients. One run took 38 to 40 CPU seconds by the bench's own count in the runs below (db-tt to db-ssrclow).

Results
-------

These come from the circuits as they now stand, with the unit replica, the held tail gates and the mux tails of the sections above together: ``signoff sim signoff/tunvik.toml driver --corner CORNER -j 1 --out build/sim/m2-drv-CORNER`` at tt, ss and ff and ``--corner ss --at rfac=0.8 --at cfac=0.8`` (run m1-drv-x) on the circuits of commit bddf93d (bench code of 1ac0e46), schematic. The CI run of commit 816e909, on the same circuits, gave the same figures to every digit. The crossed corners are ``make crossed STUDY_BENCHES=driver`` on the same circuits (the crossed corners page).

=========================  =======  =======  =======  =========  ===============================
Figure                     tt       ss       ff       ss-rc-low  Target
=========================  =======  =======  =======  =========  ===============================
swing_vppd                 0.433    0.385    0.486    0.461      at least 0.35 (swing_main)
deemphasis_db              11.11    10.64    11.44    10.70      at least 8 (deemphasis)
off_side_pct               1.55     2.19     1.68     3.10       at most 4 at ss
off_side_gate_vppd         0.524    0.537    0.531    0.527
common_mode_v              0.474    0.440    0.507    0.441      about 0.476 at tt
lowest_level_v             0.364    0.342    0.385    0.325      about 0.36 at tt
gate_swing_vppd            0.540    0.533    0.550    0.520      at least 0.45 at ss
mux_tau_ps                 8.69     9.68     7.94     7.34       at most 10
gate_settling_ps           15.2     14.8     11.9     12.0
source_node_v              0.251    0.216    0.284    0.172      above 0.12
source_node_min_v          0.194    0.174    0.221    0.146      above 0.12
mux_tail_v                 0.249    0.192    0.288    0.114
tail_headroom_mv           144.4    90.5     188.1    35.6       at least 25
dac_current_error_pct      +0.99    +0.28    +1.57    −0.19      between −5 and 5
mux_tail_margin_mv         170.4    96.7     218.0    13.7       at least 0
replica_loop_gain_db       27.7     22.9     27.3     24.9
replica_phase_margin_deg   167.7    136.4    152.3    115.7
supply_rejection_100m_db   22.27    20.29    22.94    15.84
supply_rejection_1g_db     22.29    20.24    22.80    15.19
supply_rejection_db        22.27    20.24    22.80    15.19      at least 20 at tt, ss and ff
idd_main_only_ma           9.02     7.48     11.34    11.17      128 units, 8.96 at tt
idd_deemph_ma              9.14     7.59     11.49    11.46
idd_change_pct             1.28     1.45     1.34     2.63
mux_power_mw               2.38     1.93     3.14     2.78       1.5 at tt (three muxes)
driver_power_mw            6.44     5.08     8.50     7.67       6.3 at tt
=========================  =======  =======  =======  =========  ===============================

Every row on this bench is met at tt, ss, ff and ss with low R and C. The loop's phase margin is 116 to 168° over the four, read at the gain's 0 dB crossings in the bench's AC run of ``Vloop``. Against the circuits before these changes (runs db-tt, db-ss, db-ff and db-ssrclow in the next section), the tail headroom grew by 74 to 76 mV at every corner and the mux tail's margin by 82 to 138 mV, the DAC lands within 1.6 % of its design current everywhere instead of 10.5 % short at the crossing, and 12 to 13 dB more of the supply ripple is rejected. The swing fell by 10 to 11 mVppd at tt and ff and grew by 2 mVppd at ss and by 49 mVppd at the crossing, where the DAC now gives its full current. The price is the mux's edge: its RC into the wider pairs grew by 1.2 to 2.2 ps and its fitted settling by 2.6 to 5.1 ps at the locked corners (10.1, 12.2 and 8.1 ps before). The far-end eye of the lane still grew at every corner, mostly because the channel no longer pulls the driver's common mode down (the README has the lane's figures).

The crossed corners (the crossed corners page, same circuits) keep every row's target too. Two figures outside the rows miss there and stand in the pending list. The mux RC reaches 10.84 ps with fast transistors and high R and C, against the architecture's 10 ps, and the supply rejection is 15.2 dB at ss with low R and C and 19.5 dB at ff hot with the low supply, where the stack's headroom and so its output resistance are least.

Headroom, replica loop and supply rejection
-------------------------------------------

The driver bench also reads how much room the tail stacks have, how hard the mux replica loop holds, and how much supply ripple reaches the line. All of it is taken at main 128, with the main mux held as in the DC point above (window 0 open, every data stream high). We print these figures against the Tunvik design review, section Review of the built lane (R23 to R25).

Headroom is VDS less VDSAT, with VDSAT from BSIM-CMG's operating-point values (``@n.xdriver.nmainupper7[vdssat]`` and so on) and VDS from the node voltages. ``tail_headroom_mv`` is the smallest over the upper devices of the main DAC's bits 0 to 7, each between ``smain`` and its ``mainmidk``. At main 128 only bit 7 conducts, and the seven idle bits read about 50 mV more at tt, so bit 7 sets the figure. ``dac_current_error_pct`` sums the upper devices' drain currents and compares the sum with 128 units of 70 µA/rfac. The bench refuses the figure if that sum and the main pair's two drain currents differ by more than 1 %, which catches a renamed device or a sign slip. ``mux_tail_margin_mv`` is the same headroom for ``Ntail`` of the main mux, whose source is ground. If a circuit renames any of these devices or nodes, ngspice stops with an error or leaves a line unprinted, and the bench fails.

For the replica loop, the DC point's control block turns the gate probe off and gives ``Vloop`` in ``txbias`` an AC value of 1 with ``alter``, then sweeps from 1 kHz to 100 GHz. The loop gain is the return ratio −v(tailref)/v(slicegate), since the signal runs from the replica slice's gate round to the amplifier's output. Voltage injection suits this point. The gate side draws no DC current, and near the crossover its 0.4 fF is hundreds of kΩ against a few kΩ on the amplifier's side, where ``vbm``'s filter loads it with the mux tail gates (about 43 fF at tt). ``replica_loop_gain_db`` is the gain at 1 kHz, and the bench checks that the first two points agree within 0.1 dB. ``replica_phase_margin_deg`` is the smallest margin over the 0 dB crossings. If the gain never crosses 0 dB in the sweep, the bench prints a line saying so and no figure.

The supply rejection comes from ``benches/driver_supply.sp``, a plain deck that a designer can run by hand. It holds the driver part of the bench (three muxes, ``txbias``, ``txdrv`` at main 128, the 200 fF·cfac pads and 100 Ω) with the same held inputs, and puts an AC ripple of 1 V on the IP supply that feeds ``txdrv``, the muxes and ``txbias``. The bench inverters and IREF stay on a clean supply. Two ``.meas ac`` lines read the differential output per volt of ripple at 100 MHz and at 1 GHz. The bench writes ``corner.spice``, ``cells.spice`` and ``stimulus.spice`` (the held levels and the code pins) into the ``supply`` folder of its run folder, so the deck reruns by hand from there as the lane's does (see the lane page). In run db-tt, ``SPICE_USERINIT_DIR=../../../../spice ngspice -b ../../../../../../../benches/driver_supply.sp`` in ``build/sim/db-tt/spec/driver/tt/supply`` printed the same two measures as the bench. The rejection is −20 log10 of each measure, and ``supply_rejection_db`` is the smaller of the two. A failed ``.meas`` fails the bench, since ngspice would otherwise leave an old value in place.

The circuits before these changes, schematic, from ``signoff sim signoff/tunvik.toml driver --corner tt -j 1 --out build/sim/db-tt``, the same at ``ss`` and ``ff`` (runs db-ss and db-ff), and ``--corner ss --at rfac=0.8 --at cfac=0.8`` (run db-ssrclow), all at commit 646193d of branch driver-bench. We took the crossover frequency from each run's ``replica_loop.txt`` with the bench's own functions, by hand.

==========================  =======  =======  =======  =========  ===========================
Figure                      tt       ss       ff       ss-rc-low  Target
==========================  =======  =======  =======  =========  ===========================
tail_headroom_mv            70.2     14.9     116.5    −37.6      at least 25
dac_current_error_pct       1.62     −1.50    2.72     −10.46     between −5 and 5
mux_tail_margin_mv          88.1     12.6     135.8    −124.1     at least 0
replica_loop_gain_db        25.39    19.90    23.97    7.68
replica_phase_margin_deg    129.7    113.1    145.7    116.0
loop crossover (MHz)        639      281      1284     27
supply_rejection_100m_db    10.38    9.85     10.89    7.40
supply_rejection_1g_db      9.38     9.20     9.50     7.05
supply_rejection_db         9.38     9.20     9.50     7.05       at least 20 (tt, ss, ff)
==========================  =======  =======  =======  =========  ===========================

The rows ``tail_headroom``, ``dac_current`` and ``mux_tail_margin`` are judged at tt, ss and ff, and their ``_rc_low`` twins at ss with rfac = cfac = 0.8. The loop is stable everywhere, with 113 to 146° of phase margin. Five rows were missed on those circuits. The upper tail device has only 14.9 mV at ss and is out of saturation at the crossing, where the DAC gives 10.5 % short. The main mux's tail node sits at 47 mV there, far under VDSAT, and the loop's gain has fallen to 7.7 dB. Between 0.29 and 0.35 of any supply ripple reaches the line at tt, ss and ff, at both frequencies, and 0.44 at the crossing. These agree with the review's own runs (15 mV above VDSAT at ss, 25.4 and 7.7 dB of loop gain, 0.30 to 0.37 of the ripple). The sections Unit replica and supply rejection and Tail headroom describe the fixes, and section Results gives the rows as they now stand.

Open points
-----------

The three muxes draw 2.38 mW at tt against their 1.5 mW budget, and the driver 6.44 mW against 6.3 mW. The mux current is set by the RC into the pair, which the off-side bound and now the tail's headroom fix, and by the swing that holds that bound with low resistors. Trading pair width for gate swing saves little, because the mux's power goes with the product of the two.

The large-signal settling is 15.2 ps at tt and 14.8 ps at ss, against 10.1 and 12.2 ps before the pairs grew to 11 fins a unit and the window switches to 4 fins a slice, while the RC meets its bound at the locked corners. The rest is in the window gates' edges. With fast transistors and high resistors the mux RC is 10.84 ps, over its bound, and with fast transistors at 105 °C and 0.665 V the off side takes 3.62 %.

Supply rejection at ss is 20.24 dB against at least 20, and 15.2 dB at ss with low R and C, where no row holds it. The hold capacitors take about 1,560 µm² of grid, by far the driver's largest item.

A code change draws the switched lower gates' charge from ``vbn``, and ``vbn`` then refills its hold capacitors through the replica. In a transient of the static deck at tt (main 127 to 128 with 5 ns edges, run dactail-a5-tt's deck with ``tran 0.1n 400n``, ngspice, schematic, not kept as a bench) ``vbn`` fell by 2.3 mV and the tail current was 4.0 % short 20 ns after the change, 1.6 % short after 80 ns and within 1 % after about 120 ns, against about 280 ns with the former 2 kΩ·rfac filter. That is three blocks of 1024 bits, and only for a change of the MSB. With the former filter a change of the LSB alone settled to 0.1 % within 1 ns. With 1 ns edges the same transient stopped with a time step too small. In DATA the codes stand still, so this touches only the training's first blocks after each update.

The amplifier that sets ``vbm`` has its tail on ``vbn``. At the lower ``vbn`` of the new unit density (0.291 V at tt against 0.343 V) its former 2-fin devices drew 2.1 µA at tt instead of 5.2 µA (one-off DC point of the driver bench's DC deck, run dactail-a5-tt), so its stack now scales a unit's 56 over 84 fins to 4 over 6.

The supply current moves by 1.45 % at ss between main only and main 80 with post 48, and by 2.63 % with low resistors at ss.
