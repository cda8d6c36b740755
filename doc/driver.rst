Driver, tap muxes and bias
==========================

The line is driven by ``txdrv``, a current-mode driver with four differential pairs (pre, main, post and null) on two shared 50 Ω loads. Each pair gets its tail from a binary-weighted DAC, and the four DACs share 128 units of 70 µA at tt. Three ``cmlmux4`` blocks, one for each cursor, turn the four quarter-rate streams of the retime block into 25 Gb/s CML at the pair gates. ``txbias`` mirrors the host's reference current to the unit cells (``vbn``) and biases the mux tails (``vbm``) for a fixed gate swing.

Normal operation
----------------

Leg k of each mux steers its tail during window k (the AND of ``pk`` and ``p(k+1)``), so the line carries legs 0, 1, 2 and 3 in turn. A one on the main stream drives ``mainp`` high, and the main pair then pulls ``txn`` down, so ``txp`` rises. The pre and post pairs are cross-wired, so a one on their streams lowers ``txp`` and their codes are magnitudes of negative taps. The null pair has both gates at ``vdd``, so its units split evenly between the loads and carry no signal.

The logic keeps pre + main + post + null = 128, so the supply current and the output common mode do not move when the taps do. At tt the driver draws 9.1 mA, and at main 128 the outputs sit at 0.472 V common mode with the lowest level at 0.362 V. IREF is 50 µA scaled by 1/rfac, so the unit current follows the load resistors and the swing holds over the corners (58.3 µA at ss, 87.5 µA at ff).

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
tap pair devices                 RVT, 7 fins a unit     at most 4 % off-side current at ss with 0.45 Vppd on the gates
main pair                        896 fins a side        128 units
post and pre pairs               336 and 112 fins       48 and 16 units, same current density as main
null pair                        168 fins a side        24 units a side at full null (48)
unit current source              two LVT of 28 fins     stacked for output resistance, 2.5 µA a fin, knee near 0.12 V
code switching                   gate of each bit       a switch between ``vbn`` and ``vss`` keeps the current path free
txbias replica                   two LVT of 20 fins     50 of 70 µA, drain held 0.17 V under the gate by 3.4 kΩ·rfac
txbias swing reference           10.8 kΩ·rfac           carries a copy of half of IREF (two LVT of 9 fins), 0.27 V
txbias slice replica             one mux slice          10 kΩ·rfac load, data and window switches on, 40-fin RVT tail
txbias amplifier                 SLVT pair of 4 fins    5 µA, sets ``vbm`` (0.28 to 0.35 V) so the replica's load drops 0.27 V
mux slice                        27 µA at tt            ``slices = nint(2 + 0.57·units)``: 75, 29 and 11
mux load                         10 kΩ·rfac / slices    about 0.27 V at tt, 2 % over 9.8 kΩ so a slice needs less headroom
mux tail                         RVT, 40 fins a slice   vdssat near 0.1 V at the crossing, and ``vbm`` stays in the amplifier's range
window switch                    SLVT, 4 fins a slice   65 mV at ss with low R and C, which leaves the tail in saturation
data switch                      SLVT, 2 fins a slice   the retime flops' load, source 0.18 V up at ss with low R and C
===============================  =====================  ===============================================================

The unit current source holds its current against the source node of the pair, which sits at 0.17 V at ss. A switch in the current path took 54 mV there in the first version, which left the source in its knee, 6 % short of current and sensitive to the code. We now switch each bit's gate instead, and the resistor in the replica's diode puts the replica's drain near the pairs' source node, so the mirror ratio holds within 2 % over the corners.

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
========  =====================  ===================  ==============

We chose RVT at 7 fins a unit (896). It meets the 4 % bound at the smallest gate swing allowed and leaves about 55 mV above the unit cell's knee at ss. The bound is read at ss, where the driver bench's DC point (main 128, the main mux held with ``outp`` high) gives 2.09 % at the mux's own 0.55 Vppd.

