Serialiser, divider and retiming
================================

The serial path turns the 16-bit words of the logic's output register into the twelve cursor streams of the CML muxes. ``clkdiv`` divides the quarter-rate phase ``p0`` (6.25 GHz) down to 3.125 GHz, 1.5625 GHz and 781.25 MHz. ``ser16`` is a CMOS 2:1 tree that takes the register's 16 bits at 1.5625 GHz and makes four streams ``s0`` to ``s3`` at 6.25 Gb/s. ``retime`` samples the four streams with quarter-rate flops and forms, for each leg of the muxes, the main stream (line bit n), the pre stream (bit n+1) and the post stream (bit n−1), each with its complement. Everything is static CMOS on ASAP7, with SLVT devices in the fast paths and minimum LVT devices in the keepers.

Normal operation
----------------

The register is 16 kit flops (``DFFHQNx1_ASAP7_75t_R``) clocked by ``ck1g5``, and their QN outputs are ``d[15:0]``. Every rising edge of ``ck1g5`` loads a new word. The first rank of ``ser16`` passes ``d[j]`` and then ``d[j+8]`` on ``u[j]``, 320 ps each, and the second rank passes ``u[k]`` and then ``u[k+4]`` on ``s[k]``, 160 ps each. So ``s[k]`` carries ``d[k]``, ``d[k+4]``, ``d[k+8]`` and ``d[k+12]`` in turn, and all four streams change together, once per 160 ps cycle, a short time after each rising edge of ``p0``.

The muxes show leg 0, 1, 2 and 3 in that order within each cycle, so the line carries ``s0, s1, s2, s3`` and the word goes out as ``d0, d1, ..., d15``. For example, a word with only ``d5`` set gives a one on ``s1`` in the second cycle of the word, and ``main1`` carries it in window 1 of that cycle, while ``post2`` carries it in the next window and ``pre0`` in the window before.

The latency from the ``ck1g5`` edge that loads a word to the opening of the window that carries its ``d0`` is about 1.1 ns (seven quarter-rate cycles), see the results below.

Cells
-----

``ser16`` repeats ``mux2``, ``clkdiv`` repeats ``toggle`` and ``retime`` repeats ``flop``, so those three are the leaf cells and the blocks include them.

========  ===========================================  ================================================================
Cell      Ports                                        Function
========  ===========================================  ================================================================
clkdiv    ck rstn ck3g ck1g5 ck781 vdd vss             ripple divider, all outputs low while ``rstn`` is low
ser16     d0 … d15 ck1g5 ck3g s0 s1 s2 s3 vdd vss      eight ``mux2`` on ``ck1g5``, then four on ``ck3g``
retime    as in the circuit conventions                15 ``flop`` on the four phases
mux2      a b ck y vdd vss                             ``y`` carries ``a`` while ``ck`` is high and ``b`` while it is low
flop      d ck ckb q qb vdd vss, parameter ``drive``   master-slave flop, rising edge of ``ck``, ``ckb`` its complement
toggle    ck rstn rst qb vdd vss                       divide-by-two flop, ``qb`` high in reset
========  ===========================================  ================================================================

In ``mux2`` both inputs are taken at the rising edge of ``ck``. Input ``a`` goes through a latch that is open while ``ck`` is low and holds through the high half, and ``b`` goes through a flop. A clocked mux of two tristate inverters then shows the latch while ``ck`` is high and the flop while it is low, so each input is stable for the whole half in which it is shown. In ``ser16`` the first rank has ``a = d[j]`` and ``b = d[j+8]``, and the second rank ``a = u[k]`` and ``b = u[k+4]``.

``flop`` takes its complement clock from the opposite phase (``p2`` for a flop on ``p0``), so it has no local clock inverter. Its slave is a pair of clocked inverters driven from the master's two nodes, and each output has a tapered two-inverter buffer whose last stage has ``drive`` fins.

Timing plan
-----------

The streams ``s0`` to ``s3`` change t\ :sub:`s` after each rising edge of ``p0``, where t\ :sub:`s` is the delay of the first toggle, its driver and the second rank's select. We measured 24 to 36 ps at ss, 19 to 27 ps at tt and 15 to 22 ps at ff. Leg k is on from 40(k+1) to 40(k+2) ps in the cycle, and its three flops are clocked by ``p(k−1)``, 80 ps before the window opens, so the output has 80 ps to settle and holds until 40 ps after the window closes. A flop one phase later would leave only 40 ps, less its own delay, and one phase earlier would change its output just as the window closes.

