Logic: two cases of the logic bench on the channel with no DC path to ground
=============================================================================

With the channel refitted to have no DC path to ground and the driver's capacitance following the wider tap pairs, two of the logic bench's twenty cases failed (``signoff sim signoff/tunvik.toml logic --out build/sim/m4-logic``, RTL, on the nominal channel of ``tunvik.model.nominal``). Both had passed in every run on the first fit.

``frozen_payload`` freezes the back channel's payload at the first message after 64 whose error would pass the exit, behind a live sequence number (design review R21). On the new channel the frozen correlations walk the taps to 0/80/48/0. There null is 0, outside the exit's band of 2 to 10, so the exit never judges, the liveness step never runs and the case sees no ``bc_stuck`` within its 1200 block times. The logic does not reach DATA and would end in FAIL with ``ffe_timeout`` at 4096 blocks. The same case fails with the former driver's 42 fF in the nominal channel (run m4-logic42), so the channel's refit alone moves it: at its first passing error the new channel's correlations are not yet within the settling threshold, where the first fit's were.

``nominal_d4`` trains at D = 4 and checks the trace of design review R12, which asks for the sum clamp to stay inactive after the first 64 blocks. With the 11-fin pairs' 79 fF in the nominal channel, null touches 0 at 6 blocks after block 64, the first at block 83. The channel with the former 42 fF passes (run m4-logic42). The far end starts its level g at half the main-only level (R12's fix), and the wider pairs' capacitance lowers the zero-forcing cursor against the main-only one, so LMS asks for more units than the total holds for a while.

Fix. ``nominal_d4``'s null 0 was the liveness step itself: the six blocks 83 to 88 are the D + 2 blocks before DATA, where the logic raises post by 4 on purpose, and null stood at 4 when it began (codes 6/86/32/4, so 6/86/36/0 during the step). R12 is about the training's own use of the sum clamp, so the trace check now leaves out the liveness step's blocks and records the least null within them (0 here). The training itself keeps null at 4 or more after block 64.

For ``frozen_payload`` the logic now also watches the payload: a live far end answers a change of the codes within D + 1 blocks, so when the message's five fields repeat bit for bit across 16 code changes in a row, training ends in FAIL with ``bc_stuck`` and the codes held. The message that finds it is not applied, so the codes stand where they were. The case now ends in FAIL with ``bc_stuck`` at block 193, 128 blocks after the freeze, with the codes held at 6/82/40/0, and the other 19 cases pass as before (``signoff sim signoff/tunvik.toml logic --out build/sim/m7-logic``, RTL, commit 2a0d3b9). A first version raised ``bc_stuck`` in the cycle that applied the message, and the saturation that followed moved the codes after FAIL (6/82/40/0 to 6/81/39/2), which the case caught. The exit's liveness step stays as it was for a payload that freezes where the exit would judge.
