IBIS: the bench failed on the driver with the wider pairs
=========================================================

Once the tap pairs grew to 11 fins a unit and the tail gates got their hold capacitors, ``make ibis`` failed at two corners (circuits of commit bddf93d, schematic).

At ss it stopped with ``the edge is not settled at the window's start (0.00682 V of 0.194 V)``. In the fixture to the supply, the held line before the edge carries the muxes' handover ripple at the quarter rate, 14 mV peak to peak over the cycle before the window, 7 % of the step. The edge window's first 20 ps had to move by at most 2 % of the step, and the ripple alone broke that. The edge itself starts 60 ps later.

At ff the I-V sweep stopped on ``singular matrix: check node n.xdriver.nposthold#t``. The hold capacitors' thermal nodes made dynamic and then true gmin stepping fail, and source stepping then completed. The bench's reader took the first failed method as the end.

Fix. The edge check now lets either end of the window move by 2 % of the step more than the line moved over the quarter-rate cycle before it, requires the start's mean to lie within 2 % of the step of that cycle's mean, and refuses a line that moves by more than a tenth of the step over that cycle. That is looser than the former 2 % wherever the line ripples, and we took it because the ripple is the driver's own and the check is there to catch a window that starts on the edge, which the mean test still does. ``tunvik.spice.recovered`` now reads past a stepping method that failed and accepts the run only if a later one completes. Both have tests. ``make ibis`` then ran at tt, ss and ff and wrote the present ``ibis/tunvik.ibs``.
