Logic layout flow
=================

The logic goes from ``rtl/`` to a routed block through the stock OpenROAD flow scripts for ASAP7, unchanged, with our settings in ``flow/config.mk`` and our constraints in ``flow/constraint.sdc``. ``flow/run.sh`` calls the flow's own Makefile with that configuration and a work folder under ``build/flow``, so nothing is written into the flow's tree. The flow bench (``signoff sim signoff/tunvik.toml flow``, or ``make flow``) runs it afresh and reads its verdict from the flow's own reports.

Normal operation
----------------

``make flow`` runs the bench in ``build/sim/flow`` and then ``make flow-plot``, which draws the routed block into ``doc/plots/flow_routed.png`` from the final database with OpenROAD's own image export, headless, and cuts it to 64 colours to keep it small. The bench clears the work folder and runs the whole flow, synthesis to the final report, on half of the cores that the machine gives it, one to four, or on ``NUM_CORES`` where that is set. While we design, ``TUNVIK_FLOW_REUSE=1`` makes it read a finished run in the same work folder instead. CI never sets it.

The bench prints six judged figures and three more:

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
cpu_minutes             CPU time of every step, from the time line at the end of each step's log
======================  ======================================================================================

The corner report, ``6_finish_corners.rpt``, comes from ``flow/final_corners.tcl``, which the final step sources after the extraction. It lists the worst slack of each path group at each corner, setup and hold, and the bench takes the worst of each and checks that the worst over both corners equals the step's own worst-slack metrics. Setup covers recovery and the bounds of the asynchronous inputs too, and hold covers removal. A missing or garbled report, section or metric, or a failed flow, fails the bench with no figure.

Settings
--------

==================================  ==========================  ======================================================
Setting                             Value                       Why
==================================  ==========================  ======================================================
CORNER                              WC                          synthesis at the slow corner
CORNERS                             slow fast                   timing and repair at both, every step
SLOW_LIB_FILES, FAST_LIB_FILES      WC and BC NLDM libraries    SS at 0.63 V and 100 °C, FF at 0.77 V and 25 °C
ASAP7_USE_VT                        SLVT                        the FFE update path needs the fastest cells
ADDER_MAP_FILE                      empty                       the platform's map builds ripple adders
SYNTH_HDL_FRONTEND                  slang                       the RTL is SystemVerilog
CORE_UTILIZATION                    40 %                        core of 2590 µm² for about 8000 cells
PLACE_DENSITY                       0.55
CELL_PAD_IN_SITES_DETAIL_PLACEMENT  1 site                      a tenth of the router's pin access time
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

Port budgets count from the mean clock arrival at the registers. Before the tree they count from the clock's edge, and after it ``flow/post_cts.tcl`` reads the constraints again with the tree built, so each budget moves with the tree before the timing repair. The back channel's fields feed the FFE update, which reaches the codes in the same clk cycle through about 38 gates (see the failure note on the FFE update path), so they get a tenth of the cycle. This assumes that the back channel's message comes from a register on clk beside the block.

Results
-------

The first finished block comes from one flow run made in two parts. The bench run ``signoff sim signoff/tunvik.toml flow --out build/sim/flow``, with the settings above but without the cell padding, on two cores, went from synthesis through global routing and was then stopped by signoff's time-out in detailed routing (see the failure note on the flow's routing time). We finished the same work folder from its saved global route with the flow's own targets, the configuration of that run and three cores::

    make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk WORK_HOME=build/flow NUM_CORES=3 \
        do-5_2_route do-5_3_fillcell do-5_route do-5_route.sdc do-finish do-gds

and read it with ``TUNVIK_FLOW_REUSE=1 signoff sim signoff/tunvik.toml flow --out build/sim/flow2-reuse``, which met every row. The figures are from the routed and extracted layout, not from the model.

======================  ==============  ===================================================
Figure                  Value           Note
======================  ==============  ===================================================
route_violations        0               clean after the router's fourth pass
setup_slack_slow_ns     +0.0203         group clk, 20.3 ps
hold_slack_slow_ns      +0.0365         group clk
setup_slack_fast_ns     +0.4009         group clk
hold_slack_fast_ns      +0.0155         group clk
derate_pct              5
cells                   9618            with 566 taps and 826 ties, without 12796 fill
core_area_um2           2590.3          die 3036 µm², cells 1135 µm²
cpu_minutes             85.1            see below
======================  ==============  ===================================================

The setup slack at the slow corner was −2.8 ps after global routing and +20.3 ps in the final timing on extracted parasitics, so the flow needed no further repair. The flow's slack is not signoff's, which times one corner at a time, and 20 ps is a thin margin there.

