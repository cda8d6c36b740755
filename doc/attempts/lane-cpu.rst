Lane bench CPU at ff
====================

The plan gives the lane bench 17 to 24 CPU minutes a corner, and we hold it to 17. tt and ss meet it with their whole-lane runs at a 2 ps step (16.3 and 15.0 minutes in the CI run of commit dde74f7). ff runs those at 1 ps and took 25.6 minutes in the same run, 1149 CPU seconds of them in the PRBS run. The best figure is that 25.6 minutes, with a 1 ps step.

A step change may cost at most 1 mV of eye height and 0.01 UI of width against the 1 ps reference (see the lane page). Each attempt below is the ff PRBS deck at codes 4/89/29/6 on the schematic, run by hand from copies of the ff lane's run folders, with the eye measured as the lane bench measures it. The failure note on the ff time step has the analysis.

=====  ===========================================================  ===========  ==========  =========  ==============
Try    Change                                                       PRBS run     Eye height  Eye width  Result
=====  ===========================================================  ===========  ==========  =========  ==============
0      none, 1 ps step (the reference)                              960 CPU s    91.84 mV    0.8592 UI  reference
1a     2 ps step, deck as it is                                     stopped at   none        none       run lost
                                                                    578 ps
1b     2 ps step, deck as it is, a later start with the same codes  620 CPU s    90.63 mV    0.8557 UI  1.21 mV low
2      2 ps step, the clock path's bench load followed by an        645 CPU s    90.63 mV    0.8557 UI  1.21 mV low
       inverter of 4+2 fins, as a dcc input drives
3      2 ps step, a whole dcc as that load                          963 CPU s    90.62 mV    0.8550 UI  1.22 mV low,
                                                                                                        no saving
=====  ===========================================================  ===========  ==========  =========  ==============

The first try lost the run to a femtofarad node that rang from step to step, and the second and third took that node away. None of the three runs that went through kept the eye within 1 mV of the reference, so ff stays at 1 ps and stays open in the pending list with 25.6 minutes.

Later CI runs
-------------

In the CI run of commit a47442f, with the same circuits and the ff lane still at 1 ps, the lane bench at ff took 14.9 CPU minutes by its own count (134 s to settle and 688 s for the PRBS), under the plan's 17, and tt and ss took 8.9 and 8.5. That run's machine was less loaded than those of ef0bf4c and a3614a3 (21.6 and 23.8 at ff), so the same runs cost about a third less CPU. The figure is met there, and the move to 2 ps at ff waits on design review R31.


The balance copies mended
-------------------------

With the balance copies on ``ib`` and ``qb`` driving a ``dcc`` input (commit 0f2e270), the ringing of the first try is gone, and we tried the step again on the ff PRBS deck at codes 4/87/28/9 on the schematic, against the lane bench's own 1 ps run of that commit. The failure note on the ff time step has the runs.

=====  ===========================================================  ===========  ==========  =========  ==============
Try    Change                                                       PRBS run     Eye height  Eye width  Result
=====  ===========================================================  ===========  ==========  =========  ==============
4      none, 1 ps step (the reference), lane bench                  725 CPU s    89.77 mV    0.8505 UI  reference
5      2 ps step                                                    stopped at   none        none       run lost
                                                                    38 ps
6      2 ps step with the gear method                               446 CPU s    88.73 mV    0.8499 UI  1.04 mV low
=====  ===========================================================  ===========  ==========  =========  ==============

So ff stays at 1 ps. Try 6 ran with every node saved, which adds to its CPU.
