Model: a tap's pulse per unit depends on its own code
=====================================================

Once each tap's pulse was taken at the driver's 128 units (pre 16, main 80, post 32, null 0, each tap's lone one against a run with every stream at zero), the model bench sent main 80 and post 48 together, the one on both streams, and compared the far end with 80 times the main pulse plus 48 times the post pulse. The main cursor agreed to 0.14 %, but the first post-cursor read −19.86 mV against −23.55 mV from the sum, 3.7 mV off against a target of 1 mV (``signoff sim signoff/tunvik.toml model --corner tt``, commit f7ed2cd, transistors). At ss and ff it was 3.6 and 4.2 mV.

Cause. We ran main and post alone at the superposed codes (0/80/48/0) against that run's baseline (``pulse_superposed_main`` and ``pulse_superposed_post`` of the model bench at commit 18ab1b2). Main's pulse per unit hardly moves, 1257 against 1264 µV at its peak at tt. Post's pulse per unit at 48 units is 4.4 to 5.0 % smaller at its peak than at 32 units and 6 to 10 % smaller at cursor 0, while cursors +2 to +4 agree within 2 %. So the post pair gives about the same charge per unit but a slower edge when it carries more current. We put that down to the pair's overdrive, which grows with its current against the fixed swing at its gates, but we have not taken it apart. At tt this accounts for 2.6 of the 3.7 mV. The rest, 0.91 to 0.95 mV at +1 and about 0.5 mV at 0 and +2, is the two taps acting on each other through the shared loads.

Fix. The design is unchanged. The lane bench now measures the pulses again at the trained codes after its training, and builds the model's eye at the lane's codes from those, so only the taps' mutual effect is left in it. The superposition run also sends main and post alone at its own codes and prints the error of their sum beside the error against the nominal pulses. The training still runs on the pulses at the nominal codes, and we have not measured how far the trained codes would move on pulses taken at the codes that training visits.