The 85.1 CPU minutes are the sum over the step logs: 19.3 up to global routing (two cores, machine loaded to about 7 of 8 cores), 64.6 in detailed routing (three cores) and 1.2 for fill, the final report and the GDS. Detailed routing went as follows:

====================  ==========  ============  ==========
Router phase          Violations  CPU           Wall
====================  ==========  ============  ==========
Pin access                        5 min 48 s    2 min 0 s
Pass 0                2284        22 min 48 s   7 min 52 s
Pass 1                228         20 min 42 s   7 min 13 s
Pass 2                177         10 min 42 s   3 min 49 s
Pass 3                0           3 min 47 s    1 min 23 s
Whole step                        64 min 37 s   22 min 45 s
====================  ==========  ============  ==========

``make flow-plot`` drew the routed block of this run into ``doc/plots/flow_routed.png``.

.. image:: plots/flow_routed.png

Runs before this one, each with ``flow/run.sh`` or the flow bench on two cores on a shared machine:

=======================================  ==========================================================  ===================
Run                                      Where it ended                                              CPU of its steps
=======================================  ==========================================================  ===================
Regular cells, platform's adder map      stopped by us in the repair after the tree, setup −2.52 ns  6.2 min to there
Super-low cells, 384 ps back channel     stopped by us in the same repair, setup −176 ps             about 8 min
Super-low cells, 128 ps back channel     signoff's 60-minute time-out in detailed routing            19.3 min before it
=======================================  ==========================================================  ===================

The third run is the one finished above. After the repair that follows the tree its worst setup slack at the slow corner was +2.2 ps with 186 hold buffers added. Synthesis gave 7999 cells.

CPU
---

The plan gave the flow 10 CPU minutes, and the finished run took 85.1. Pin access, which the global routing step and the router each ran for about 6 CPU minutes, and the router's first two passes, about 21 each, took most of it (see the failure note on the flow's routing time and the attempts on the flow bench's CPU). One empty site on either side of each cell in detailed placement (``CELL_PAD_IN_SITES_DETAIL_PLACEMENT``) cut each pin access to 0.6 CPU minutes. A whole fresh run of the bench with it, ``FLOW_WORK=build/flow-cpu1 NUM_CORES=2 signoff sim signoff/tunvik.toml flow --out build/sim/flow2-cpu1``, took 63.5 CPU minutes by its step logs and 35 minutes of wall time, and we keep it:

======================  ==============  ==============
Figure                  Padded run      Finished run
======================  ==============  ==============
route_violations        0               0
setup_slack_slow_ns     +0.0210         +0.0203
hold_slack_slow_ns      +0.0374         +0.0365
setup_slack_fast_ns     +0.4008         +0.4009
hold_slack_fast_ns      +0.0180         +0.0155
derate_pct              5               5
cells                   9615            9618
core_area_um2           2590.3          2590.3
cpu_minutes             63.5            85.1
======================  ==============  ==============

That run's bench stopped with an error after the flow had finished, because ``flow/run.sh`` was edited while it ran, so its figures come from reading the same work folder again (``TUNVIK_FLOW_REUSE=1``, ``--out build/sim/flow2-cpu1-reuse``), where every row was met. Detailed routing still takes 53 CPU minutes, so the flow stays far above the plan's 10, and the bench's time-out is 180 minutes to cover one core of a two-core machine. In the CI run of commit ef0bf4c the bench took 58.0 CPU minutes on 4 cores. Two more whole runs, one with a wider M2 in global routing and one with a core a third larger, took 56.2 and 53.6 CPU minutes with every row met, and we kept neither (see the attempts on the flow bench's CPU).


Layout fault
------------

``tests/faults/flow_fast_clock_in_ns.patch`` writes clk_fast's period as 0.64, in nanoseconds, in a file that is in picoseconds. Every path into or out of the gearbox's output register then misses setup by far more than the repair can recover, and the row of the setup slack at the slow corner fails. We ran the flow bench once on a copy of the project with the patch applied, ``NUM_CORES=2 signoff sim signoff/tunvik.toml flow``, a whole fresh flow of the padded configuration:

======================  ==============  ==============
Figure                  With the fault  Without
======================  ==============  ==============
route_violations        0               0
setup_slack_slow_ns     −0.277          +0.0210
hold_slack_slow_ns      +0.0303         +0.0374
setup_slack_fast_ns     −0.225          +0.4008
hold_slack_fast_ns      +0.0154         +0.0180
derate_pct              5               5
cells                   9640            9615
cpu_minutes             54.6            63.5
======================  ==============  ==============

So the fault fails the row of the setup slack at the slow corner (and the fast corner's too), and the flow still runs to its end. Since it reruns the whole flow, its ``[[fault]]`` entry has ``release = true``: it runs with ``signoff run --release`` and not in CI.