Legs 0 and 1 sample ``s`` directly. Leg 0's post is ``s3`` of the previous cycle, and legs 2 and 3 fire after ``s`` has moved on, so a first rank of three flops on ``p3`` holds ``s1``, ``s2`` and ``s3`` for one more cycle (``s0`` needs no copy). Leg 3's pre is ``s0`` of the next cycle, so it samples ``s0`` directly at ``p2``, 80 ps after ``p0``. That flop sets the limit of the plan: t\ :sub:`s` plus the flop's setup (about 10 ps at ss, from a one-off sweep of one flop) must stay under 80 ps. The first rank's phase, ``p3``, puts it in the middle of the stable part of ``s`` at every corner.

In the table, t\ :sub:`r` is the first rank's clock-to-output delay (18 to 20 ps at ss, 11 to 12 ps at ff). The setup column is the time from the input's last change to the clock edge at ss, and the hold column the time from the clock edge to the input's next change at ff, each by formula and as measured.

======================  =====  =========================  ======================  ======================
Flops                   Clock  Input                      Setup at ss             Hold at ff
======================  =====  =========================  ======================  ======================
first rank r1, r2, r3   p3     s1, s2, s3                 120 − t\ :sub:`s`, 84   t\ :sub:`s` + 40, 55
leg 0 main, pre         p3     s0, s1                     120 − t\ :sub:`s`, 84   t\ :sub:`s` + 40, 55
leg 0 post              p3     r3                         160 − t\ :sub:`r`, 140  t\ :sub:`r`, 10.8
leg 1 main, pre, post   p0     s1, s2, s0                 160 − t\ :sub:`s`, 124  t\ :sub:`s`, 15
leg 2 main, pre, post   p1     r2, r3, r1                 80 − t\ :sub:`r`, 60    80 + t\ :sub:`r`, 91
leg 3 main, post        p2     r3, r2                     120 − t\ :sub:`r`, 100  40 + t\ :sub:`r`, 51
leg 3 pre               p2     s0 of the next cycle       80 − t\ :sub:`s`, 43.5  80 + t\ :sub:`s`, 95
======================  =====  =========================  ======================  ======================

The flop's hold requirement is negative (about −6 ps at ff in the same sweep), so the 10.8 ps between the first rank and leg 0's post, both on ``p3``, is real margin.

In ``ser16`` the second rank's inputs change 24 to 53 ps after ``ck3g`` rises, because ``ck1g5`` comes from ``ck3g`` through the second toggle, and the first rank's inputs change 36 to 73 ps after ``ck1g5``. Each rank samples its inputs at the next rising edge, so the setup is the clock period less that delay (at least 265 ps at ss) and the hold is the delay itself (at least 24 ps at ff).

Reset and alignment
-------------------

While ``rstn`` is low the NAND in each toggle holds its master at the reset state and the NOR holds its slave, so ``ck3g``, ``ck1g5`` and ``ck781`` are low. A release while ``ck`` is high cannot reach the output, because the master is closed, and a release while it is low only prepares the master. Either way the first rising edge of ``p0`` after the release sets ``ck3g``, and the ripple sets ``ck1g5`` (about 60 ps after the edge at ss) and ``ck781`` (about 80 ps) from the same edge. The NAND and the slave need about 20 ps at ss, so a release less than about 30 ps before a rising edge of ``p0`` may take effect one edge later. We did not simulate releases near an edge. The bench releases ``rstn`` 45 ps after one.

Sizes
-----

==============================  ==========================  ================================================================
Devices                         Size                        Reason
==============================  ==========================  ================================================================
flop output stage               SLVT, ``drive`` fins,       main 28, post 20, pre 14 against gates of 150, 58 and 22 fins
                                pmos 1.3 times              plus 2 fF, all settled about 28 ps after the clock at ss
flop output pre-driver          SLVT, a third of drive      taper of about 3
flop slave                      SLVT, a quarter of drive    clock to output 20 to 22 ps at ss, at least 3 fins
flop master                     SLVT, 2 and 3 fins          setup about 10 ps at ss, input load small for ``ser16``
first rank flops                drive 4                     they feed only leg flop inputs
mux2 select                     SLVT, 5 fins                ``s`` settles within 36 ps of ``p0`` at ss
mux2 local complement clock     SLVT, 3 fins                the select waits on it for one edge direction
mux2 latch and flop             minimum LVT                 each has half a period or more
toggle slave and NAND           SLVT, 4 fins                ``p0`` to ``ck3g`` is 20 to 22 ps at ss
ck3g driver                     SLVT, 10 fins               four ``mux2`` clocks and the next toggle
ck1g5 driver                    LVT, 2, 5 and 14 fins       16 register flops, eight ``mux2`` and the last toggle
ck781 driver                    LVT, 4 fins                 the logic's clock root
keepers                         minimum LVT                 hold a node for half a period
==============================  ==========================  ================================================================

