Lane: the 2 ps step lost the ff PRBS run in the clock path
==========================================================

Once the ff lane started, its PRBS run at a 2 ps maximum step stopped 578 ps in. The log held six ``singular matrix: check node xdcci.fb`` warnings and then ``Timestep too small; time = 5.77846e-10 ... trouble with node "ckip"``, and the IP supply's current jumped to −0.43 A at the last point written (``signoff sim signoff/tunvik.toml lane --corner ff``, schematic, codes 4/89/29/6). The settle run of the same lane had gone through 1.92 ns at 2 ps, and tt and ss ran their whole PRBS runs at 2 ps. The same PRBS deck at 1 ps, rerun by hand from that run folder to 0.8 ns, went through without a warning.

Cause. The runaway starts in the complement half of the I receiver and in the bench's copy of a ``dcc`` input that hangs on it, not in the ``dcc``. We reran the PRBS deck of that run folder by hand to 0.8 ns with every node saved, and it stopped at the same 577.846 ps. The bench's ``ckip`` had ended its fourth falling edge at 575 ps, and ngspice took a step of 1.31 ps to 577.542 ps while ``clkib`` rose through mid-rail and the copy's output ``ibload`` fell from 0.74 to 0.35 V. Its next two tries did not converge, and the step of about 22 fs that it then accepted held ``ibload`` at −30 V, ``clkib`` at −5.5 V, ``clkin``'s ``uib`` at −1.6 V and ``ckin`` at 0.30 V. The singular matrices at ``xdcci.fb`` and the stop at ``ckip`` came later, as those voltages spread.

The copy is an inverter of 6+4 fins whose output carries 0.12 fF of wire and nothing else, so at ff it settles in a fraction of a picosecond, far inside the 2 ps step. The step control does not shorten the step for a node of a femtofarad, and the trapezoidal rule rings on such a node from one step to the next. Over the first 577 ps the largest swing that reversed at the next step was 61 mV at ``ibload`` and ``qbload``, the largest of the whole lane, against at most 12 mV at any node of ``clkin``, the ``dcc`` and ``clkbuf``. ``clkib`` and ``clkqb``, which drive the copies, swung by 19 mV, and ``clki`` and ``clkq``, which drive the real ``dcc`` inputs, by 5 mV.

Which step runs away depends on the whole step sequence. A 1 fF capacitor on the unused output of the ``ck781`` flop let the same deck pass 0.8 ns, and so did the start state of a later ff run with the same codes, which differs from this one by microvolts. The same later start ran the whole PRBS deck at 2 ps without a warning. A wire capacitance of 0.12 fF on the four clock pins did not help, and the stop came at the same place. A run that passes at 2 ps therefore shows little by itself.

Fix. ff keeps the 1 ps step for its whole-lane runs, and tt and ss take 2 ps, where their eyes moved by at most 0.74 mV and 0.0003 UI against 1 ps. The block deck runs at 1 ps at every corner. At ff a 2 ps step moves the eye by more than the 1 mV that a 2 ps step may cost, even where the run goes through:

======  =============================================  ==========  =========  ================
Step    Lane deck                                      Eye height  Eye width  PRBS run
======  =============================================  ==========  =========  ================
1 ps    as it is (the later ff run)                    91.84 mV    0.8592 UI  960 CPU s
2 ps    as it is, the same start                       90.63 mV    0.8557 UI  620 CPU s
2 ps    the copy followed by an inverter of 4+2 fins,  90.63 mV    0.8557 UI  645 CPU s
        as a ``dcc`` input drives, the same start
2 ps    that copy, this run's start                    90.63 mV    0.8551 UI  666 CPU s
2 ps    a whole ``dcc`` as the copy, this run's start  90.62 mV    0.8550 UI  963 CPU s
======  =============================================  ==========  =========  ================

All five are the ff PRBS deck at codes 4/89/29/6 on the schematic, run by hand from copies of the run folders, with the eye measured as the lane bench measures it and 0 errors in 127 bits each. The whole ``dcc`` had no held state of its own, and its operating point printed two singular matrices at its varactors before gmin stepping cleared them. The copies of a ``dcc`` input do not change the eye, but they do not show that the risk is gone either, since the deck as it is passed from the later start.
