Clock path
==========

The bench's 6.25 GHz quadrature clocks enter ``clkin``, whose CMOS receivers give ``i``, ``ib``, ``q`` and ``qb``. An ``iqtrim`` in each path delays its clock under a 5-bit code, so that the I/Q skew can be trimmed. One ``dcc`` for I and one for Q then set the duty cycle under a 6-bit code, and ``clkbuf`` drives the four quarter-rate phase spines ``p0`` to ``p3`` that the retime flops, the pulse gates of the three ``cmlmux4``, ``clkdiv`` and later the duty and quadrature detectors take. All four blocks are static CMOS on SLVT devices, with a few exceptions: the varactors of the ``dcc`` are RVT, and the varactors and one PMOS of the ``iqtrim`` are LVT.

=======  ======================  =========  ==========================================================
Block    Ports                   Direction  Use
=======  ======================  =========  ==========================================================
clkin    ckip ckin ckqp ckqn     in         bench clock pins, I and Q pairs
clkin    i ib q qb               out        CMOS clocks, ``i`` follows ``ckip`` and ``q`` follows ``ckqp``
iqtrim   in                      in         ``i`` for the I trim, ``q`` for the Q trim
iqtrim   c4 … c0                 in         static CMOS code, MSB first, 31 − q for I and q for Q
iqtrim   out                     out        delayed clock, same polarity as ``in``
dcc      in                      in         ``out`` of the I or Q trim
dcc      c5 … c0                 in         static CMOS code, MSB first, 32 is the middle
dcc      out outb                out        corrected clock and its complement
clkbuf   ci cib cq cqb           in         ``out`` and ``outb`` of the I and Q correctors
clkbuf   p0 p1 p2 p3             out        phase spines: I, Q, I inverted, Q inverted
=======  ======================  =========  ==========================================================

Every block has ``vdd vss`` as its last two ports.

Clock source
------------

The bench drives each of the four pins from an ideal trapezoid source through 50 Ω. The lane bench uses exactly the same form, so the clock path sees the same edges in both.

=============  ==============================================================================
Pin            Source
=============  ==============================================================================
``ckip``       0 V to vdd, period 160 ps, each edge 15 ps from rail to rail, 80 ps between the
               50 % points of the rising and the falling edge (a 65 ps flat top)
``ckin``       the same from vdd to 0 V, so it falls while ``ckip`` rises
``ckqp``       as ``ckip``, 40 ps later
``ckqn``       as ``ckin``, 40 ps later
each pin       through 50 Ω, which is a board part and does not scale with rfac
=============  ==============================================================================

In ngspice this is ``Vckip ckip_src 0 pulse(0 {vdd} T0 15p 15p 65p 160p)`` with ``Rckip ckip_src ckip 50``, and ``pulse({vdd} 0 …)`` for the complement pins.

Receivers
---------

Each pin has two inverters, 2 fins and then 4 fins a side, so ``i`` follows ``ckip`` and ``ib`` follows ``ckin``. The first stage loads the 50 Ω source with well under 1 fF. A weak pair of cross-coupled 1-fin inverters between the two first-stage outputs of a pair holds the true and complement paths together.

The trims take only ``i`` and ``q``. Because ``ib`` and ``qb`` must see the same load as ``i`` and ``q`` for the pairs to stay balanced, the bench hangs a copy of the trim's first inverter (3 LVT PMOS fins, 2 SLVT NMOS fins) on each of them. The lane must do the same.

I/Q delay trim
--------------

The ``iqtrim`` delays both edges of its clock by the same amount, and a higher code gives more delay. The I trim gets code 31 − q and the Q trim gets q (``iq_code_i`` and ``iq_code_q`` of the logic). At q = 16 the two paths differ by one step, so the mid-code delays cancel at every corner. Each code of q moves Q against I by two steps of one path, and the skew spans about ±6.5 ps at tt.

