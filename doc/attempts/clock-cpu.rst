Clock bench CPU
===============

The plan gives the clock bench's 16 seeds 30 CPU minutes. The bench took 58 minutes in the CI run of commit dde74f7 and 50 in our own run beside two lane runs. The best figure of a whole run is now 41.1 minutes, on a machine that also ran a place-and-route flow and other benches, and the same load makes the bench as it was take 1.7 times as long as the bench as it is. Each try below is a real change of ``tunvik/clock_bench.py`` with the run that showed its effect, all at ss on the schematic with 20 mV of offset sigma.

=====  =================================================================  ====================================  =================================
Try    Change                                                             Run                                   Result
=====  =================================================================  ====================================  =================================
1      The comparators' trim by the logic's 5-bit search on the           seeds 1 to 3, both ways on the        trim runs from 81 and 82 CPU s to
       transistors, five runs of one decision each, all three at once,    same comparators (scratch runs,       21 and 22 CPU s a seed, the same
       instead of a sweep of all 32 codes                                 not kept)                             trip codes for all nine
2      Two opening cycles instead of three in every clock run             seed 1's corrector sweep, both ways   43 to 39 CPU s, inputs within
                                                                          (scratch runs, not kept)              0.01 mV, duties within 0.001 %
3      The sweeps one cycle shorter, the verifying run's decision in      seed 1 with tries 1 to 3, against     ngspice 208 to 123 CPU s, the
       its measured cycle, decisions read 250 ps after sclk rises, and    the bench as it was, one after the    whole bench 3.56 to 2.15 CPU
       the loops no longer charged with other seeds' runs                 other (scratch runs, not kept)        minutes, the same corrector and
                                                                                                                I/Q codes
4      Tries 1 to 3, all 16 seeds side by side on 3 cores                 ``TUNVIK_JOBS=3 signoff sim           41.1 CPU minutes, 16.2 of wall
                                                                          signoff/tunvik.toml clock --corner    time, every figure within its
                                                                          ss --out build/sim/clockside-clock-   target
                                                                          ss``
=====  =================================================================  ====================================  =================================

In try 3 the bench's own CPU is counted as that of the whole process and every child it waited for. The bench as it was charged each loop run with the CPU of every child process that ended while it ran, and with the seeds side by side that took in other seeds' ngspice runs, about 5 of its 50 minutes.

The machine's load moves these figures a great deal: seed 1's corrector sweep took 28 CPU seconds in the run of 50 minutes and 43 seconds on the same circuits in try 2. Scaled by try 3's ratio of 0.59, the run of 50 minutes would have taken about 27 minutes, and the CI run of commit a3614a3 (``.ci/run`` in a fresh clone with an empty HOME, half of the 8 cores for the seeds) then took 27.6 minutes for the whole bench with every figure as above, which meets the plan's 30. The sweeps are now the largest share (11.4 and 11.8 of the 41.1 minutes). Holding each code two cycles instead of three would take about a quarter off them, but only if the corrector's code moves in the quiet gap behind its trim's output, as in the clock path bench, and the detector windows end before the next code's first edge. We have not tried that.