The phases are loaded unequally. ``p1`` and ``p3`` each reach nine flops, as clock or as complement clock, while ``p0`` and ``p2`` reach six, and ``p0`` also drives ``clkdiv``. The first rank's complement outputs are not used.

Serial bench
------------

``signoff sim signoff/tunvik.toml serial --corner CORNER`` runs ``python3 -m tunvik.bench serial``. The four phases come from pulse sources with 15 ps edges through 50 Ω and two LVT inverters (4 and 12 fins) onto the 4 fF·wire spines, as a stand-in for ``clkbuf``. ``rstn`` rises from a PWL source through 200 Ω. Sixteen kit flops on ``ck1g5`` take four words of PRBS7 (x\ :sup:`7` + x\ :sup:`6` + 1, from all ones) from PWL sources through 200 Ω, each D carrying the complement of its bit so that QN carries the bit. Each word is applied from midway before its ``ck1g5`` edge to midway after. Two kit flops load ``ck781`` as the logic's clock root. Each retime output carries its 2 fF·wire estimate inside ``retime`` and, in the bench, the gate of one cmlmux4 data device as drawn (SLVT, 150 fins for main, 58 for post and 22 for pre) with source and drain grounded, which charges the whole channel and so loads more than the real pair.

The supply ramps from zero in 20 ps with every node at 0 V, since the operating point of so many latches needed gmin stepping, which reported a singular matrix. The transient runs to 4.15 ns with a longest step of 2 ps and KLU.

The windows are read from the phases at the retime inputs. Window k opens at the rising crossing of ``p(k+1)`` and closes at the next falling crossing of ``pk``. A stream counts as right in a window only if both its output and its complement stay within 10 % of vdd of the right rail from the opening to the closing, and its settle margin is the time from its last entry into that band to the opening. The main streams are aligned once with the sent sequence, on a leg-0 window, and then every window from line bit 1 to 62 is checked for main (bit n), pre (n+1) and post (n−1).

================  ===============================================================================
Figure            Meaning
================  ===============================================================================
stream_errors     wrong or unsettled stream values, up to three a window
bits_checked      windows checked, one line bit each
settle_margin_ps  worst time from a stream settling to its window opening, need 40 at least
setup_margin_ps   worst time from a ``mux2`` input's last change to its rising clock edge
hold_margin_ps    worst time from a ``mux2`` clock edge to its input's next change
retime_setup_ps   the same for the inputs of the 15 retime flops
retime_hold_ps    the same, hold
latency_ps        from the ``ck1g5`` edge that loads the first word to the window of its ``d0``
divider_errors    divided-clock edges missing, extra, inverted or late, and outputs not low at release
================  ===============================================================================

Results
-------

Schematic (transistors), from ``signoff sim signoff/tunvik.toml serial --corner tt``, ``--corner ss`` and ``--corner ff``:

================  =======  =======  =======  ==================
Figure            tt       ss       ff       Need
================  =======  =======  =======  ==================
stream_errors     0        0        0        0
bits_checked      62       62       62
settle_margin_ps  58.6     52.6     62.1     40 at least
setup_margin_ps   279.1    265.5    287.4    25 at least at ss
hold_margin_ps    30.9     41.9     24.2
retime_setup_ps   52.6     43.5     58.1
retime_hold_ps    13.7     18.6     10.8
latency_ps        1117.0   1102.8   1125.7
divider_errors    0        0        0        0
================  =======  =======  =======  ==================

One run takes 3.1 to 3.4 CPU minutes. With every wire load doubled (``SIGNOFF_WIRE=2 signoff sim signoff/tunvik.toml serial --corner ss``, schematic), the streams are still right, the settle margin is 44.5 ps and leg 3's pre has 33.4 ps of setup.

We checked the time step once at ss on an earlier version of ``retime``. Longest steps of 1, 2 and 4 ps gave settle margins of 56.1, 56.0 and 55.6 ps and retime setups of 34.2, 34.1 and 33.7 ps, but at ff the 4 ps step stopped the run with a time step too small, so the bench uses 2 ps.
