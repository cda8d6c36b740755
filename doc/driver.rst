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
txbias slice replica             one mux slice          9.8 kΩ·rfac load, data and window switches on, 10-fin tail
txbias amplifier                 SLVT pair of 4 fins    sets ``vbm`` so the replica's load drops 0.27 V
mux slice                        28 µA at tt            ``slices = nint(2 + 0.57·units)``: 75, 29 and 11
mux load                         9.8 kΩ·rfac / slices   about 0.27 V of single-ended swing at tt
mux tail                         LVT, 10 fins a slice   as the replica's tail, so its current holds in or out of saturation
window and data switches         SLVT, 2 fins a slice   about 0.1 V each at ss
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

``txbias`` now sets ``vbm`` by constant-swing replica bias. A copy of half of IREF through 10.8 kΩ·rfac gives a swing reference 0.27 V under ``vdd``. A replica of one mux slice (its share of the load, 9.8 kΩ·rfac, a data and a window switch held on and a 10-fin tail) hangs from ``vdd``, and a 5 µA amplifier drives the tail gate until the replica's load drops as much as the reference. The replica has the same switches as a mux leg, so the muxes get the current that the swing needs even where the tail device leaves saturation. At ss with low resistors that happens with the tail node at 0.047 V, and the amplifier lifts ``vbm`` to 0.41 V against 0.31 V at tt (one-off DC points).