The cell is four inverters in a row, from ``in`` through nodes ``a``, ``b`` and ``c`` to ``out``. Node ``a`` falls on the rising edge of ``in`` and node ``b`` on its falling edge. Each of the two nodes carries a bank of NMOS varactors of 1, 2, 4, 8 and 16 fins for bits 0 to 4, with the gate on the node and the source and drain on the inverted code bit ``cn``. With the bit at 1, ``cn`` is low and a channel forms while the node is high, so the node's falling edge has to remove the channel's charge. With the bit at 0 the varactor never inverts and adds only its overlap charge, which is the same at every code. One code step therefore adds one fin to each bank. The rising edge of ``out`` takes its step from bank ``a`` on the falling edge of ``a``, which a 2-fin NMOS drives, and the falling edge of ``out`` from bank ``b``, driven by 3 fins. Each output edge also gets a smaller share from the other bank while that node rises, and the PMOS sizes of the first two stages set this share so that the two edges move alike.

The idea comes from the ``dcc``. A switched varactor on a falling edge driven by an NMOS gives a step that hardly moves over the corners, because at ss the driver is weaker but the varactor also holds less charge. We keep PMOS-driven edges out of the step, since a SLVT PMOS loses more current from ff to ss than the NMOS (2.29 times against 2.00 for one fin at vdd). The varactors are LVT, whose step suits drivers of 2 and 3 fins and moves over the corners about as little as that of RVT. The mean step of one path is 0.208 ps at tt, 0.229 ps at ss and 0.205 ps at ff (see Results).

Stage 3 squares up the slow edge of ``b``, and stage 4 drives the ``dcc`` input, an inverter of 4+4 fins beside a pass gate of 3+3. The code buffers have 1, 1, 2, 4 and 8 fins for bits 0 to 4. Banks ``a`` and ``b`` draw their channel charge at opposite edges, so a buffer never carries the charge of more than twice its own fins at a time. A weaker buffer lets ``cn`` move during the edge and makes the upper bits worth less than their binary weight. Bits 4 and 3 are split into fingers of 4 fins, because the mismatch bench gives each device its own threshold offset, and a single 16-fin device would move each edge's step at the middle carry by 0.2 ps for 20 mV.

=========================  ==========================  ================================================
Device                     Size                        Reason
=========================  ==========================  ================================================
code buffers (``cn``)      1, 1, 2, 4, 8 fins a side   carry the channel charge of one bank at a time
stage 1 PMOS               3 fins, LVT                 about 2.6 SLVT fins, sets bank ``a``'s share
                                                       of the falling edge
stage 1 NMOS               2 fins                      weak, sets the step of the rising edge
stage 2 PMOS               4 fins                      fast rise of ``b``
stage 2 NMOS               3 fins                      sets the step of the falling edge, one fin more
                                                       than stage 1 because ``a``'s edge is slow
stage 3                    2 fins a side               squares up ``b``
stage 4                    4 fins a side               drives the ``dcc`` input
varactors                  LVT, 1 to 16 fins, bits     binary weight, flat step over the corners
                           4 and 3 as 4-fin fingers
=========================  ==========================  ================================================

Duty-cycle corrector
--------------------

The ``dcc`` makes the rising edge of ``out`` from the rising edge of ``in`` and the falling edge from the falling edge, through two cores of identical structure. Core a takes ``in`` through a pass gate and sets ``out`` about 40 ps later at tt. Core b takes ``in`` through an inverter and resets ``out`` the same time after the falling edge. The code moves the two delays in opposite directions, so it moves the width of the pulse and not its centre.

Each core is two inverters in a row. The first drives node ``f`` with a weak 2-fin NMOS and a strong 4-fin PMOS, so ``f`` falls slowly and rises fast. The second drives node ``r`` with a 5-fin PMOS that sets its slow rising edge and a 4-fin NMOS for a fast release. Node ``f`` carries a bank of NMOS varactors and node ``r`` a bank of PMOS varactors, 1, 2, 4, 8, 16 and 32 fins for bits 0 to 5. The gate of each varactor is on the node, and the code buffers drive its source and drain. An NMOS varactor with its source and drain at 0 V forms a channel while its gate is high and so slows the falling edge of ``f``. With them at vdd it never inverts and adds only its overlap charge. The PMOS varactors do the same for the rising edge of ``r``. Core a's banks are on when their bit is 0 and core b's when it is 1, so a larger code shortens the set delay, lengthens the reset delay and widens the pulse. One code step thus moves one fin in each of the four banks.

