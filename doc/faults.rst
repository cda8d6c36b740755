Planted faults
==============

Each planted fault is a slip that a designer could make, kept as a patch in ``tests/faults/`` whose first lines say that it is a deliberate test bug. The sign-off's fault check applies the patch with ``patch -p1`` to a copy of the project, reruns the bench of the row named in its ``[[fault]]`` entry at every corner of that row, and requires the row to fail by its figure. A bench that stops with an error catches nothing. No switch in the design turns a fault on, and no limit or design was changed to catch one.

The faults
----------

Figures without the fault are those of the results table in the README (CI run of commit 816e909), and that run's fault check gave the figures with each fault in the table: 16 of 20 logic cases failed, the onset at D = 4 fell to 0.819 at each corner, the channel's DC current into ground rose to 2325 µA, and the driver rows fell to the values shown. The columns of ``sequence_wrap`` and ``long_backchannel_fifo`` were first taken in our runs on the branch that commit 13e82e9 merged. For ``iqtrim_msb_doubled`` they are the lane's in the CI run of commit a3614a3, on the present circuits. Figures with the fault come from ``signoff sim signoff/tunvik.toml BENCH --corner CORNER`` run from a copy of the project with the patch applied.

===========================  =============================================  ===================  ======================  ======================  ===============================
Fault                        Slip                                           Row                  Without (tt, ss, ff)    With (tt, ss, ff)       Source, run
===========================  =============================================  ===================  ======================  ======================  ===============================
``replica_sized_as_unit``    ``txbias``'s unit replica has the unit's 56    swing_main,          0.433, 0.385,           0.326, 0.289,           schematic, driver bench
                             over 84 fins, not 40 over 60, so the tail      at least 0.35 Vppd   0.486 Vppd              0.369 Vppd
                             mirror is 1:1 instead of 1:1.4
``post_msb_half``            bit 5 of the post DAC keeps bit 4's fins, so   deemphasis,          11.11, 10.64,           6.99, 6.56,             schematic, driver bench
                             post 48 steers 32 units                        at least 8 dB        11.44 dB                7.16 dB
``channel_shunt_to_ground``  one 408.7 Ω shunt to ground back at a          channel_dc_ground,   3.5·10⁻¹² µA            2325 µA                 channel model, channel bench
                             junction of the channel's ladder, as the       at most 0.001 µA
                             first fit had at every one
``sequence_wrap``            ``ffe_loop`` takes a message as new when its   logic_failures,      0 of 20 cases           16 of 20 cases          RTL in Icarus, logic bench
                             sequence number is greater than the last       at most 0
                             one, not when it is 1 to 11 ahead
``long_backchannel_fifo``    the link model's back channel holds each       onset_d4,            0.998, 0.998, 0.998     0.819, 0.819, 0.819     model, model bench
                             message one block longer than D                0.9 to 1.1
``iqtrim_msb_doubled``       ``iqtrim``'s bit-4 varactor fingers have 8     model_agreement,     1.117, 1.113, 1.105     1.276, 1.492, 1.271     model and schematic, lane bench
                             fins, not 4, so the Q trim at q = 16 runs      0.8 to 1.2
                             16 steps late, 3.2 ps at tt
``flow_fast_clock_in_ns``    clk_fast's period written as 0.64, in ns, in   flow_setup_slow,     +0.0348 ns              −0.4038 ns              routed and extracted layout,
                             a constraint file that is in ps                at least 0                                                           flow bench
===========================  =============================================  ===================  ======================  ======================  ===============================

The replica fault fails its row at tt and ss and leaves ff inside it, which is enough for the row to fail. The trim fault failed its row at all three corners. The other four fail their rows wherever they run. The trim fault reruns the lane, so its entry runs with ``--release`` only, and CI's sign-off run, which has no ``--release``, does not apply it. The layout fault reruns the whole flow, about 40 CPU minutes, and every sign-off run applies it, CI's included. Its two figures come from the flow bench on 8 cores on this page's commit (``--out build/sim/flow-final``) and on a copy with the patch applied (``--out build/sim/flow-fault``), where the fast corner's setup slack fell to −0.2358 ns as well and the other rows held (see the flow page).

What each one shows
-------------------

``replica_sized_as_unit`` shows that the swing row sees a bias slip that scales every unit current. The supply current of ``txdrv`` at main 128 fell from 7.33 to 5.50 mA at ss with it, and the gate swing of the main pair from 0.559 to 0.512 Vppd.

``post_msb_half`` shows that the de-emphasis row sees a wrong weight in a tap's DAC, which the swing row, taken with main alone, cannot see (its swing stayed at 0.383 Vppd at ss).