The tap muxes
-------------

Each leg is a data pair on a window switch, and the four window switches share one tail. The window gates are CMOS AND gates of adjacent phases inside the block. Their rising path is a third stronger than the falling one, so the next window opens just before the last one closes. With equal paths the tail starved for a moment at each handover and the gate swing dipped by 10 %. A stronger skew held current in the closing leg and slowed the mux's settling.

The main pair and the mux's own devices load each mux output with about 55 fF, counting the Miller charge through the pads. The mux's RC into that load is 8.2 ps at ss, from the AC impedance at the pair gates in the DC point (7.4 ps before the tail change of the previous section). The large-signal edge settles more slowly, with a fitted 11.8 ps at ss, because the window gates take about 10 ps to hand the tail from one leg to the next.

Driver bench
------------

``signoff sim signoff/tunvik.toml driver --corner CORNER`` runs ``python3 -m tunvik.bench driver``. It places the three muxes on ``txdrv`` with ``txbias`` biasing both, and 200 fF·cfac pads on ``txp`` and ``txn`` with 100 Ω across them. The phases (6.25 GHz, 50 % duty) and the twelve complementary data streams come from PWL sources with 15 ps edges through 50 Ω and a CMOS inverter, and their nets carry the phase spine and cursor stream loads. The line pattern is 8 zeros and then six runs of 8 bits.

A DC point at main 128 gives the off-side share from the output voltages, the source node and the mux tail node, and an AC probe at the main pair gates gives the mux RC. Two transients then run side by side, one at main 128 and one at main 80 with post 48. Swing and de-emphasis are read at the bit centres of the first and last bits of each run, and the worst run is reported. A run fails if the output's polarity is wrong, a run is missing or a crossing shows inside a run. The supply currents are averages over whole 160 ps cycles, and ``driver_power_mw`` counts ``txdrv`` and ``txbias`` together. The same DC point also gives the tail stacks' headroom and the replica loop's gain, and a plain deck beside it gives the supply rejection (see Headroom, replica loop and supply rejection below). The DC point and the supply deck run side by side, then the two transients. One run took 38 to 40 CPU seconds by the bench's own count in the runs below (db-tt to db-ssrclow).

Results
-------

Schematic (transistors), from ``signoff sim signoff/tunvik.toml driver --corner tt --out build/sim/drivermend-a1-tt`` and the same at ``ss`` and ``ff`` (runs drivermend-a1-ss and drivermend-a1-ff). These runs predate the tail change in section Tail headroom, whose table gives the rows as they are now:

=========================  =======  =======  =======  ===============================
Figure                     tt       ss       ff       Target
=========================  =======  =======  =======  ===============================
swing_vppd                 0.443    0.383    0.497    at least 0.35 (swing_main)
deemphasis_db              11.06    10.24    11.30    at least 8 (deemphasis)
off_side_pct               1.43     2.09     1.50     at most 4 at ss
off_side_gate_vppd         0.549    0.551    0.557
common_mode_v              0.472    0.444    0.505    about 0.476 at tt
lowest_level_v             0.362    0.348    0.381    about 0.36 at tt
gate_swing_vppd            0.567    0.559    0.570    at least 0.45 at ss
mux_tau_ps                 7.17     7.44     6.76     at most 10
gate_settling_ps           10.1     12.2     8.1
source_node_v              0.208    0.174    0.243    above 0.12
source_node_min_v          0.170    0.147    0.200    above 0.12
mux_tail_v                 0.187    0.130    0.225
idd_main_only_ma           9.07     7.33     11.47    128 units, 8.96 at tt
idd_deemph_ma              9.20     7.51     11.60
idd_change_pct             1.36     2.51     1.12
mux_power_mw               2.45     1.95     3.24     1.5 at tt (three muxes)
driver_power_mw            6.48     5.03     8.58     6.3 at tt
=========================  =======  =======  =======  ===============================

