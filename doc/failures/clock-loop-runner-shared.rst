Clock bench: seeds that shared one loop runner
==============================================

In the ``.ci/run`` of commit eca5aad in a fresh clone, the clock bench stopped at seed 1 with "the loop run wrote no result" for its I/Q loop run, so duty_cycle and duty_cycle_seeds had no value and the run ended SIGNOFF FAIL. The same code had passed in the CI runs of a3614a3, 8439827 and ef0bf4c. Seed 1's results file named seed 3's folder as its log, so seed 1's Icarus run had taken seed 3's plan and written its result there.

Cause. The bench built ``dcc_loop`` once and handed the same cocotb runner to every seed, and the seeds run on threads side by side. A cocotb runner keeps the test's folder, its environment (the plan and result paths) and its arguments on itself between the call and the simulator's start, so two seeds whose loop runs began together could swap them. The race needs two loop runs to begin within a few milliseconds of each other, which is why most runs passed. It may also be what failed the CI run of 58d7172, whose output did not show the failing item.

Fix. The build is still shared, but every loop run now makes its own runner. A runner that did not build must be told that the top level is Verilog. ``tests/test_clock_bench.py`` runs three different plans alone, then twice each on three threads at once, and requires every result to equal that plan's own. With one shared runner, that test failed in each of three tries.
