Clock path
==========

The bench's 6.25 GHz quadrature clocks enter ``clkin``, whose CMOS receivers give ``i``, ``ib``, ``q`` and ``qb``. One ``dcc`` for I and one for Q set the duty cycle under a 6-bit code, and ``clkbuf`` drives the four quarter-rate phase spines ``p0`` to ``p3`` that the retime flops, the pulse gates of the three ``cmlmux4``, ``clkdiv`` and later the duty detectors take. All three blocks are static CMOS on SLVT devices, except the varactors of the ``dcc``, which are RVT.

=======  ======================  =========  ==========================================================
Block    Ports                   Direction  Use
=======  ======================  =========  ==========================================================
clkin    ckip ckin ckqp ckqn     in         bench clock pins, I and Q pairs
clkin    i ib q qb               out        CMOS clocks, ``i`` follows ``ckip`` and ``q`` follows ``ckqp``
dcc      in                      in         ``i`` for the I corrector, ``q`` for the Q corrector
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

The correctors take only ``i`` and ``q``. Because ``ib`` and ``qb`` must see the same load as ``i`` and ``q`` for the pairs to stay balanced, the bench hangs an inverter of 6+4 fins on each of them, which is about the input of a ``dcc``. The lane must do the same.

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

Each phase has two inverters. The first, 10 fins a side, drives the spine driver with a fan-out of 3. The spine driver is four fingers with 30 PMOS fins and 28 NMOS fins in all. The two extra PMOS fins balance the rise and fall of the spine, and the width gives 13 ps edges (20 to 80 %) at ss into the spine's 4 fF of wire and about 13 fF of gate. The fingers are separate devices because each device gets its own threshold offset in the mismatch bench, so four fingers average the spine driver's offset down to about 10 mV. A weak 1-fin pair between the first-stage outputs of I and I inverted, and another for Q, holds each pair together. Each spine carries its estimate ``{4f*wire*cfac}``.

Clock path bench
----------------

``signoff sim signoff/tunvik.toml clockpath --corner CORNER`` runs ``python3 -m tunvik.bench clockpath``. It drives ``clkin`` from the clock source above, feeds ``i`` and ``q`` to the two correctors and their outputs to ``clkbuf``, and loads each spine with three inverters of 36+36 fins. That is our estimate of the real loads in their current netlists: the pulse gates of the three muxes take 70 fins of each phase, the retime flops' clock pins 94 to 127 fins, and ``clkdiv`` and a detector input about 30 more. The load inverters run from their own supply, so the power figure counts ``clkin``, both correctors and ``clkbuf``, including the gate charge that ``clkbuf`` puts into the loads. The code pins are driven through 1 kΩ with 5 ps edges. The transients start from zero with ``uic``, because the kit's models make the DC operating point singular at the code buffers, and the first cycles are not measured.

The first transient holds both codes at 32 for seven cycles and measures the last three. Duty is the high time at vdd/2 over 160 ps. The skew of each phase is the distance of its rising edge from an ideal grid of 40 ps steps placed at the mean of the four edges, and the spacing error is the worst error of the spacing between neighbouring phases, p3 to p0 included. The edge time is the worst 20 to 80 % time of any rising or falling edge of the four spines. ``spine_load_ff`` is the charge into the ``p0`` loads over one rising edge divided by vdd.

The second transient sweeps the codes. The I corrector steps from 0 to 32 while the Q corrector steps from 31 to 63, and each code is held for two cycles because a code change disturbs the cycle it lands in. The duty of each code is read on ``p0`` or ``p1`` in the second cycle. Codes 31 and 32 are read on both and averaged, and ``dcc_codes.txt`` in the run folder keeps the whole table. The bench takes about 2.6 CPU minutes a corner.

Results
-------

Schematic (transistors), from ``signoff sim signoff/tunvik.toml clockpath --corner tt`` (and ``ss``, ``ff``):

======================  =======  =======  =======  ========================================
Figure                  tt       ss       ff       Target
======================  =======  =======  =======  ========================================
duty_p0_pct             50.28    50.17    50.30    50 at code 32
duty_p1_pct             50.28    50.17    50.30    50 at code 32
duty_p2_pct             49.72    49.72    49.76    50 at code 32
duty_p3_pct             49.72    49.72    49.76    50 at code 32
skew_ps                 0.22     0.18     0.22     at most 2
spacing_error_ps        0.44     0.36     0.44
edge_2080_ps            9.7      13.3     7.7      under 15 at ss
power_mw                0.45     0.39     0.56     2.0 at tt
spine_load_ff           13.4     11.8     15.8     13 at tt (estimate)
dcc_duty_code0_pct      41.27    40.45    41.36    at most 42 (code 32 less 8)
dcc_duty_code32_pct     50.28    50.17    50.30
dcc_duty_code63_pct     58.77    59.20    58.81    at least 58 (code 32 plus 8)
dcc_step_max_pct        0.32     0.35     0.30     at most 0.4
======================  =======  =======  =======  ========================================

The code range runs from −9.0 % to +8.5 % around code 32 at tt, and from −8.9 % to +8.5 % at ff, where it is smallest. The largest steps are those where many bits change. At ss the largest is from code 31 to 32 (0.35 %), followed by 39 to 40, 23 to 24 and 15 to 16, against a mean step of 0.30 %, so the upper banks count slightly more than their binary weight.

Mismatch
--------

These benches have no mismatch. The clock bench with its 16 seeds comes later, and we expect the following from the design. The correctors' slow nodes set most of the error. A 20 mV offset on the reading inverter of a node whose edge takes about 35 ps moves that edge by roughly 1 ps, and the driver's current mismatch moves it by a few per cent of its 30 to 40 ps delay. We therefore expect a duty spread of about 1.5 to 2 % (one sigma) at ss before correction, well inside the ±8 % range, and an I/Q skew of about 1.5 ps, which no loop corrects and which sits against the 3 ps budget in the Tunvik architecture (section Budgets). The spine drivers add little, because their four fingers average the offset and their input edges are sharp. After correction the duty error left at the spines is set by the step (±0.2 %) and by the detector.

Open points
-----------

Every figure above meets its target at every corner. The spine loads are estimates until retime, the muxes and the detectors sit in this bench, and the lane will show the real ones. The step at ss is 0.35 %, 12 % under its bound, and the mismatch bench will show how much of that the upper banks' mismatch takes.
