Logic: training left with null outside its band
===============================================

The first run of the logic bench on the nominal channel (``signoff sim signoff/tunvik.toml logic``, RTL in Icarus against the link model) reached DATA at D = 0, 1 and 4, but with the codes pre 5, main 80, post 28 or 29 and null 14 or 15. Main sat on its lower clamp and null well above the 2 to 10 that the scale loop aims for, so the bench failed all three cases on the clamp check.

Cause. The exit only asked for settled taps and a small mean \|e\| over 16 messages after 64 updates, so it could fire at the 79th message. LMS alone settles the scale wherever the far end's starting level g puts it, and on this channel that is about 113 units. The scale loop, which moves the accumulators by 1/64 every 32 updates, had acted twice by then and had not yet brought null into its band.

Fix. Convergence now also needs null in 2 to 10, so the scale loop must be idle before training can end. The link model's far end was slow to help, too. With steps of 1/16 LSB its level g took about 450 blocks to climb from half the main-only level, and with whole-LSB steps alone the converged g dithered enough to hold \|r(0)\| above the settling threshold. It now steps by a whole LSB every 4 blocks while the mean of r(0) over those blocks is at least 1 LSB, and by 1/16 LSB after that. With both changes the nominal runs at D = 0, 1 and 4 end with main off its clamp and null in its band (6/89/31/2, 6/87/30/5 and 5/86/30/7), which keeps the loop linear around the converged point as the onset rows assume.
