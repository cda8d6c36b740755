Serial: retime flop slave upset its master
==========================================

The first ``flop`` had a transmission-gate slave that copied the master's nodes ``a`` and ``ab`` onto ``x`` and ``xb``, with keepers on the slave, and 6-fin output inverters. To speed up the outputs we tried 10-fin output inverters with the same 2-fin slave gates. In a one-off deck of one flop at ss (schematic, clocked from complementary phases through two inverters, loaded by 2.4 fF and an 8-fin gate on each output), the flop stopped following its input. At the edge that should have taken a zero, ``a`` was pulled from 0 V to 0.35 V within 15 ps as the slave gate opened onto ``x``, still at 0.66 V, and the master then drifted towards the wrong state, so ``q`` stayed high.

Cause. With a transmission-gate slave, the master's latch nodes drive the slave node directly. The larger output stage put more charge on ``x`` than the master's 2-fin keeper could hold against, and the slave's keeper was still fighting for the old value during the overlap of the clock edges.

Fix. The slave is now a pair of clocked inverters, so ``a`` and ``ab`` see only gates, and the master's keeper is a minimum LVT device again because it no longer drives anything. The output buffers are tapered (a pre-driver of a third of the output stage). The flop in ``mux2`` got the same kind of slave, although the serial bench had shown no fault there, because its slave node also loads a mux branch.
