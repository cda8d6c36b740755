Flow bench CPU
==============

The plan first gave the flow bench 10 CPU minutes, beside the four whole-transistor lanes on CI's 8 cores. Its budgets now give it at most 20, with the layout fault applied in every CI run, once the FFE update no longer needs super-low threshold cells (Tunvik architecture, Budgets). The section on the present logic at the end covers that aim. The first finished flow took 85.1 CPU minutes (see the flow page's results): 19.3 up to global routing and 64.6 in detailed routing. The failure note on the flow's routing time has the analysis.

Where the time goes
-------------------

These come from the logs of that run, before any change.

==================================  ==============  ==================================================================
Part                                CPU             Note
==================================  ==============  ==================================================================
Synthesis to detailed placement     6.1 min         about 10 s of each step is reading the libraries of two corners
Clock tree and its repair           2.5 min
Global routing step                 9.5 min         6.3 of them in the pin access that the step runs before routing
Router's own pin access             5.8 min         the same work again, on 30503 pins
Router's passes 0 to 3              58.0 min        2284, 228, 177 and 0 violations after them
Fill, final report, GDS             1.2 min
==================================  ==============  ==================================================================

Suspects that we ruled out without a run:

- The super-low threshold cells' pin shapes. The platform's SLVT cell LEF is its RVT LEF with other implant layer names, pin for pin, so the router sees the same cells.
- Congestion. Global routing used 14.5 % of the resources, 31 % on M2 and 28 % on M3, with no overflow.
- The pins. 247 pins on 2232 slots, on all four edges, and the nets from them are about a tenth of the wire.

What the logs do show is that pin access runs twice at about 6 CPU minutes each, on a core at 40 % utilisation and 0.55 placement density, where the cells sit in long abutting runs in the middle of the core (see the picture on the flow page). The router's first two passes then cost about 21 CPU minutes each. Most of the violations after pass 0 are end-of-line keep-outs on M2 (780) and rechecks (413) beside the pins.

The load on the machine matters too. The same synthesis took 1.00 CPU minute in the first run, on a machine loaded to about 7 of 8 cores, and 0.53 in the runs below, so one figure can move by a factor of two between runs.

Attempts
--------

Each attempt is a whole fresh run of the bench, in its own work folder and run folder, with a trial configuration that reads ``flow/config.mk`` and changes one thing (``FLOW_CONFIG`` and ``FLOW_WORK`` set for ``flow/run.sh``). The two ran side by side, on two cores and on one, with the machine loaded to about 7 of 8, with these commands from the project's folder, where TRIAL is a makefile that includes ``flow/config.mk`` and sets the one change::

    FLOW_WORK=build/flow-cpu1 FLOW_CONFIG=TRIAL NUM_CORES=2 signoff sim signoff/tunvik.toml flow --out build/sim/flow2-cpu1
    FLOW_WORK=build/flow-cpu2 FLOW_CONFIG=TRIAL NUM_CORES=1 signoff sim signoff/tunvik.toml flow --out build/sim/flow2-cpu2


=====  ===================================  ====================================  ==============================  ===========================
Try    Change                               Run                                   CPU                             Result
=====  ===================================  ====================================  ==============================  ===========================
0      none (the finished run)              ``build/flow``, two cores up to       85.1 min, 19.3 up to global     every row met, setup slow
                                            global routing, then three            routing, pin access 6.3 + 5.8,  +20.3 ps
                                                                                  passes 22.8, 20.7, 10.7, 3.8
1      one empty site either side of each   ``--out build/sim/flow2-cpu1``,       63.5 min, 8.8 up to global      every row met, setup slow
       cell in detailed placement           ``build/flow-cpu1``, two cores        routing, pin access 0.6 + 0.6,  +21.0 ps, kept
                                                                                  passes 19.3, 18.0, 10.6, 3.7
2      a smaller core, utilisation 55 %     ``--out build/sim/flow2-cpu2``,       pin access 5.3 in global        stopped by us in pass 1,
       and placement density 0.65           ``build/flow-cpu2``, one core         routing and 5.3 again, pass 0   no figure
                                                                                  16.6 with 2746 violations
3      half of M2's tracks held back in     ``--out build/sim/flow3-cpu3``,       56.2 min, 8.2 up to global      every row met, setup slow
       global routing instead of the        ``build/flow-cpu3``, two cores        routing, pin access 0.5 + 0.4,  +21.1 ps, 11 % below try 1
       platform's quarter                                                         passes 15.2, 16.6, 9.3, 4.1
4      a larger core, utilisation 30 %      ``--out build/sim/flow3-cpu4``,       53.6 min, 10.1 up to global     every row met, setup slow
       and placement density 0.42           ``build/flow-cpu4``, two cores        routing, pin access 0.5 + 0.5,  +21.3 ps, 16 % below try 1,
                                                                                  passes 15.9, 18.0, 5.6, 1.4     core a third larger