The reference is a tenth over the former 0.245 V. With the full current back, a gate swing of 0.49 Vppd still left the main pair's off side at about 4.8 % at that crossing (one-off DC points with ideal tails, ngspice, schematic, not kept as a bench), and the larger swing takes it to 3.75 % (run drivermend-a1-ssrclow). The muxes draw 3.50 mA at tt against 3.28 mA before (runs drivermend-a1-tt and drivermend-base-tt), which raises the driver part's supply current (``txdrv``, the muxes and ``txbias``) by 1.8 %, from 12.53 to 12.75 mA. The DC gate swing of the driver bench now lies between 0.518 Vppd (ss with low resistors) and 0.582 Vppd (ff with high resistors) over the locked and crossed corners (the runs below), against 0.419 to 0.584 Vppd before (drivermend-base-ssrclow and the crossed-corner study's ff-rc-high run). What spread is left comes from the copy of IREF and the amplifier's offset of a few millivolts.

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

A DC point at main 128 gives the off-side share from the output voltages, the source node and the mux tail node, and an AC probe at the main pair gates gives the mux RC. Two transients then run side by side, one at main 128 and one at main 80 with post 48. Swing and de-emphasis are read at the bit centres of the first and last bits of each run, and the worst run is reported. A run fails if the output's polarity is wrong, a run is missing or a crossing shows inside a run. The supply currents are averages over whole 160 ps cycles, and ``driver_power_mw`` counts ``txdrv`` and ``txbias`` together. One run takes about 90 CPU seconds.

Results
-------

Schematic (transistors), from ``signoff sim signoff/tunvik.toml driver --corner tt --out build/sim/dactail-a5-tt`` and the same at ``ss`` and ``ff`` (runs dactail-a5-ss and dactail-a5-ff), branch dac-tail:

=========================  =======  =======  =======  ===============================
Figure                     tt       ss       ff       Target
=========================  =======  =======  =======  ===============================
swing_vppd                 0.435    0.387    0.487    at least 0.35 (swing_main)
deemphasis_db              11.32    10.71    11.60    at least 8 (deemphasis)
off_side_pct               1.51     2.08     1.67     at most 4 at ss
off_side_gate_vppd         0.544    0.553    0.557
common_mode_v              0.474    0.440    0.507    about 0.476 at tt
lowest_level_v             0.364    0.342    0.385    about 0.36 at tt
gate_swing_vppd            0.561    0.559    0.570    at least 0.45 at ss
mux_tau_ps                 8.19     8.87     7.58     at most 10
gate_settling_ps           13.9     15.3     10.7
source_node_v              0.251    0.216    0.284    above 0.12
source_node_min_v          0.187    0.168    0.211    above 0.12
mux_tail_v                 0.189    0.129    0.225
idd_main_only_ma           9.02     7.48     11.34    128 units, 8.96 at tt
idd_deemph_ma              9.14     7.59     11.49
idd_change_pct             1.29     1.47     1.35
mux_power_mw               2.43     1.95     3.25     1.5 at tt (three muxes)
driver_power_mw            6.44     5.08     8.50     6.3 at tt
=========================  =======  =======  =======  ===============================

Against the replica with a fixed drop and the 7-fin pairs (runs dactail-base-tt, -ss and -ff of the same command on the parent commit), the swing fell by 8 and 10 mVppd at tt and ff and grew by 4 mVppd at ss (0.443, 0.383 and 0.497 Vppd before), and meets its row with 0.037 Vppd to spare at ss, and de-emphasis grew at every corner (11.06, 10.24 and 11.30 dB before). The supply current moves less between the two codes at tt and ss (1.36 and 2.51 % before) and a little more at ff (1.12 % before). The muxes' RC grew from 7.17, 7.44 and 6.76 ps and their large-signal settling from 10.1, 12.2 and 8.1 ps, with the wider pairs.

The crossed corners, each run once with ``--at`` on top of the named corner (``signoff sim signoff/tunvik.toml driver --corner ss --at rfac=0.8 --at cfac=0.8 --out build/sim/dactail-a5-ssrclow``, and likewise dactail-a5-sscold with ``--corner ss --at temp=-20``, dactail-a5-ffhot with ``--corner ff --at temp=105 --at vdd=0.665`` and dactail-a5-ffrchigh with ``--corner ff --at rfac=1.2 --at cfac=1.2``), branch dac-tail, schematic:

=================  =========  ==========  =========  ==========
Figure             ss-cold    ff-hot      ss-rc-low  ff-rc-high
=================  =========  ==========  =========  ==========
swing_vppd         0.400      0.464       0.461      0.404
deemphasis_db      11.13      11.24       10.66      11.40
off_side_pct       0.53       3.52        3.36       1.42
gate_swing_vppd    0.521      0.593       0.516      0.613
mux_tau_ps         8.29       7.82        6.88       10.37
gate_settling_ps   15.9       11.6        12.3       15.1
source_node_min_v  0.144      0.172       0.150      0.211
mux_tail_v         0.176      0.113       0.049      0.274
idd_main_only_ma   7.44       11.24       11.18      7.63
idd_change_pct     1.21       1.86        2.58       1.13
=================  =========  ==========  =========  ==========

Before the tail's mend (runs drivermend-a1-sscold, -ffhot, -ssrclow and -ffrchigh) these gave 0.401, 0.464, 0.412 and 0.418 Vppd of swing, 0.45, 3.26, 3.75 and 1.39 % off side, 7.45, 6.55, 5.41 and 9.58 ps of mux RC, and 1.57, 2.82, 6.35 and 0.85 % of current change. With slow transistors and low resistors the main DAC now gives its full current (11.18 mA at main 128 against 10.01 mA before), which is why the swing there grew by 49 mVppd.

Open points
-----------

The swing and de-emphasis rows are met at every corner. The points below are not.

The three muxes draw 2.43 mW at tt against their 1.5 mW budget, and the driver 6.41 mW against 6.3 mW. The mux current is set by the RC into the pair, which the off-side bound and now the tail's headroom fix, and by the swing that holds that bound with low resistors. Trading pair width for gate swing saves little, because the mux's power goes with the product of the two.

The large-signal settling at ss is 15.3 ps against 10 ps (12.2 ps before the pairs grew to 11 fins a unit), while the RC meets its bound. The rest is in the window gates' edges. With fast transistors and high resistors the mux RC is 10.37 ps, just over its bound, and with fast transistors at 105 °C and 0.665 V the off side takes 3.52 % (3.26 % before).

Supply rejection at ss is −20.5 dB at 100 MHz against at most −20, and the hold capacitors take about 1,560 µm² of grid, by far the driver's largest item.

A code change draws the switched lower gates' charge from ``vbn``, and ``vbn`` then refills its hold capacitors through the replica. In a transient of the static deck at tt (main 127 to 128 with 5 ns edges, run dactail-a5-tt's deck with ``tran 0.1n 400n``, ngspice, schematic, not kept as a bench) ``vbn`` fell by 2.3 mV and the tail current was 4.0 % short 20 ns after the change, 1.6 % short after 80 ns and within 1 % after about 120 ns, against about 280 ns with the former 2 kΩ·rfac filter. That is three blocks of 1024 bits, and only for a change of the MSB. With the former filter a change of the LSB alone settled to 0.1 % within 1 ns. With 1 ns edges the same transient stopped with a time step too small.

The amplifier that sets ``vbm`` has its tail on ``vbn``. At the lower ``vbn`` of the new unit density (0.291 V at tt against 0.343 V) its two 2-fin devices draw 2.1 µA at tt instead of 5.2 µA (one-off DC point of the driver bench's DC deck, run dactail-a5-tt), and its sizes should follow.

The supply current moves by 1.5 % at ss between main only and main 80 with post 48, and by 2.6 % with low resistors at ss.