``sequence_wrap`` shows that the logic bench catches a slip in the back channel's message check. Sixteen messages in, the sequence number wraps from 15 to 0 and no message counts as new any more. The bench's update check finds the codes behind the onset loop's arithmetic from update 17 on, every nominal run ends in FAIL with ``bc_stuck`` near block 30, the beyond-reach, open and flat channels end with ``bc_stuck`` instead of ``ffe_timeout``, and the three frozen back channels never get frozen. ``repeat_old`` and ``lost_messages`` end in FAIL with ``bc_stuck`` as well, and so do the five PAM4 cases, which never reach DATA, so the word-error row goes unmeasured. ``reset``, ``known_answer``, ``directed_start`` and ``lost_eleven``, which ends there anyway, pass. The beyond-reach and stuck flags both came out 0, so those two rows fail as well. Both columns of this row come from ``signoff sim signoff/tunvik.toml logic`` on the branch that commit 13e82e9 merged with the one-cycle update, on the project (``--out build/sim/logic-k1``) and on a copy with the patch applied (``--out build/sim/logic-k1-wrap2``).

``long_backchannel_fifo`` is the fault of design review R6. It shows that the onset rows judge the bit-level loop on the link's own back channel rather than the recurrence that defines the bound, so a latency one block longer than the one the bound is taken at pulls the onset at D = 4 down to 0.819 of the bound at tt, ss and ff, against the review's 0.82. The same runs pull D = 0 to 0.498, 0.498 and 0.502 and D = 1 to 0.617, 0.617 and 0.612, while the RTL still trained through to DATA (90, 155 and 187 blocks). Both columns come from the model bench on the branch that commit 13e82e9 merged with the one-cycle update (``--out build/sim/model-k1-C`` on the project and ``--out build/sim/model-k1-fifo-C`` on a copy with the patch applied). With the sequential update's five words of old codes the same fault gave 0.812, 0.805 and 0.805 at D = 4. ``tests/test_onset.py`` keeps its own copy of this case on the nominal channel.

