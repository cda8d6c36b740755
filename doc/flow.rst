Logic layout flow
=================

The logic goes from ``rtl/`` to a routed block through the stock OpenROAD flow scripts for ASAP7, unchanged, with our settings in ``flow/config.mk`` and our constraints in ``flow/constraint.sdc``. ``flow/run.sh`` calls the flow's own Makefile with that configuration and a work folder under ``build/flow``, so nothing is written into the flow's tree. The flow bench (``signoff sim signoff/tunvik.toml flow``, or ``make flow``) runs it afresh and reads its verdict from the flow's own reports.

Normal operation
----------------

``make flow`` runs the bench in ``build/sim/flow`` and then ``make flow-plot``, which draws the routed block into ``doc/plots/flow_routed.png`` from the final database with OpenROAD's own image export, headless, and cuts it to 64 colours to keep it small. The bench clears the work folder and runs the whole flow, synthesis to the final report, on every core that the machine gives it, or on ``NUM_CORES`` where that is set. The router threads well, and on a small machine the other benches have finished long before it reaches detailed routing, so a share of the cores would only leave the rest idle. While we design, ``TUNVIK_FLOW_REUSE=1`` makes it read a finished run in the same work folder instead. CI never sets it.

The bench prints six judged figures and five more:

======================  ======================================================================================
Figure                  Source in the final run
======================  ======================================================================================
route_violations        detailed routing's DRC violations plus antenna-violating nets (route step's metrics)
setup_slack_slow_ns     worst setup slack of any path group at the slow corner (final step's corner report)
hold_slack_slow_ns      worst hold slack at the slow corner
setup_slack_fast_ns     worst setup slack at the fast corner
hold_slack_fast_ns      worst hold slack at the fast corner
derate_pct              the smallest early or late derate that the final constraints apply to every delay
cells                   standard cells in the final block, taps and ties included, fill not
core_area_um2           core area
lvt_pct, slvt_pct       low and super-low threshold cells in % of the final netlist's logic cells (no taps, ties
                        or fill)
cpu_minutes             CPU time of every step, from the time line at the end of each step's log
======================  ======================================================================================

The corner report, ``6_finish_corners.rpt``, comes from ``flow/final_corners.tcl``, which the final step sources after the extraction. It lists the worst slack of each path group at each corner, setup and hold, and the bench takes the worst of each and checks that the worst over both corners equals the step's own worst-slack metrics. Setup covers recovery and the bounds of the asynchronous inputs too, and hold covers removal. A missing or garbled report, section, metric or final netlist, or a failed flow, fails the bench with no figure.

Settings
--------

==================================  ==========================  ======================================================
Setting                             Value                       Why
==================================  ==========================  ======================================================
CORNER                              WC                          synthesis at the slow corner
CORNERS                             slow fast                   timing and repair at both, every step
SLOW_LIB_FILES, FAST_LIB_FILES      WC and BC NLDM libraries    SS at 0.63 V and 100 °C, FF at 0.77 V and 25 °C
ASAP7_USE_VT                        RVT LVT                     regular cells, low threshold ones where the timing
                                                                needs them
ADDER_MAP_FILE                      empty                       the platform's map builds ripple adders
SYNTH_HDL_FRONTEND                  slang                       the RTL is SystemVerilog
CORE_UTILIZATION                    40 %                        core of 3233 µm² for about 12000 cells
PLACE_DENSITY                       0.55
CELL_PAD_IN_SITES_GLOBAL_PLACEMENT  1 site                      fewer violations in the router's first pass
CELL_PAD_IN_SITES_DETAIL_PLACEMENT  1 site                      a tenth of the router's pin access time
FASTROUTE_TCL                       ``flow/fastroute.tcl``      half of M2's tracks held back in global routing,
                                                                instead of the platform's quarter
SKIP_CTS_REPAIR_TIMING              1                           repair after the port budgets follow the tree
POST_CTS_TCL                        ``flow/post_cts.tcl``       constraints again, repair_timing, detailed placement
HOLD_SLACK_MARGIN                   20 ps
POST_FINAL_REPORT_TCL               ``flow/final_corners.tcl``  each corner's worst slack
==================================  ==========================  ======================================================

The flow times and repairs both corners in one session. Its last timing reads the parasitics that OpenRCX extracts from the routed block.

Clocks and constraints
----------------------

The constraints are in ps and fF, the units of the ASAP7 libraries.

==========================  ===============================  ============================================================
Item                        Value                            Note
==========================  ===============================  ============================================================
clk                         1280 ps, 781.25 MHz              everything but the gearbox's output register
clk_fast                    640 ps, 1.5625 GHz               rising edges on those of clk, synchronous with it
Clock uncertainty           20 ps setup, 5 ps hold           both clocks
Derate                      early 0.95, late 1.05            cell and net delays, data and clock paths
Host inputs                 384 ps max, 0 min                ``data_in`` and the register bus
Back channel inputs         128 ps max, 0 min                the ``bc_*`` fields, from a register on clk beside the block
Outputs on clk              384 ps max, 0 min                codes, flags, ``reg_rdata``
``ser_msb``, ``ser_lsb``    160 ps max, 0 min on clk_fast    taken by the ser16 flops on the next clk_fast edge
Asynchronous inputs         640 ps max delay, no hold        ``rst_n`` and the three detector decisions
Drivers and loads           BUFx2 on every input, 2 fF       every output
==========================  ===============================  ============================================================

