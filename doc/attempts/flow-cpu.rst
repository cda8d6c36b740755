Flow bench CPU
==============

The plan gives the flow bench 10 CPU minutes, beside the four whole-transistor lanes on CI's 8 cores. The first finished flow took 85.1 CPU minutes (see the flow page's results): 19.3 up to global routing and 64.6 in detailed routing. The failure note on the flow's routing time has the analysis.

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
=====  ===================================  ====================================  ==============================  ===========================

Try 1 (``CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1``) took pin access from about 6 CPU minutes to 0.6, in the global routing step and again in the router, and its passes left 2369, 253, 160 and 0 violations, much as before. Its bench stopped with an error after the flow had finished, because ``flow/run.sh`` was edited while it ran (bash reads a script as it goes), so its figures come from reading the same work folder again with ``TUNVIK_FLOW_REUSE=1`` (``--out build/sim/flow2-cpu1-reuse``). The setting is now in ``flow/config.mk``.

Try 2 shrank the core to 1880 µm². Its pin access cost as much as before, and its pass 0 left more violations (2746) for about the same CPU, so we stopped it in pass 1 to free its core. Its run folder has no figure.

The flow still takes about 60 CPU minutes, six times the plan's 10, and detailed routing's passes are 53 of them. We have not found a setting that cuts the passes themselves.

Try 0 is the finished run on the flow page, whose first part ran on a more loaded machine, so part of its higher CPU before global routing is load and not the setting.
