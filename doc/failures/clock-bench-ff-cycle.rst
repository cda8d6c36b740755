Clock bench: the wrong cycle measured at ff
===========================================

The clock bench had only run at ss. Once the lane trained its clock path at each corner, the ff lane's training ended at dcc codes 25 and 29 and q at 12, and its verifying run gave windows of 39.44, 39.53, 43.40 and 37.77 ps, worse than the middle codes (``signoff sim signoff/tunvik.toml lane --corner ff --at wire=1 --out build/sim/cl-lane-ff``, commit 8ce0bb8, schematic, stopped by hand after the training). In the corrector curve the point at code 32 read windows that added up to 156.35 ps, not 160, and detector inputs of 33.9 and 12.9 mV where codes 16 and 48 gave −66.6 and 69.2 mV, so the loop saw a duty far too high and walked the codes down.

Cause. Each code is held three cycles and the second is measured. ``steady_start`` looked for the I pair's crossing from half a period after the second cycle's source edge on. The path's latency from a source edge to that crossing is 117 ps at ss and 93 ps at tt, but 80.2 ps at ff at the trained codes, so at ff the search could miss the second cycle's crossing by a fraction of a picosecond and take the third's. The third cycle's detector window reaches into the next code's change, so that point was disturbed. Codes 16 and 48 came out right, since code 16 moves the crossing later and code 48 is the last code with no change after it.

Fix. The search now starts a quarter period after the source edge, which takes the second cycle for any latency from a quarter period to a period and a quarter. At ss and tt it finds the same crossing as before. ``tests/test_clock_bench.py`` checks it on ideal phases at latencies of 78, 80.2, 93, 117 and 190 ps, which the old search fails at 78 ps.

With the fix the ff lane trains both correctors to 31 and q to 15, and the verifying run's windows are 39.88, 39.83, 40.56 and 39.88 ps. The code-32 point of the curve now reads 39.95, 40.23, 39.65 and 40.17 ps with inputs of 1.2 and 1.4 mV (``build/sim/cl-lane-ff2``, the same command on commit bb2f90f, schematic). We have not rerun the clock bench's 16 seeds at ss with the change, where it finds the same cycles by the latencies above.
