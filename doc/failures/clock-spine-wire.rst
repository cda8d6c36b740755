Clock: spine edges too slow with the wire doubled
=================================================

In the wire-load study, the clock path bench at ss with every wire load doubled (``signoff sim signoff/tunvik.toml clockpath --corner ss --at wire=2 -j 1 --out build/studies/wire/clockpath-wire2``, schematic) gave spine edges of 16.36 ps (20 to 80 %), against the 15 ps that the clock path page sets at ss. With the nominal wire they took 13.35 ps.

Cause. The spine driver, 30 PMOS and 28 NMOS fins behind a 10-fin first stage, was sized for 13 ps into the spine's 4 fF of wire and about 13 fF of gate. Doubled, the wire makes about 21 fF of load, and the edge grows with it.

Fix. The spine driver has 36 PMOS and 34 NMOS fins in four fingers, and the first stage 12 fins, which keeps its fan-out at 3. We tried 36 and 34 fins behind the 10-fin first stage (14.1 ps), 34 and 32 behind 12 (14.6 ps) and 40 and 38 behind 12 (12.9 ps) in the bench's first transient alone (scratch copies of the study's deck, schematic, not kept), and kept the middle one for its margin at the least power. The whole bench at ss with wire = 2 (``signoff sim signoff/tunvik.toml clockpath --corner ss --at wire=2 --out build/sim/clockside-clockpath-ss-w2``) now gives 13.95 ps, and at wire = 1 the edges are 8.3, 11.5 and 6.6 ps at tt, ss and ff. The clock path's power at tt rose from 0.48 to 0.50 mW.
