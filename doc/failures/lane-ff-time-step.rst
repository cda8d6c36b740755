Lane: the 2 ps step lost the ff PRBS run in the clock path
==========================================================

Once the ff lane started, its PRBS run at a 2 ps maximum step stopped 578 ps in. The log held six ``singular matrix: check node xdcci.fb`` warnings and then ``Timestep too small; time = 5.77846e-10 ... trouble with node "ckip"``, and the IP supply's current jumped to −0.43 A at the last point written (``signoff sim signoff/tunvik.toml lane --corner ff``, schematic, codes 4/89/29/6). The same deck at 1 ps went through. The runaway began at the bench's balance copy of an ``iqtrim`` on ``clkib``, whose output ``ibload`` reached −30 V on a step of 22 fs, and its neighbours followed.

On the circuits of commit 88581a3 the ff lane trains to codes 4/87/28/9, and its PRBS deck at a 2 ps step now stops far earlier, at 78 ps, in the ``dcc`` of the Q path. Below are the ringing at the balance copies and its mend, then that second stop, and then the step that ff keeps.

How we looked
-------------

Every figure here is from the schematic. We made one ff lane run, ``signoff sim signoff/tunvik.toml lane --corner ff --at wire=1`` on commit 88581a3, and reran copies of its PRBS folder by hand with ``.save all`` and a raw file, so that every node's voltage is kept at every accepted time point. ``python3 -m tunvik.ringing RAW`` reads such a file and gives each node's two figures, from 5 ps on.

=============  ======================================================================================
Figure         Meaning
=============  ======================================================================================
reversal       the largest swing that the next point turns back, taken as the smaller of the two
               steps, which also counts a real kick such as the Miller bump at the start of an edge
zigzag         the largest run of three steps with alternating signs, taken as the smallest of the
               three, which is the mark of the integration ringing
=============  ======================================================================================

The eyes of the hand runs are measured with ``tunvik.eye`` as the lane bench measures them, with the words read back from the run's stimulus and the first ``ck1g5`` edge from its settle run. That script gives 89.7704 mV and 0.85049 UI on the bench's own PRBS run, as the bench printed.

Ringing at the balance copies
-----------------------------

The copies on ``clkib`` and ``clkqb`` are whole ``iqtrim`` cells at code 0, whose 4+4-fin output stage drove nothing but 0.12 fF of wire. At ff that node settles in a fraction of a picosecond, far inside a 2 ps step. The trapezoidal rule is stable there but does not damp, so the node overshoots and swings back on alternate points. As it fell at 30 ps, ``ibload`` went 207, −19, 26, −13, 9 and −6 mV on successive 2 ps points. With ``method=gear`` on the same deck it went 218, 26, 0 mV and stayed there. Before that run stopped, ``qbload`` zigzagged by 39.0 mV and no other node by more than 5 mV.

Cause. The copies stand in for the trims on ``i`` and ``q``, which drive a ``dcc`` input each, but their own outputs were left open. A trim's output never sees such a node in the chip. ngspice's step control does not see it either, since a femtofarad node holds less charge than the default charge tolerance of 10 fC. With ``chgtol`` at 1e-16 the step control does shorten the steps, to about 1 ps on average, which gives away the saving of the longer step.

Fix. In the lane deck each copy now drives a ``dcc`` input split (``dccinput``), the inverter of 4+4 fins and the pass gate of 3+3 fins that a trim drives, each into the gates of its core's first inverter, kept as gate loads so that the load adds no open node of its own. The eye of the 1 ps run does not move, and neither does the step count (9917 accepted points either way).

=======  =====================  =============  ===========  ==========  =========  ==========  ==========
Step     Balance copy           Run reached    ibload       qbload      clkib      trimmedi    p0 to p3
=======  =====================  =============  ===========  ==========  =========  ==========  ==========
2 ps     output open            78 ps (stop)   44.5/38.5    45.4/39.0   5.5/0.1    9.3/0.0     6.5/0.3
2 ps     drives a dcc input     38 ps (stop)   12.4/0.0     none        5.5/0.0    9.3/0.0     5.8/0.3
1.9 ps   output open            8.49 ns        42.8/31.2    11.2/11.2   6.9/0.4    12.1/0.0    10.9/0.8
1.9 ps   drives a dcc input     8.49 ns        13.6/0.0     8.3/0.0     6.9/0.4    12.1/0.0    10.9/0.8
1 ps     output open            8.49 ns        16.2/0.0     16.2/0.0    2.5/0.0    7.9/0.0     4.6/0.2
1 ps     drives a dcc input     8.49 ns        4.1/0.0      3.7/0.0     2.5/0.0    7.9/0.0     4.6/0.2
=======  =====================  =============  ===========  ==========  =========  ==========  ==========

Each cell is reversal/zigzag in mV, the largest over the run from 5 ps on, and ``p0 to p3`` is the largest of the four. The 2 ps rows cover only the points before each run stopped, and the mended one stopped before ``qbload`` moved. The 1.9 ps rows are the whole PRBS deck, which that step runs through (see below). At 1 ps the open copy still overshoots by 16 mV once after its edges, but it does not zigzag. ``clkib`` shows only the real kicks of its edges, of the same size with either load and close to those of ``clki`` (0.9, 4.5 and 1.6 mV in the same runs), so we no longer see the 19 mV on ``clkib`` of the first report.