=====  ===================================  ====================================  ==============================  ===========================

Try 1 (``CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1``) took pin access from about 6 CPU minutes to 0.6, in the global routing step and again in the router, and its passes left 2369, 253, 160 and 0 violations, much as before. Its bench stopped with an error after the flow had finished, because ``flow/run.sh`` was edited while it ran (bash reads a script as it goes), so its figures come from reading the same work folder again with ``TUNVIK_FLOW_REUSE=1`` (``--out build/sim/flow2-cpu1-reuse``). The setting is now in ``flow/config.mk``.

Try 2 shrank the core to 1880 µm². Its pin access cost as much as before, and its pass 0 left more violations (2746) for about the same CPU, so we stopped it in pass 1 to free its core. Its run folder has no figure.

Try 0 is the finished run on the flow page, whose first part ran on a more loaded machine, so part of its higher CPU before global routing is load and not the setting.

Tries 3 and 4
-------------

With the padding kept, the router's first three passes were 48 of try 1's 63.5 CPU minutes, and 1706 of the 2369 violations after pass 0 were on M2, where the cells' pins are reached. We tried two ways of leaving M2 more room, each against the present ``flow/config.mk``. They ran side by side on two cores each, try 4 started ten minutes after try 3, with the machine loaded to about 4 to 6 of 8, with these commands from the project's folder::

    FLOW_WORK=$PWD/build/flow-cpu3 FLOW_CONFIG=$PWD/build/flow-cpu3/trial.mk NUM_CORES=2 signoff sim signoff/tunvik.toml flow --out build/sim/flow3-cpu3
    FLOW_WORK=$PWD/build/flow-cpu4 FLOW_CONFIG=$PWD/build/flow-cpu4/trial.mk NUM_CORES=2 signoff sim signoff/tunvik.toml flow --out build/sim/flow3-cpu4

The paths were given absolute because ``flow/run.sh`` then handed them to the flow's Makefile as they came, and the Makefile runs in ``$FLOW_HOME``, where a relative path points into the flow's own tree. The script now makes them absolute against the folder it is started from, so the older commands above work as written.

Try 3 sets ``FASTROUTE_TCL`` to a copy of the platform's global routing script with one line added, ``set_global_routing_layer_adjustment M2 0.5``. The platform holds back a quarter of every layer's tracks from M2 to M7, and ``ROUTING_LAYER_ADJUSTMENT`` has no effect on ASAP7 because its script sets the adjustment itself. Global routing's demand on M2 then fell from 25481 to 20977 in its congestion report and rose on M4 from 7237 to 11194, with no overflow, and the routed M2 wire fell from 12.2 to 10.8 mm. Pass 0 left 2066 violations instead of 2369 and took 15.2 CPU minutes instead of 19.3, but passes 1 to 3 cost much as before, and pass 3 left 3 end-of-line keep-outs on M2 that a fifth pass of 4 CPU seconds cleared.

Try 4 sets ``CORE_UTILIZATION = 30`` and ``PLACE_DENSITY = 0.42``, the other way from try 2. The core grew from 2590 to 3452 µm² and the die from 55 to 63 µm on a side, and the wire from 38.6 to 42.8 mm, with 129 more cells, 87 of them taps for the larger core and 33 more repair buffers. Pass 0 cost about the same as in try 3, pass 1 as in try 1, but pass 1 left 156 violations instead of 253, so passes 2 and 3 took 7.0 CPU minutes instead of 14.3.

The parts of each whole fresh run, in CPU minutes from the step logs, with the violations after each pass, and the wall minutes of the flow's steps in the last row:

==================================  ==============  ==============  ==============
Part                                Try 1           Try 3           Try 4
==================================  ==============  ==============  ==============
Synthesis to detailed placement     4.1             4.4             4.9
Clock tree and its repair           1.7             1.4             1.9
Global routing step                 3.0             2.4             3.2
of which pin access                 0.6             0.5             0.5
Router's own pin access             0.6             0.4             0.5
Pass 0                              19.3, 2369      15.2, 2066      15.9, 1980
Pass 1                              18.0, 253       16.6, 230       18.0, 156
Pass 2                              10.6, 160       9.3, 163        5.6, 85
Pass 3                              3.7, 0          4.1, 3          1.4, 0
Pass 4                                              0.1, 0
Detailed routing step               53.1            46.4            42.2
Fill, final report, GDS             1.5             1.5             1.3
Whole flow                          63.5            56.2            53.6
Wall time                           34.6            30.8            29.7
==================================  ==============  ==============  ==============