Against the first bias (runs drivermend-base-tt, -ss and -ff of the same command), the swing row's margin grew at every corner (0.0918, 0.0278 and 0.1467 Vppd before, 0.0934, 0.0326 and 0.1473 now) and so did the de-emphasis row's (3.00, 2.06 and 3.29 dB before, 3.06, 2.24 and 3.30 now). The source node's minimum fell by 6 to 10 mV, since the larger gate swing puts the pairs' crossing lower.

The crossed corners, each run once with ``--at`` on top of the named corner (``signoff sim signoff/tunvik.toml driver --corner ss --at rfac=0.8 --at cfac=0.8 -j 1 --out build/sim/drivermend-a1-ssrclow``, and likewise drivermend-sscold with ``--corner ss --at temp=-20``, drivermend-ffhot with ``--corner ff --at temp=105 --at vdd=0.665`` and drivermend-ffrchigh with ``--corner ff --at rfac=1.2 --at cfac=1.2``), schematic:

=================  =========  ==========  =========  ==========
Figure             ss-cold    ff-hot      ss-rc-low  ff-rc-high
=================  =========  ==========  =========  ==========
swing_vppd         0.401      0.464       0.412      0.418
deemphasis_db      10.74      10.85       9.80       10.87
off_side_pct       0.45       3.26        3.75       1.39
gate_swing_vppd    0.540      0.584       0.520      0.602
mux_tau_ps         7.45       6.55        5.41       9.58
source_node_min_v  0.130      0.152       0.121      0.211
mux_tail_v         0.168      0.119       0.047      0.280
idd_change_pct     1.57       2.82        6.35       0.85
=================  =========  ==========  =========  ==========

With the first bias, ss-rc-low gave 8.81 % off side and 0.427 Vppd of gate swing, and ff-hot 4.04 %.

Headroom, replica loop and supply rejection
-------------------------------------------

The driver bench also reads how much room the tail stacks have, how hard the mux replica loop holds, and how much supply ripple reaches the line. All of it is taken at main 128, with the main mux held as in the DC point above (window 0 open, every data stream high). We print these figures against the Tunvik design review, section Review of the built lane (R23 to R25).

Headroom is VDS less VDSAT, with VDSAT from BSIM-CMG's operating-point values (``@n.xdriver.nmainupper7[vdssat]`` and so on) and VDS from the node voltages. ``tail_headroom_mv`` is the smallest over the upper devices of the main DAC's bits 0 to 7, each between ``smain`` and its ``mainmidk``. At main 128 only bit 7 conducts, and the seven idle bits read about 50 mV more at tt, so bit 7 sets the figure. ``dac_current_error_pct`` sums the upper devices' drain currents and compares the sum with 128 units of 70 µA/rfac. The bench refuses the figure if that sum and the main pair's two drain currents differ by more than 1 %, which catches a renamed device or a sign slip. ``mux_tail_margin_mv`` is the same headroom for ``Ntail`` of the main mux, whose source is ground. If a circuit renames any of these devices or nodes, ngspice stops with an error or leaves a line unprinted, and the bench fails.

For the replica loop, the DC point's control block turns the gate probe off and gives ``Vloop`` in ``txbias`` an AC value of 1 with ``alter``, then sweeps from 1 kHz to 100 GHz. The loop gain is the return ratio −v(tailref)/v(slicegate), since the signal runs from the replica slice's gate round to the amplifier's output. Voltage injection suits this point. The gate side draws no DC current, and near the crossover its 0.4 fF is hundreds of kΩ against a few kΩ on the amplifier's side, where ``vbm``'s filter loads it with the mux tail gates (about 43 fF at tt). ``replica_loop_gain_db`` is the gain at 1 kHz, and the bench checks that the first two points agree within 0.1 dB. ``replica_phase_margin_deg`` is the smallest margin over the 0 dB crossings. If the gain never crosses 0 dB in the sweep, the bench prints a line saying so and no figure.

