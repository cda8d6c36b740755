Channel: zero-forcing main code under its bound at ss
=====================================================

A trace with pure skin loss from DC up and no DC resistance, scaled to 14.25 dB at 12.5 GHz with its pads, gave zero-forcing codes of 8.0/81.5/32.5 (pre/main/post) at ss. The clamps need main ≥ 82 for 2 units of spare when the codes add up to 122. A skin-heavy split with 10 % dielectric and 15 Ω of DC resistance reached 83.5 at ss, which left half a unit once 50 fF of driver capacitance was added at the near-end pad. These figures come from the chain-matrix model of the generated ladder (``python3 -m tunvik.channel_fit --report`` with ``DC_RESISTANCE`` and ``DIELECTRIC_SHARE`` changed), at ss.

Cause. Skin loss grows as √f, so much of the loss at 12.5 GHz is already there at 1 to 3 GHz, and the long tail that it leaves needs a large post code. The ss corner is the worst, with pads of 240 fF and a back-termination of 60 Ω.

Fix. The trace has 25 Ω of DC resistance, which flattens the loss below 1 GHz, and a 70 % skin, 30 % dielectric split, which shortens the tail. The codes at ss are 6.5/84.6/30.9, with 4.6 units of spare (``signoff sim signoff/tunvik.toml channel --corner ss``, schematic).