``iqtrim_msb_doubled`` shows that the lane's model agreement sees a slip in a block that the lane has and the link model's block deck hasn't. With bit 4 at 32 fins, the Q trim at q = 16 delays p1 and p3 by 3.2 ps more than the design does at tt (an I/Q skew of 3.37 ps against 0.20), so windows 0 and 2 narrow to 37.1 and 36.1 ps while 1 and 3 widen to 43.4 ps (a scratch run of the clock path at codes 32 and q = 16, schematic). The transistor eye fell from 79.2 to 69.3 mV at tt, from 63.9 to 47.6 mV at ss and from 90.9 to 79.0 mV at ff, and its width from 0.865 to 0.765 UI, 0.869 to 0.706 UI and 0.862 to 0.759 UI, with no bit errors. The model's eye at the same codes and bits stayed at 88.4, 71.1 and 100.4 mV, since its pulses come from the block deck, whose phases are ideal. In those runs the lane held both correctors at code 32 and q at 16, so the slip reached the eye untrimmed. The lane now trains its clock codes first (see the lane's page, section Clock path codes). We expect the I/Q loop to leave about 3.2 ps of the slip, because the I trim has bit 4 set at q of 15 or less and the Q trim at 16 or more, so the skew jumps by about 32 steps at the carry. We have not rerun the fault on the trained lane.

A circuit fault on the model's rows
-----------------------------------

The circuit fault on a row of the model is ``iqtrim_msb_doubled``, which moves the lane's model agreement. The onset rows cannot be moved by a circuit slip. We looked for one in the model bench's block deck (``txdrv``, ``txbias``, ``cmlmux4``) that moves an onset row out of 0.9 to 1.1, and found none. The bound and the bit-level loop take the same cursor matrix A from the same measured pulses. A slip that scales, slows or reshapes the pulses changes A, and with it the bound and the onset alike, since each trial's step is a fraction of the bound. Only three parts of the loop are not linear, the 2 mV quantisation of the error, its clip at ±127 LSB and the codes in whole units, and none of them comes into play at a swing that the driver part can give.

We ran the onset loop in Python (``tunvik.onset.onset``, model) on the response that a model bench run at tt of these circuits saves for its training, changed as below, one run of the three latencies a case, each a few CPU seconds to a minute.

=====================  ===============  ==============  ==============  ==============
Response               Level g (LSB)    D = 0           D = 1           D = 4
=====================  ===============  ==============  ==============  ==============
as measured            25.3             1.069           0.998           0.998
all taps × 0.15        3.8              1.708           1.937           2.492
all taps × 0.3         7.6              1.069           0.998           1.006
all taps × 2           50.5             1.069           0.998           0.998
all taps × 4           101              1.097           1.051           1.042
all taps × 8           202              1.313           1.313           1.269
pre, post tap × 6      26.1, 32.0       1.069, 1.069    1.015, 1.006    1.006, 1.006
pre, post tap × 10     26.2, 32.7       1.155, 1.145    1.216, 1.205    1.195, 1.185
=====================  ===============  ==============  ==============  ==============

At × 0.07 the loop was still stable at 24 times the bound at every latency, and the bisection gave up. Thirteen reshaped responses (the pre, main or post pulse smeared over two UI in four ways, a reflection of ±0.3 of every pulse at cursor 6 or 8, the pre or post tap at a quarter or three times its size, and the null pair taking part in each tap's pulse run as if its gates were wired to the pre, main or post mux) kept D = 0 within 0.989 to 1.069, D = 1 within 0.981 to 0.998 and D = 4 within 0.998 to 1.024.

So the ratio leaves its band only at the ends of the swing. At a level of 3.8 LSB the error rounds to zero around the reference, which hides small deviations from the loop and raises the onset, and at 7.6 LSB it does not yet. The logic's exit needs a level of at least 8 LSB (``LEVEL_FLOOR``), so a swing that low ends training in FAIL and the model bench stops with an error. At 8 times the whole swing the error clips as a trial grows, and with the clip widened the same response gave 1.069 and 0.998 again (D = 0 and 4). At 10 times one tap's unit the clip and the whole-unit codes both take part: with the clip widened D = 4 still gave 1.125, and with the codes left unrounded as well 1.042. At main 128 the pads already swing 0.443 Vppd at tt from a 0.7 V supply into 50 Ω loads, so no slip of the driver part comes near 8 times that, and 10 times the pre tap's unit at its code of 16 would be more current than main 128 draws.

The replica fault is the circuit fault that reaches the model bench through its block deck. At tt it moves every figure there that has no row and leaves the onset rows where they were (model bench at tt on the patched copy, model and schematic):

===============================  =======================  ======================
Figure                           Without (CI, dde74f7)    With
===============================  =======================  ======================
largest, smallest eigenvalue     0.757, 0.493 mV          0.567, 0.387 mV
bound at D = 0, 1, 4             5.29, 2.64, 0.918        7.06, 3.53, 1.226
trained codes                    4/88/30/6                4/89/32/3
units to the nearest clamp       6                        3
blocks of training to DATA       89                       154
onset over the bound, D = 0      1.060                    1.069
onset over the bound, D = 1, 4   0.998, 0.998             0.998, 0.998
===============================  =======================  ======================

The bench's default shift, the smallest whose step is at most a quarter of the bound at D = 4, came out 2 with it against 3 on the design, since a larger bound allows a larger step. The logic keeps its default of 3, which is only slower. A row of the model that a circuit slip can reach is the lane's model agreement, through a block that the lane has and the block deck hasn't (``retime``, ``ser16``, the clock path), at the cost of a lane run at each corner. That is where ``iqtrim_msb_doubled`` sits. The attempts on a circuit fault on a row of the model give the slips that we tried in ``retime`` and the clock path, with their lane runs.

Runs and cost
-------------

Each fault ran from ``/tmp`` on a copy of the project's committed files with its patch applied, the driver bench as ``signoff sim signoff/tunvik.toml driver --corner CORNER -j 1 --out build/sim/faults-driver-CORNER`` at each corner, the logic bench once into ``build/sim/faults-logic`` and the model bench into ``build/sim/faults-model-CORNER`` with ``TUNVIK_LANE_JOBS=2``, which lowers the side-by-side pulse runs from 3 to 2 and changes wall time, not CPU. CPU is the user and system time of the whole command, children included.

=========================  =============  ========  ========  ========  ===========
Fault                      Bench          tt        ss        ff        Total
=========================  =============  ========  ========  ========  ===========
``replica_sized_as_unit``  driver         110 s     105 s     122 s     5.6 min
``post_msb_half``          driver         118 s     108 s     121 s     5.8 min
``sequence_wrap``          logic, once    30 s                          0.5 min
``long_backchannel_fifo``  model          161 s     167 s     152 s     8.0 min
the four that CI applies                                                19.9 min
``iqtrim_msb_doubled``     lane           797 s     754 s     1150 s    45.0 min
=========================  =============  ========  ========  ========  ===========

On the branch that commit 13e82e9 merged with the one-cycle update, ``sequence_wrap`` ran again from a copy in the worktree's ``build/``, 19.1 CPU seconds for the whole command, and ``long_backchannel_fifo`` at each corner with ``TUNVIK_LANE_JOBS=1``, for which we kept only the bench's own CPU figure (1.26, 1.23 and 1.34 minutes at tt, ss and ff). The table above gives the earlier runs. In the CI run of commit a47442f the five faults that CI applies took 746 s of wall, and by each bench's own count 45.6 CPU minutes for the layout fault's flow, 4.1 for the FIFO fault's three model runs, 4.3 for the six driver runs of the two circuit faults and 0.3 for the logic fault. The logic bench is shorter with its fault than without (about 1 CPU minute), since the nominal and failing-channel cases end near block 30 instead of running to DATA or to their time-outs. Each driver run took about 1.1 minutes of wall time and each model run about 2 minutes. The demonstration run of the replica fault on the model bench at tt took 213 CPU seconds and is not part of the sign-off.

The trim fault ran the lane bench as ``signoff sim signoff/tunvik.toml lane --corner CORNER --at wire=1 --out build/sim/modelfault-lane-CORNER``, with ``TUNVIK_LANE_JOBS=1`` at tt beside another trial and 2 at ss and ff. Its eye plots took 69.0, 72.1 and 70.1 kB at tt, ss and ff. Another candidate's lane stopped on its plot's size after its runs, so the lane now prints its figures before it draws and holds only the copy for the repository to 80 kB (see the failure note on the eye plot's size).
