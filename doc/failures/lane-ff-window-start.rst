Lane: the ff driver settling run stopped at the pre pair
========================================================

At ff the lane never reached its first pulse run. The settling run of the driver part (txbias, the three muxes, txdrv and the channel with the streams held, started from the settle run's voltages) printed ``singular matrix: check node n.xdriver.nprep#di`` six times and stopped with ``Timestep too small; time = 5.12e-12 ... trouble with node "prep"`` (CI run of commit 2cbfdf2, schematic, and again by hand with the same deck and the main tap's codes, main 80 and null 48). tt and ss ran the same decks to the end.

Cause. The settle run stops after twelve whole clock cycles, when the clock path's delay leaves p1 and p2 high at ff, so window 1 of each mux is open. The driver's settling run held the phases at p2 and p3 high (window 2) but took every mux node, the window gates among them, from the settle run's end. ngspice's initial solution therefore held window 1 on, with ``nand1`` low against inputs that force it high, while the held phases opened window 2. At the first step both windows switched in no time at all, and the pre mux's outputs ``prep`` and ``pren`` jumped. They are the gates of txdrv's pre pair, whose tail DAC was off (pre code 0), so that pair's source node ``spre`` hung on leakage alone, which at −20 °C is tiny. The step fell to nothing at ``prep``. At tt and ss the same contradiction was there (the settle run ends with p1 and p2 high at tt as well, and with p0 and p1 high at ss, so with window 0 open there), and it only went unseen because the slower devices let Newton's method through. Freeing the muxes' window gates and NAND nodes, or the muxes' nodes as a whole, let ff run with the main, pre, post and 5/87/31/5 codes (by hand on the settle state of that run).

Fix. Nothing of the driver part is held any more when its state is found. Its operating point is ngspice's own, from gmin stepping, with the streams at zero and the phases held where the settle run leaves them, and a short hold confirms that it does not move. The lane's runs take the muxes' window gates from the settle run, with the rest of the logic and the phases, and the tails, outputs, bias and driver from that operating point, so every window that the initial state holds open agrees with its phases. The driver part's block deck (``benches/pulse.sp``) starts from its own operating point in the same way. With this start the ff lane ran to its end, with 0 errors in 127 bits, an eye of 91.8 mV and 0.859 UI at codes 4/89/29/6 (``signoff sim signoff/tunvik.toml lane --corner ff``, schematic, at the 1 ps step that the note on the ff time step explains).