The fast release of every slow node matters for two reasons. Each node settles well inside the 80 ps half period, so a cycle does not depend on the one before, and a core's pulse is over before the other core's begins, so the output devices never fight. At ss the slow nodes take about 35 ps each.

Behind each core, ``e`` squares the slow edge, and then an inverter (``n``) and a pass gate (``p``) drive the set-reset output. On a set, ``pa`` turns on the 4-fin PMOS that pulls ``out`` high and ``na`` the 4-fin NMOS that pulls ``outb`` low. A reset from core b does the reverse. Weak 1-fin keepers hold both outputs between pulses and pull their crossings together. Both edges of ``out`` pass the same number of stages, an inverter in one path standing against a pass gate in the other, so the two cores and the two output edges see the same path.

We chose RVT for the varactors because the delay step of a switched RVT varactor hardly moves over the corners. At ss the drivers are slower, but the higher threshold lets the channel form later in the edge, and the two nearly cancel. The code range at ss is 1.07 times the range at ff, which lets one design meet the ±8 % range at its smallest and the 0.4 % step at its largest. A corrector that trims drive strength instead scaled by 2.4 times between ss and ff.

=========================  =======================  ================================================
Device                     Size                     Reason
=========================  =======================  ================================================
input inverter (core b)    4 fins a side            same delay as the pass gate of core a
input pass gate (core a)   3 fins a side            always on
``f`` driver               PMOS 4, NMOS 2           fast release, slow falling edge
``r`` driver               PMOS 5, NMOS 4           slow rising edge, fast release
varactors                  RVT, 1 to 32 fins        binary weight, flat step over the corners
code buffers               1, 1, 1, 2, 4, 8 fins    carry the channel charge of their banks
``e``, ``n``, ``p``        2 fins                   square the edges and equalise the stage count
output devices             4 fins                   drive the 20-fin clkbuf input
keepers                    1 fin                    hold the outputs between pulses
=========================  =======================  ================================================

Spine drivers
-------------

Each phase has two inverters. The first, 12 fins a side, drives the spine driver with a fan-out of 3. The spine driver is four fingers with 36 PMOS fins and 34 NMOS fins in all. The two extra PMOS fins balance the rise and fall of the spine. The width is set for the wire study: with every wire load doubled a spine carries 8 fF of wire beside about 13 fF of gate, and the driver still gives 14.0 ps edges (20 to 80 %) at ss, against 11.5 ps with the nominal 4 fF. The fingers are separate devices because each device gets its own threshold offset in the mismatch bench, so four fingers average the spine driver's offset down to about 10 mV. A weak 1-fin pair between the first-stage outputs of I and I inverted, and another for Q, holds each pair together. Each spine carries its estimate ``{4f*wire*cfac}``.

Clock path bench
----------------

``signoff sim signoff/tunvik.toml clockpath --corner CORNER`` runs ``python3 -m tunvik.bench clockpath``. It drives ``clkin`` from the clock source above, feeds ``i`` and ``q`` through the two trims to the two correctors and their outputs to ``clkbuf``, and loads each spine with three inverters of 36+36 fins. That is our estimate of the real loads in their current netlists: the pulse gates of the three muxes take 70 fins of each phase, the retime flops' clock pins 94 to 127 fins, and ``clkdiv`` and a detector input about 30 more. The load inverters run from their own supply, so the power figure counts ``clkin``, both trims with the copies of their first stage on ``ib`` and ``qb``, both correctors and ``clkbuf``, including the gate charge that ``clkbuf`` puts into the loads. The code pins of the trims and the correctors are driven through 1 kΩ with 5 ps edges. The transients start from zero with ``uic``, because the kit's models make the DC operating point singular at the code buffers, and the first cycles are not measured.

