Flow: detailed routing ran past the bench's time-out
====================================================

The flow bench (``signoff sim signoff/tunvik.toml flow --out build/sim/flow``, two cores, on a machine shared with other runs at a load of about 7 on 8 cores) ran synthesis, floorplan, placement, the clock tree and global routing in 19.3 CPU minutes, with the setup slack at −2.8 ps and the hold slack at +20.7 ps after global routing. Detailed routing's first pass then took 17 minutes of wall time and left 2284 violations, the next two passes left 228 and 182, and signoff ended the bench at its 60-minute time-out before the route finished. The router had used about 70 CPU minutes by then.

We finished that run from its saved global route on three cores with the flow's own targets (see the flow page's results). Detailed routing took 64.6 CPU minutes and 22.8 minutes of wall time, with four passes (2284, 228, 177 and 0 violations), and the whole flow 85.1 CPU minutes, against the plan's 10.

Cause. Three things, measured in the finished run's logs and in the trial runs of the flow bench's CPU attempts.

- Pin access. The global routing step runs the router's pin access before it routes, and the router runs it again, each time about 6 CPU minutes for 30503 pins. At 40 % utilisation and 0.55 placement density the placer packs the cells into long abutting runs in the middle of the core, and pin access works out its patterns over each run of abutting cells. With one empty site on either side of every cell in detailed placement, the same pin access took 0.6 CPU minutes.
- The router's passes. Passes 0 and 1 each cost about 21 CPU minutes on this block, whether or not the cells are spaced, and pass 2 about 11. Most violations after pass 0 are end-of-line keep-outs and rechecks on M2 beside the pins, which the router cleans only in later passes.
- The machine's load, which doubled the CPU time of the same synthesis between two runs.

Neither the super-low threshold cells (their LEF is the regular one with other implant layers), nor congestion (14.5 % of the resources, no overflow), nor the 247 pins on the core's edges is a cause.

Fix. One empty site on either side of each cell in detailed placement (``CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1`` in ``flow/config.mk``). A whole fresh run of the bench with it took 63.5 CPU minutes with every row met, and the bench's time-out is now 180 minutes, enough for one core of a two-core machine. That is still six times the plan's 10 CPU minutes, and the router's passes are most of it, so the CPU budget stays open.