The record shows open nodes of the same kind in the product's ``retime``. The complement outputs ``rb1`` to ``rb3`` of its first-rank flops drive nothing, and at 1.9 ps they zigzag by up to 36.5 mV, and the flops' internal nodes by up to 27 mV. At 1 ps the outputs zigzag by 0.2 mV at most and the internal nodes by 7.4 mV. We left them as they are, since they stay quiet at the step the lane uses, but a longer step would meet them.

The 2 ps stop at the dcc's input
--------------------------------

With the copies mended, the 2 ps run stops at 38 ps, this time in the ``dcc`` of the I path. Both stops come at the step after a ``dcc`` input has started to rise (``xdcc.ib`` falling through mid-rail and ``fb`` leaving 0 V under its 63 fins of varactor), on the step that would land on a source's breakpoint (40 ps, where the Q clocks start to move, and 80 ps). Each stop prints six ``singular matrix`` warnings at a node that changes from run to run (a varactor's internal drain in either ``dcc``, ``main0``, ``prep``, a node inside a kit flop), and the step falls to 2.5e-24 s before the run gives up at ``dcci5``, the first node of the deck that no source holds. So the whole solution goes bad at once, not one node. Apart from the open copies, no node zigzags by more than 5 mV before either stop.

=======================================  ==================================
PRBS deck at ff, trapezoidal unless      Result
named, mended copies unless named
=======================================  ==================================
2 ps, copies open                        stops at 78 ps
2 ps                                     stops at 38 ps
2 ps, ``xmu`` 0.49, copies open          stops at 38 ps
2 ps, ``trtol`` 1, copies open           stops at 78 ps
2 ps, ``itl4`` 100, copies open          stops at 78 ps
2 ps, ``reltol`` 1e-4                    stops at 78 ps
2 ps, ``chgtol`` 1e-16                   runs to 300 ps (stop time), at about 1 ps a step
1.9 ps                                   runs the whole 8.49 ns
1.5 ps                                   runs to 300 ps (its stop time)
2 ps, ``method=gear``                    runs the whole 8.49 ns
=======================================  ==================================

Cause. We did not pin it down. The stop does not depend on the balance copies, it moves from one ``dcc`` to the other when they change, and it comes with the trapezoidal rule on a 2 ps grid over the ``dcc``'s input edge. Gear and a step of 1.9 ps both pass that edge, and neither ``xmu``, ``trtol``, ``itl4`` nor ``reltol`` does. The serial bench met the same kind of stop at 4 ps at ff (see the failure note on the serial time step). A run that passes at some step therefore shows little by itself.

The step at ff
--------------

=====================================================  ==========  =========  ======  ====================
PRBS run at ff, codes 4/87/28/9                        Eye height  Eye width  Errors  CPU
=====================================================  ==========  =========  ======  ====================
1 ps, lane bench on commit 88581a3, copies open        89.77 mV    0.8505 UI  0       621 s
1 ps, lane bench on commit 0f2e270, mended copies      89.77 mV    0.8505 UI  0       725 s
2 ps, by hand from that run's folder                   none        none       none    11 s, stopped, 38 ps
1.9 ps, by hand, copies open                           89.89 mV    0.8518 UI  0       534 s (1)
1.9 ps, by hand, mended copies                         89.89 mV    0.8518 UI  0       482 s (1)
1 ps gear, by hand, mended copies                      89.72 mV    0.8515 UI  0       756 s (1)
2 ps gear, by hand, mended copies                      88.73 mV    0.8499 UI  0       446 s (1)
=====================================================  ==========  =========  ======  ====================

The two lane bench runs are ``signoff sim signoff/tunvik.toml lane --corner ff --at wire=1``, The 2 ps run by hand is the second one's PRBS deck with the step changed, and the other runs by hand are copies of the first one's PRBS folder with the deck changed as named. The balance copies do not move the eye in the fourth digit at 1 ps or at 1.9 ps.

(1) With ``.save all`` and a raw file of every node, beside other runs on the same host, which moves the CPU figures by 10 % or more. The two 1 ps trapezoidal runs by hand, copies open and mended, took 641 and 703 CPU seconds for the same 9917 points and 38743 and 38746 Newton iterations, and the lane bench's own runs 621 and 725.

Fix. ff keeps the 1 ps step for its whole-lane runs, and tt and ss keep 2 ps. The lane's own integration at 2 ps stops at 38 ps with the copies mended, so there is no 2 ps eye to hold against the 1 ps one. Gear at 2 ps runs, but its eye lies 0.99 mV under gear at 1 ps and 1.04 mV under the lane bench's 1 ps run, at the 1 mV that a 2 ps step may cost, its serialiser outputs ``s0`` to ``s3`` zigzag by up to 24.5 mV (0.1 mV at 1 ps), and it would be a solver setting of its own for one corner. A 1.9 ps step ran through and moved the eye by 0.12 mV and 0.0013 UI, but it saved only about a sixth of the CPU against 1 ps on this host, it rings in ``retime``, and one run that passes shows little. These runs use the channel and driver of commit 88581a3, and the comparison is to be made again when those change.

On the channel with no DC path to ground and the driver with the 11-fin pairs and held tail gates, we ran the comparison again. The 1 ps run is the lane bench's own in the CI run of commit 816e909 (codes 3/87/28/10, eye 103.19 mV and 0.8901 UI, 0 errors in 127 bits, 761 CPU seconds for the PRBS run). Its PRBS deck, copied and rerun by hand with only the maximum step changed to 2 ps (``build/ff2ps``, ngspice, schematic), stopped at 78 ps with ``Timestep too small ... trouble with node "dcci5"`` after 31 CPU seconds, again at a ``dcc``'s input edge. So ff keeps 1 ps on the present circuits too, and the cause of that stop stays open.