The first transient holds both corrector codes at 32 and q at 16 (the I trim at 15) for seven cycles and measures the last three. Duty is the high time at vdd/2 over 160 ps. The skew of each phase is the distance of its rising edge from an ideal grid of 40 ps steps placed at the mean of the four edges, and the spacing error is the worst error of the spacing between neighbouring phases, p3 to p0 included. The edge time is the worst 20 to 80 % time of any rising or falling edge of the four spines. ``spine_load_ff`` is the charge into the ``p0`` loads over one rising edge divided by vdd. ``iq_skew_mid_ps`` is the I/Q skew at the pair crossings, taken as the crossing of ``p1`` against ``p3`` less the crossing of ``p0`` against ``p2``, less 40 ps, and averaged over the rising and the falling crossings, so a late Q is positive. ``iqtrim_edge_2080_ps`` is the worst 20 to 80 % time of the two trims' outputs. The run also gives the delay from the source edge to the I pair crossing and to the rising crossing of the I trim's output, which the sweeps use to place their windows and codes.

The second transient sweeps the corrector codes with q at 16. The I corrector steps from 0 to 32 while the Q corrector steps from 31 to 63, and each code is held for two cycles because a code change disturbs the cycle it lands in. The duty of each code is read on ``p0`` or ``p1`` in the second cycle, in a window that opens a quarter period ahead of the cycle's pair crossing. Codes 31 and 32 are read on both and averaged, and ``dcc_codes.txt`` in the run folder keeps the whole table. A corrector's code must move in the quiet gap between the reset of one cycle and the set of the next, which is only about 25 ps wide at ss. The gap follows the corrector's input, which the trim delays by 16 to 34 ps, so the codes move 27 ps ahead of the rising crossing of the trim's output as found in the first transient. That is where an 8 ps lead on the source edge put them before the trim was added.

The third transient holds both corrector codes at 32 and steps q from 0 to 31, again two cycles a code, and reads the I/Q skew as above in the second cycle of each code. At ss the first cycle after a change reads up to 0.013 ps away from the second. A trim's code moves 12 ps before its own path's source edge, after the trim has passed the falling edge of its input and before the next rising edge arrives. ``iq_step_max_ps`` is the largest step of the skew between neighbouring codes and ``iq_step_mean_ps`` the mean step, so one path's mean step is half of it. ``iq_duty_shift_pct`` is the largest distance over the sweep of the duty of ``p0`` or ``p1`` from its value at q = 16. ``iq_codes.txt`` keeps the skew and both duties for every code.

Results
-------

Schematic (transistors), from ``signoff sim signoff/tunvik.toml clockpath --corner tt --out build/sim/clockside-clockpath-tt`` (and ``ss``, ``ff`` into ``clockside-clockpath-ss`` and ``clockside-clockpath-ff``):

======================  =======  =======  =======  ========================================
Figure                  tt       ss       ff       Target
======================  =======  =======  =======  ========================================
duty_p0_pct             50.27    50.82    49.99    50 at code 32
duty_p1_pct             50.27    50.81    49.99    50 at code 32
duty_p2_pct             49.69    49.06    50.01    50 at code 32
duty_p3_pct             49.69    49.06    50.02    50 at code 32
skew_ps                 0.33     0.82     0.11     at most 2
spacing_error_ps        0.66     1.64     0.22
edge_2080_ps            8.3      11.5     6.6      under 15 at ss
power_mw                0.50     0.43     0.61     2.0 at tt
spine_load_ff           13.4     11.8     15.8     13 at tt (estimate)
iq_skew_mid_ps          0.20     0.23     0.20     within ±0.5
iqtrim_edge_2080_ps     6.2      8.5      5.0
dcc_duty_code0_pct      41.25    41.07    41.04    at most 42 (code 32 less 8)
dcc_duty_code32_pct     50.27    50.82    49.99
dcc_duty_code63_pct     58.79    59.88    58.51    at least 58 (code 32 plus 8)
dcc_step_max_pct        0.31     0.36     0.31     at most 0.4
iq_skew_code0_ps        −6.46    −7.11    −6.37    −6 or lower
iq_skew_code31_ps       6.46     7.11     6.36     6 or higher
iq_step_max_ps          0.433    0.467    0.423    at most 0.5
iq_step_mean_ps         0.417    0.459    0.411    0.388 to 0.5 (one path 0.194 to 0.25)
iq_duty_shift_pct       0.13     0.05     0.18     as small as we can
======================  =======  =======  =======  ========================================