The supply rejection comes from ``benches/driver_supply.sp``, a plain deck that a designer can run by hand. It holds the driver part of the bench (three muxes, ``txbias``, ``txdrv`` at main 128, the 200 fF·cfac pads and 100 Ω) with the same held inputs, and puts an AC ripple of 1 V on the IP supply that feeds ``txdrv``, the muxes and ``txbias``. The bench inverters and IREF stay on a clean supply. Two ``.meas ac`` lines read the differential output per volt of ripple at 100 MHz and at 1 GHz. The bench writes ``corner.spice``, ``cells.spice`` and ``stimulus.spice`` (the held levels and the code pins) into the ``supply`` folder of its run folder, so the deck reruns by hand from there as the lane's does (see the lane page). In run db-tt, ``SPICE_USERINIT_DIR=../../../../spice ngspice -b ../../../../../../../benches/driver_supply.sp`` in ``build/sim/db-tt/spec/driver/tt/supply`` printed the same two measures as the bench. The rejection is −20 log10 of each measure, and ``supply_rejection_db`` is the smaller of the two. A failed ``.meas`` fails the bench, since ngspice would otherwise leave an old value in place.

Today's circuits, schematic, from ``signoff sim signoff/tunvik.toml driver --corner tt -j 1 --out build/sim/db-tt``, the same at ``ss`` and ``ff`` (runs db-ss and db-ff), and ``--corner ss --at rfac=0.8 --at cfac=0.8`` (run db-ssrclow), all at commit 646193d of branch driver-bench. We took the crossover frequency from each run's ``replica_loop.txt`` with the bench's own functions, by hand.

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

The rows ``tail_headroom``, ``dac_current`` and ``mux_tail_margin`` are judged at tt, ss and ff, and their ``_rc_low`` twins at ss with rfac = cfac = 0.8. The loop is stable everywhere, with 113 to 146° of phase margin. Five rows are missed on today's circuits and stand in the pending list. The upper tail device has only 14.9 mV at ss and is out of saturation at the crossing, where the DAC gives 10.5 % short. The main mux's tail node sits at 47 mV there, far under VDSAT, and the loop's gain has fallen to 7.7 dB. Between 0.29 and 0.35 of any supply ripple reaches the line at tt, ss and ff, at both frequencies, and 0.44 at the crossing. These agree with the review's own runs (15 mV above VDSAT at ss, 25.4 and 7.7 dB of loop gain, 0.30 to 0.37 of the ripple). The fixes are the review's and are not built here.

Open points
-----------

The swing and de-emphasis rows are met at every corner. The points below are not.

The three muxes draw 2.47 mW at tt against their 1.5 mW budget, and the driver 6.48 mW against 6.3 mW. The mux current is set by the RC into the 896-fin pair, which the off-side bound fixes, and by the swing that holds that bound with low resistors. Trading pair width for gate swing saves little, because the mux's power goes with the product of the two.

The large-signal settling is over 10 ps at ss (11.8 ps) and now at tt and ff with high R and C too (11.7 and 12.1 ps, 10.1 and 10.5 before the tail change), while the RC meets it. The remaining time is in the window gates' edges and in the larger source and tail nodes.

The supply current moves by 2.5 % at ss between main only and main 80 with post 48. In a one-off DC point of the same deck at ss, the main pair's source node rose from 0.175 V at main 128 to 0.230 V at main 80, and the stacked unit still gains a little current from it. With low resistors at ss the move is 6.3 %.

The tail headroom, DAC current and supply rejection rows missed above wait on the fixes of the design review's R23 and R25.

At ss with low resistors the source node's minimum is 0.117 V (0.121 V before the tail change), at the unit's knee of about 0.12 V. More fins in the tap pairs would lift the source node and lower the off side further, at the cost of the muxes' load.