The two clocks come from one divider with coincident rising edges, so we keep them synchronous. The gearbox takes each word into the clk_fast domain on the fast edge half-way through the clk cycle, 640 ps after the word's clk edge, and that single fast cycle is what the timer checks on a clk to clk_fast path by default, with no exception. Nothing crosses back from clk_fast to clk.

Port budgets count from the mean clock arrival at the registers. Before the tree they count from the clock's edge, and after it ``flow/post_cts.tcl`` reads the constraints again with the tree built, so each budget moves with the tree before the timing repair. The back channel's fields feed the FFE update, which reaches the codes in the same clk cycle, because the onset row at D = 0 allows a single word of old codes in each block (see the failure note on the sequential update's onset). The path is 35 generic gates deep (``python3 -m tunvik.logic_depth``), against 55 in the first flow's logic, so the fields still get only a tenth of the cycle. This assumes that the back channel's message comes from a register on clk beside the block.

Results
-------

The present block comes from one run of the bench on this machine's 8 cores, ``signoff sim signoff/tunvik.toml flow --out build/sim/flow-final``, with the RTL and settings of this page, while a logic bench and the unit tests ran beside it. Its figures are from the routed and extracted layout, and every row was met.

======================  ==============  ===================================================
Figure                  Value           Note
======================  ==============  ===================================================
route_violations        0               clean after the router's fourth pass
setup_slack_slow_ns     +0.0348         group clk, the FFE update
hold_slack_slow_ns      +0.0517
setup_slack_fast_ns     +0.3508
hold_slack_fast_ns      +0.0184
derate_pct              5
cells                   12131           with 632 taps and 1027 ties, without fill
core_area_um2           3233.3          die 3734 µm², cells 1435 µm²
lvt_pct                 12.5            the rest regular threshold
slvt_pct                0               no super-low threshold cell
cpu_minutes             36.1            36.4 by the bench's own count, 12.5 minutes of wall
======================  ==============  ===================================================

The flow's own power report at the end of the run gives 7.7 mW for the logic at its slow corner, 1.6 µW of it leakage. ``make flow-plot`` drew this block into ``doc/plots/flow_routed.png``.

.. image:: plots/flow_routed.png

The detailed routing step took 28.0 of the 36.1 CPU minutes, 27.0 of them in the router itself over 4.1 minutes of wall:

====================  ==========  ============
Router phase          Violations  CPU
====================  ==========  ============
Pass 0                2391        9 min 49 s
Pass 1                211         11 min 20 s
Pass 2                88          4 min 52 s
Pass 3                0           54 s
Whole router                      26 min 57 s
====================  ==========  ============

Earlier runs
------------

The first logic closed its FFE update in one cycle through 55 gates, which missed the slow corner by 2.52 ns with regular cells and the platform's adder map and needed super-low threshold cells throughout (see the failure note on the FFE update path). Its block had 9618 cells and took 85.1 CPU minutes in its first finished run and 58.0 to 65.4 in CI, most of them in detailed routing (see the failure note on the flow's routing time and the attempts on the flow bench's CPU). A sequential update of five cycles would have let regular cells close it, but it moved the onset row at D = 0 to 1.43, so the update is back to one cycle through a shorter path. A run with that sequential update and the PAM4 path (``build/trials/w-t8``) also showed the PRBS checker's 64-bit compare behind the host's 384 ps input budget missing the slow corner by 221.6 ps, which the checker's two registers mended.

CPU
---

The flow's budget is 20 CPU minutes (Tunvik architecture, Budgets), and the bench takes about 36. The padding in global placement and the narrower M2 in global routing cut a fifth from a stand-in of the logic, but the logic grew by about a quarter with its PAM4 path and faster update, and the router's first two passes still cost about 10 CPU minutes each. The attempts on the flow bench's CPU give every run. On 8 cores the bench takes about 12 minutes of wall, and on two cores it would take about 20. In the CI run of commit a47442f, on 8 cores beside the lanes and the clock bench, the same flow gave the same figures to every digit and took 47.1 CPU minutes by its step logs, and the layout fault's flow 45.3.

Layout fault
------------

``tests/faults/flow_fast_clock_in_ns.patch`` writes clk_fast's period as 0.64, in nanoseconds, in a file that is in picoseconds. Every path into or out of the gearbox's output register then misses setup by far more than the repair can recover, and the row of the setup slack at the slow corner fails. Every sign-off run now applies it, CI's included. We ran the bench once on a copy of the project with the patch applied, ``signoff sim signoff/tunvik.toml flow --out build/sim/flow-fault`` on 8 cores, a whole fresh flow of this page's configuration:

======================  ==============  ==============
Figure                  With the fault  Without
======================  ==============  ==============
route_violations        0               0
setup_slack_slow_ns     −0.4038         +0.0348
hold_slack_slow_ns      +0.0407         +0.0517
setup_slack_fast_ns     −0.2358         +0.3508
hold_slack_fast_ns      +0.0173         +0.0184
derate_pct              5               5
cells                   12210           12131
lvt_pct                 15.5            12.5
cpu_minutes             39.7            36.1
======================  ==============  ==============

So the fault fails the row of the setup slack at the slow corner, and the fast corner's too, while the flow still runs to its end. The repair spends its effort on the gearbox's paths, which adds 79 cells and 3.6 CPU minutes, and the run took 12.5 minutes of wall on 8 cores.