The spine drivers grew from 30 PMOS and 28 NMOS fins behind a 10-fin first stage to 36 and 34 fins behind 12, so that the spines keep to 15 ps at ss with every wire load doubled. Against the runs of the smaller drivers (``iqtrim-clockpath-tt``, ``-ss`` and ``-ff``, schematic), the spine edges at ss fell from 13.3 to 11.5 ps and the clock path's power rose from 0.48 to 0.50 mW at tt, from 0.42 to 0.43 mW at ss and from 0.59 to 0.61 mW at ff, and no other figure moved by more than 0.03 % of duty or 0.01 ps. At ss with wire = 2 (``signoff sim signoff/tunvik.toml clockpath --corner ss --at wire=2 --out build/sim/clockside-clockpath-ss-w2``, schematic) the edges take 13.95 ps, against 16.36 ps with the smaller drivers, and the power is 0.51 mW. The figures of the next two paragraphs come from the runs of the smaller drivers.

One path's mean step is 0.208 ps at tt, 0.229 ps at ss and 0.205 ps at ff, so the step moves by 12 % over the corners. The least margins are at ff for the mean step (6 % over 0.194 ps) and at ss for the largest step of the skew (6 % under 0.5 ps). The steps of the skew run from 0.407 to 0.426 ps at tt, 0.448 to 0.469 ps at ss and 0.392 to 0.433 ps at ff. They alternate a little with bit 0, whose buffer has as many fins as its banks, and the carry at q = 15 to 16, where both trims change every bit, is no larger than the rest. Over the whole code the duty of ``p0`` and ``p1`` moves by at most 0.18 % (ff), because the two edges of each trim move alike.

The trims themselves add 20 to 27 ps of delay at tt, 27 to 34 ps at ss and 16 to 23 ps at ff to each path (scratch runs of one trim between ``clkin`` and a ``dcc``, schematic, not kept), which cancels between I and Q. They also move the duty at code 32, from 50.17 % to 50.82 % at ss, from 50.28 % to 50.29 % at tt and from 50.30 % to 50.02 % at ff, against the bench without them. The correctors take this out. The two trims and the copies of their first stage on ``ib`` and ``qb`` add 0.03 mW at tt (0.45 mW before), and the trims' outputs have edges of 8.5 ps at ss, sharper than the spines' 11.5 ps.

The corrector's code range runs from −9.0 % to +8.5 % around code 32 at tt, from −9.7 % to +9.0 % at ss, and from −8.9 % to +8.5 % at ff, where it is smallest. The largest steps are those where many bits change. At ss the largest is from code 31 to 32 (0.36 %), followed by 39 to 40, 23 to 24 and 47 to 48, against a mean step of 0.30 %, so the upper banks count slightly more than their binary weight.

Clock bench
-----------

The clock bench closes the duty and I/Q loops around the clock path with device mismatch, at ss, where delays and so timing offsets are largest. ``signoff sim signoff/tunvik.toml clock --corner ss`` (or ``make clock``) runs ``python3 -m tunvik.bench clock``, and ``signoff run`` holds its worst duty error to the specification's 2 % and its seed count to 16.

Each of 16 fixed seeds gives every device of ``clkin``, both ``iqtrim``, both ``dcc``, ``clkbuf``, both ``dcdet``, ``qdet`` and their three comparators its own threshold offset, drawn with 20 mV sigma and written as ``delvtrand`` on the device. Every placed block gets its own renamed copy of its cell (``tunvik/mismatch.py``), and a copy's offsets depend only on the seed and the copy's name. The deck is ``benches/clock.sp``: the bench clocks through 50 Ω, the whole clock path, the three detectors on the spines and the same estimated spine loads as the clock path bench. The seeds run side by side, and each takes these steps.

