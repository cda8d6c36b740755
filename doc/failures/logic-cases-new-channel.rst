Logic: two cases of the logic bench on the channel with no DC path to ground
=============================================================================

With the channel refitted to have no DC path to ground and the driver's capacitance following the wider tap pairs, two of the logic bench's twenty cases failed (``signoff sim signoff/tunvik.toml logic --out build/sim/m4-logic``, RTL, on the nominal channel of ``tunvik.model.nominal``). Both had passed in every run on the first fit.

``frozen_payload`` freezes the back channel's payload at the first message after 64 whose error would pass the exit, behind a live sequence number (design review R21). On the new channel the frozen correlations walk the taps to 0/80/48/0. There null is 0, outside the exit's band of 2 to 10, so the exit never judges, the liveness step never runs and the case sees no ``bc_stuck`` within its 1200 block times. The logic does not reach DATA and would end in FAIL with ``ffe_timeout`` at 4096 blocks. The same case fails with the former driver's 42 fF in the nominal channel (run m4-logic42), so the channel's refit alone moves it: at its first passing error the new channel's correlations are not yet within the settling threshold, where the first fit's were.

``nominal_d4`` trains at D = 4 and checks the trace of design review R12, which asks for the sum clamp to stay inactive after the first 64 blocks. With the 11-fin pairs' 79 fF in the nominal channel, null touches 0 at 6 blocks after block 64, the first at block 83. The channel with the former 42 fF passes (run m4-logic42). The far end starts its level g at half the main-only level (R12's fix), and the wider pairs' capacitance lowers the zero-forcing cursor against the main-only one, so LMS asks for more units than the total holds for a while.

Fix. Not made yet. Both cases stay in the bench as they are and the row ``logic_failures`` stands in the pending list. The cures we see are a far end whose first level follows the channel's zero-forcing cursor rather than a fixed half of the main-only one, and an exit whose liveness step also runs when the taps have stopped on their clamps with the error small, which a frozen payload reaches either way. The transistor lanes trained on each corner's own model reached DATA at tt, ss and ff with null at 7, 3 and 10 (runs m3-lane-tt, m2-lane-ss and m3-lane-ff).
