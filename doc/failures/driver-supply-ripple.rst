Driver: supply ripple reaches the line through the tail gates
=============================================================

The driver bench's supply deck (``benches/driver_supply.sp``, 1 V of AC ripple on the IP supply with everything held at main 128) gave 9.38, 9.20 and 9.50 dB of rejection at tt, ss and ff against at least 20, and 7.05 dB at ss with rfac = cfac = 0.8 (``signoff sim signoff/tunvik.toml driver --corner tt -j 1 --out build/sim/db-tt`` and the same for runs db-ss, db-ff and db-ssrclow, schematic, commit 646193d of branch driver-bench). 1 GHz is the worse of the two frequencies in every run, with 100 MHz 0.35 to 1.4 dB better.

Cause. As the Tunvik design review puts it (section Review of the built lane, R25), each unit stack's gate hangs behind a 2-fin pass switch and follows the source node through its gate-drain capacitance, so about a third of the ripple shows as differential output at 100 MHz and 1 GHz alike (0.29 to 0.35 at tt, ss and ff, 0.44 at the crossing).

Fix. The upper gates of the pre, main and post DACs now sit on ``vbn`` itself, held by SLVT MOS capacitors beside the stacks, and only the lower gates are switched (see the failure note on the tail gates and the ripple). The same deck then gave 22.27, 20.24 and 22.80 dB at tt, ss and ff, and 15.19 dB at the crossing, where no row holds it (driver page, section Results, commit bddf93d).
