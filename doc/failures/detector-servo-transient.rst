Detector: comparator bench stalling in its decisions
====================================================

The comparator bench first ran with ``.option klu``, as the other decks do. Its transient stalled in the first decision, with time steps under 1e-20 s, and ran for 10 CPU minutes without passing 0.12 ns, while the same deck without the servo's behavioural source ran. Decks of the comparator alone also stopped with ``Timestep too small`` at node ``inp`` whenever the largest time step was 4 ps or more, and at 4 ps the threshold came out 0.25 mV higher than at 2 ps. The DC point of these decks left the set-reset latch balanced, with ``q`` and ``qb`` both at 0.30 V (scratch decks at tt, schematic, not kept).

Cause. A B source that reads ``dec``, even as ``0*v(dec)``, stalled the KLU solver in this deck, while ngspice's own sparse solver handles it. The BSIM-CMG models do not converge through the latch's regeneration after long steps, and the balanced latch left by the DC point made the first decision a metastable one.

Fix. The comparator deck runs without KLU, with a largest time step of 2 ps, which moves the threshold by about 0.12 mV against 1 ps. Every run starts the latch at a decision of 0 with ``.ic``, and starts with ``uic`` from its initial conditions, because at some codes and inputs the DC point needed source stepping, which the bench runner treats as a failed run.
