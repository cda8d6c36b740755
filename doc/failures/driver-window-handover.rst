Driver: slow settling of the tap mux
====================================

The first ``cmlmux4`` had 52 slices in the main mux, 0.26 V of single-ended swing, a tail of 5 LVT fins a slice and window gates of equal strength on both edges. Its edge at the main pair gates took 14.1 ps at ss as a 10 to 90 % time over ln 9. With 75 slices the fitted settling time was still 12.9 ps. Each handover between legs carrying the same bit then dipped the gate swing by about 10 %, while the tail node fell from 0.14 to 0.10 V, inside the tail device's knee (``signoff sim signoff/tunvik.toml driver --corner ss`` on those versions, schematic).

Cause. The main pair, at 896 RVT fins a side, loads each output with about 55 fF once the Miller charge through the pads is counted, against the 35 fF first estimated from its gate capacitance alone. At each handover both window switches were half on for a moment, so the tail starved. The window gates also take about 10 ps to move the tail from one leg to the next, which adds to the RC.

Fix. The main mux has 75 slices, the tail has 10 fins a slice, and the window gates' rising path is a third stronger than the falling one. A rising path twice as strong removed the dip, but the closing leg kept part of the current for longer, and de-emphasis at ss was 9.89 dB against 10.06 dB now (its fitted settling was 12.3 ps against 12.8 ps now, since the fit does not see the delay). Neither a PMOS keeper on the idle legs' source nodes nor a 100 fF capacitor on the tail node helped. In one-off runs with ideal 6 ps window pulses in place of the gates, the settling fell to about 9 ps, so the gates are what is left. The RC at the pair gates is now 8.0 ps at ss, and the large-signal settling, 12.8 ps, is still over 10 ps.