1. The comparators alone (``benches/comparator_trim.sp``), inputs shorted at mid-rail behind the detector's capacitors, run the logic's 5-bit trim search on the transistors: from code 16, one run a decision, a 1 clearing the trial bit, all three comparators at once. The search pins each comparator's trip code, the first code that decides 1, and the bench writes the table that a comparator with that trip code gives (0 below it, 1 from it up), on which the logic's search ends where the transistors' did. A comparator that decides 1 at every code it tries takes one more run at code 0.
2. One run of the clock path holds the correctors at codes 16, 32 and 48 (q at 16), three cycles a code after two opening cycles, and reads the second cycle of each: the duty of each pair, the skew, and each detector's input, the mean of the gate output into ``inp`` less that into ``inn`` over a whole cycle. The first cycle after a code change is disturbed, and a measured cycle's gate outputs reach into the next cycle, hence three cycles.
3. The RTL's ``dcc_loop`` (the real module, in Icarus through cocotb, ``benches/clock/``) trims the comparators on their tables and then searches both corrector codes by SAR and four tracking steps, with each comparator deciding on the curve through the three points. The comparator's threshold at a trim is taken as zero half a code below the first code that decides 1, moving by the mean trim step at ss, 1.975 mV, from the detector bench.
4. One run at the final corrector codes steps q through 4, 16 and 28 and reads qdet's input, and a second loop run adds the I/Q search on that curve.
5. One more run holds the final codes, starts every RC node at the mean of its own gate output at those codes (interpolated over q), clocks the three comparators once at the source edge of its fourth cycle, and measures the true duty of each pair at the pulse-gate inputs, the four window widths, each phase's single-ended duty at mid-rail, the overlap and the I/Q skew in that cycle. The comparators sit behind their RC pairs and load nothing that the run measures.

The duty of a pair is taken at the crossings of ``p0`` against ``p2`` (and ``p1`` against ``p3``), which set the boundaries between the windows. Window 0 runs from Q's rising crossing to I's falling crossing, and so on round the cycle. The overlap of a pair is the pulse width that its two phases share beyond a half period each, which widens every window alike. The comparators leave the sweep runs, which read only the gate outputs, and sit in the trim and verifying runs. The sweeps use a 2 ps step: on seed 1 against 1 ps the detector inputs moved by at most 0.5 mV and the final codes were the same. The trim runs use 5 ps, which on seed 1 gave the same trip codes as 2 ps. The search found the same trip codes as the earlier sweep of all 32 codes for all nine comparators of seeds 1 to 3 at ss, on the present comparator (scratch runs of both, schematic, not kept). Two opening cycles instead of three moved seed 1's sweep inputs by at most 0.01 mV and its duties by under 0.001 % (scratch runs, schematic).

The last decision checks the comparator's model against the transistors on the input that each comparator really saw, the RC pair's difference as sclk rises. That input is not quite the gate outputs' mean, because the run starts from zero and the gate outputs pull the RC nodes for the first cycles (``rc_start_error_mv``).

Results
~~~~~~~

Schematic, from ``TUNVIK_JOBS=3 signoff sim signoff/tunvik.toml clock --corner ss --out build/sim/clockside-clock-ss`` (16 seeds, 20 mV sigma). Of the 48 last decisions, 46 agreed with the comparators' model on the input that each comparator saw, the RC pair's difference as sclk rises. Seed 10's qdet decided 0 at 1.45 mV against a modelled threshold of 1.01 mV, which lies within the code that the model cannot resolve, since a trim table only tells on which side of a code the threshold lies. Seed 15's Q ``dcdet`` decided 1 at −0.54 mV against a modelled 1.01 mV. That is 0.54 mV past the code, within half the 1.1 mV of ripple that the comparator's gates carry at ss, which the RC pair's difference does not show. The RC nodes moved by up to 6.5 mV from their started means before the decision.