The bench's own count of its processes' CPU was 56.7 minutes for try 3 and 54.1 for try 4. Both benches met every row, on the routed and extracted layout:

======================  ==============  ==============  ==============
Figure                  Try 1           Try 3           Try 4
======================  ==============  ==============  ==============
route_violations        0               0               0
setup_slack_slow_ns     +0.0210         +0.0211         +0.0213
hold_slack_slow_ns      +0.0374         +0.0371         +0.0376
setup_slack_fast_ns     +0.4008         +0.4000         +0.4001
hold_slack_fast_ns      +0.0180         +0.0190         +0.0184
derate_pct              5               5               5
cells                   9615            9617            9744
core_area_um2           2590.3          2590.3          3451.8
cpu_minutes             63.5            56.2            53.6
======================  ==============  ==============  ==============

Neither change cuts the flow by a fifth, and one run each cannot tell an 11 or 16 % saving from the machine's load with any confidence. The same synthesis took 0.53 CPU minutes in try 1, 0.55 in try 3 and 0.64 in try 4, so the two were no less loaded than try 1. Try 4 buys its saving with a core a third larger. We keep ``flow/config.mk`` as it is.

Where we stand
--------------

The best whole run so far is try 4 at 53.6 CPU minutes, and the kept configuration's is try 1 at 63.5. Both are more than five times the plan's 10 CPU minutes. Passes 0 and 1 of the router cost 31.8 to 37.3 CPU minutes in tries 1, 3 and 4, whatever the core's size or the global routing's layers, so no setting we have tried brings the flow near the plan.

The present logic
-----------------

The logic has since grown a PAM4 path, and its FFE update reaches the codes through a shorter path (35 gates instead of 55 by ``python3 -m tunvik.logic_depth``), which lets the flow close with regular threshold cells and low threshold ones where the repair needs them. The aim is at most 20 CPU minutes for the flow bench.

We first looked for settings on a stand-in that routes like the logic but cannot fail its timing: the RTL of commit d4b453d, regular threshold cells only, Yosys's area script with the platform's adder map, and both clocks at twice their period (``build/trials/relaxed.sdc``). Each trial is a makefile in ``build/trials`` that includes ``flow/config.mk`` and changes what the table says, run from ``$FLOW_HOME`` as ``make DESIGN_CONFIG=build/trials/TRIAL.mk WORK_HOME=build/trials/w-TRIAL NUM_CORES=3 finish``, two at a time on a machine loaded to about 4 to 6 of 8 cores. CPU is the sum over the step logs, as the bench counts it.

=====  =================================================================  =====  =========  ======  ===========================
Trial  Change                                                             Cells  Routing    Whole   Kept
=====  =================================================================  =====  =========  ======  ===========================
t1     the stand-in as described                                          9847   28.2 min   35.3    base of the others
t3     t1 with every register reset synchronously (no tie cells)          9004   26.4       34.2    no, 3 % for a reset change
t4     t3 with two empty sites either side in detailed placement          9028   25.6       32.4    no
t5     t3 with one empty site either side in global placement too         9049   23.9       31.5    yes
t6     t5 with half of M2 held back in global routing (try 3 above)       9049   22.3       28.7    yes
t7     t6 with a core a third larger (30 % utilisation, density 0.45)     9238   21.2       27.3    no, 5 % for a third more area
=====  =================================================================  =====  =========  ======  ===========================

``flow/config.mk`` now pads cells in global placement as well and takes its global routing script from ``flow/fastroute.tcl``, which holds back half of M2 (the settings of t5 and t6), about a fifth less CPU than t1 together. The router's first two passes still cost 7 to 9 CPU minutes each on these 9000 cells.

The present logic with those settings is larger, about 12100 cells with its ties and taps against 9600, because the PAM4 path added 12 % to the logic, the update's parallel clamps another 244 generic cells, and the low threshold cells that the repair uses are no smaller. Whole runs of it:

=====================================  =================================================  ======  =======================
Run                                    Configuration                                      CPU     Result
=====================================  =================================================  ======  =======================
``build/trials/w-t8``, 4 cores         the sequential five-word update, before the        37.1    setup slow −221.6 ps in
                                       checker's registers                                        the PRBS checker
``build/trials/w-k1``, 4 cores         the present RTL and ``flow/config.mk``             37.5    every row met
``build/sim/flow-final``, 8 cores      the same, the flow bench itself                    36.1    every row met, setup slow
                                                                                                  +34.8 ps, kept
=====================================  =================================================  ======  =======================

So the flow bench stays near 37 CPU minutes, almost twice the aim of 20, and the layout fault, which reruns the whole flow, adds as much again to CI. We keep the settings above. What is left in the router's time is the logic's size: each of the first two passes costs about 50 CPU milliseconds a cell, and none of the settings we tried cut a pass by more than a fifth.