=====================  ============  ==========================================================
Figure                 Value         Target
=====================  ============  ==========================================================
dcd_pct                0.71          at most 2 (the specification's row, worst of the seeds)
seeds                  16            at least 16
skew_max_ps            0.54          at most 3 (design review R16)
window_min_ps          38.76         40 less the eye-width budget's share
window_max_ps          40.81
overlap_max_ps         1.47
decision_misses        2             of 48, see above
cpu_minutes            41.1          30 in the plan (see below)
=====================  ============  ==========================================================

=====  ===========  ============  ======  ======  =======  ==========================  ==========================
Seed   Codes I, Q   q             Duty I  Duty Q  Skew ps  Windows ps                  Single-ended duty %
=====  ===========  ============  ======  ======  =======  ==========================  ==========================
1      34, 29       16            49.89   49.56   −0.01    39.6 39.7 40.4 40.3         50.06 49.19 50.26 49.99
2      27, 31       8             49.66   50.71   −0.52    40.8 40.3 40.1 38.8         49.84 50.69 50.61 49.48
3      25, 22       14            49.32   49.84   +0.09    39.2 40.5 40.5 39.7         49.85 49.88 50.95 50.13
4      24, 30       23            50.09   49.71   +0.20    39.6 39.9 39.8 40.6         50.03 49.48 49.78 50.04
5      30, 30       12            50.04   50.04   −0.42    40.5 39.6 40.2 39.7         49.80 50.03 49.63 50.10
6      29, 39       10            50.17   50.05   −0.23    40.4 39.7 40.0 39.9         49.62 49.66 49.23 49.53
7      31, 14       13            50.18   50.08   −0.54    40.7 39.4 40.4 39.5         49.28 49.72 49.05 49.62
8      34, 26       13            50.18   50.17   +0.28    40.0 40.3 39.5 40.3         50.22 49.24 49.93 48.92
9      28, 28       10            50.01   49.74   +0.05    39.7 39.8 40.2 40.2         49.76 49.42 49.89 49.90
10     30, 23       8             49.68   49.65   +0.00    39.5 40.0 40.5 40.1         50.10 49.24 50.54 49.85
11     29, 33       14            49.64   49.83   +0.12    39.5 40.3 40.2 40.0         49.22 49.53 49.86 49.82
12     31, 36       17            50.47   50.02   −0.16    40.6 39.5 39.8 40.2         50.92 49.83 50.07 49.86
13     20, 26       21            50.02   50.08   +0.01    40.1 40.1 39.8 40.1         49.57 49.86 49.55 49.72
14     35, 31       16            49.83   50.02   +0.53    39.4 40.7 39.6 40.4         49.89 49.74 50.36 49.61
15     29, 24       16            49.91   49.94   +0.01    39.9 40.0 40.0 40.1         49.43 49.76 49.57 49.91
16     33, 29       13            49.87   49.79   −0.27    40.0 39.7 40.5 39.9         50.11 49.59 50.24 49.99
=====  ===========  ============  ======  ======  =======  ==========================  ==========================

The corrector codes spread from 14 to 39, so mismatch moves the duty before correction by up to about 5.5 % (18 codes of 0.3 %), inside the ±8 % range. After correction the worst pair is 0.71 % from 50 %, in seed 2, about two corrector steps. Half a step comes from the search, which ends on the last code whose decision was 0, and the rest from the detectors: the copies' own mismatch and the comparator's residual, which the trim leaves at half a code (1 mV, 0.08 % of duty) in every seed. The I/Q search leaves at most 0.54 ps of skew, under a fifth of the budget. The windows stay within 1.24 ps of 40 ps, and seed 2 has the narrowest, 38.76 ps. These runs carry the larger spine drivers and the comparator with 32 pair fingers and SLVT banks. The run before them (``build/sim/clock``, on the smaller drivers and the first comparator) gave 0.74 %, 0.58 ps and 39.08 to 41.02 ps, and seed 1 came out at the same codes in both.

The plan allowed 30 CPU minutes for the 16 seeds. The run above took 41.1 CPU minutes, counted over the whole bench (every ngspice run, the loops' simulator and the bench's own Python), and 16.2 minutes of wall time on 3 cores, while the machine also ran a place-and-route flow and other benches. Its ngspice runs took 39.5 minutes: 6.1 for the trim searches, 11.4 and 11.8 for the two sweeps and 10.2 for the verifying runs. The loops took 1.7 minutes of wall time in all. The earlier figure of 50 minutes counted each loop run's CPU as all the child processes that ended while it ran, which with the seeds side by side took in other seeds' ngspice runs, about 5 of the 50 minutes. The bench now searches each comparator's trim on the transistors in five short runs instead of sweeping all 32 codes, opens every clock run with two cycles instead of three, ends the sweeps one cycle sooner, and clocks the comparators in the verifying run's measured cycle instead of three cycles later. The attempts on the clock bench's CPU give each step with its run. In the CI run of commit a3614a3 (``.ci/run`` in a fresh clone, 4 seeds side by side beside the lanes and the flow) the same bench took 27.6 CPU minutes, inside the plan's 30, with the same figures as the run above.

R9: the lane with the worst seed
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make lane-worst-seed`` runs the lane at ss with the offsets of the seed whose narrowest window is narrowest (seed 2, 38.76 ps, in ``build/sim/clockside-clock-ss``) on every device of both ``iqtrim``, both ``dcc`` and ``clkbuf``, and with that seed's final codes and trims. The rest of the lane carries no offsets.

The run (``TUNVIK_CLOCK_SEED=$(python3 -m tunvik.clock_bench narrowest build/sim/clockside-clock-ss) TUNVIK_LANE_JOBS=1 signoff sim signoff/tunvik.toml lane --corner ss --at wire=1 --out build/sim/lane-worst-seed``, schematic, on the spine driver of 36 and 34 fins) sent 127 bits of PRBS7 with 0 errors, at the codes 6/86/33/3 that the RTL trained on the ss model. Its simulations took 12.5 CPU minutes.

==================  ===========  ==============
Figure              Worst seed   No offsets
==================  ===========  ==============
bit_errors          0            0
eye_height_mv       68.08        63.90
eye_width_ui        0.869        0.869
energy_pj_per_bit   0.392        0.392
model_eye_ratio     1.045        1.113
ami_eye_ratio       1.084        1.155
==================  ===========  ==============

The column with no offsets is the same lane with both correctors at code 32 and q at 16 (``TUNVIK_LANE_JOBS=2 signoff sim signoff/tunvik.toml lane --corner ss --at wire=1 --out build/sim/studies-lane-ss``, schematic). The ratios are the model's and the AMI run's eye height over the transistors' (71.12 and 73.81 mV). Seed 2's clocks cost no width we can see (0.86915 against 0.86899 UI), and its height came out 4.2 mV higher, since the seed's window timing moves the sampling point (0.547 UI against 0.480 UI from the start of the bit). On the earlier clock run and the smaller spine driver, seed 3 (39.08 ps) gave 65.96 mV and 0.839 UI against 63.77 mV and 0.867 UI with no offsets.

Eye-width budget
~~~~~~~~~~~~~~~~

The Tunvik architecture (section Budgets) closes the eye by 20.2 ps at most: 1 % of duty error of opposite sign on I and Q (3.2 ps on one window), 3 ps of I/Q skew, 2 ps of skew between the taps and 12 ps of residual ISI, which leaves 0.50 UI open. With the clock bench's figures the clock terms shrink to what the seeds show.

==========================================  ============  =========================================================
Term                                        Budget        Measured at ss (schematic)
==========================================  ============  =========================================================
Duty error of I and Q, on one window        3.2 ps        within the next row: the worst duty error is 0.71 %
I/Q skew                                    3 ps          0.54 ps at most over 16 seeds
Both together, narrowest window             6.2 ps        1.24 ps (38.76 ps, seed 2), clock bench
Tap skew and residual ISI                   14 ps         lane with no offsets: 5.3 ps closed in all
Whole eye, worst seed's clocks              20.2 ps       5.2 ps closed, 0.869 UI open (``make lane-worst-seed``)
==========================================  ============  =========================================================

Open points
-----------

Every figure above meets its target at every corner, and the clock bench's seeds met the duty and skew budgets with room to spare. The spine loads of the clock path and clock benches are estimates; the lane carries the real ones, the detectors' gates included. The corrector's step at ss is 0.36 %, 10 % under its bound, and the trim's mean step at ff is 6 % over its lower bound. The clock bench still costs more than the plan's 30 CPU minutes (``clock-cpu`` in the pending list). The lane of R9 above ran with seed 2, the narrowest window of the present clock run.

The bench now costs 10.3 CPU minutes at tt, 10.6 at ss and 12.1 at ff. These runs shared the machine with other work and with one more run each, and the bench without the trims took 4.5 minutes at tt under the same conditions (2.6 minutes on a quieter machine earlier). At tt the three transients took 0.5, 4.6 and 5.2 minutes of wall time, so the third costs about as much as the second, and the trims add about a tenth to each. This is more than a block bench should take. Reading the first cycle of each code instead of the second would halve the third transient, at the cost of errors of up to 0.013 ps in the skew at ss.
