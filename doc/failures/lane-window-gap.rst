Lane: one mux window's bits fall short of the model at ss
=========================================================

With the model's pulses taken at the trained codes, the model's eye at ss is 77.13 mV against the transistors' 70.55 mV, a gap of 6.58 mV, where tt leaves 1.97 mV (``signoff sim signoff/tunvik.toml lane --corner ss --at wire=1 --out build/sim/lane-ss2``, commit f85d1ff, transistors and model). The review of the PAM4 plan (R30) counts this gap in the PAM4 budget, so we looked for where it sits.

Cause. The lane bench now prints each mux window's eye at the eye's best phase. At ss windows 0, 1 and 3 read 79.54, 82.04 and 77.61 mV on the transistors, within 2.7 mV of the model and mostly above it, and window 2 reads 70.55 mV against the model's 77.13, so the whole gap sits on the bits of window 2. A quick look at the same run's waveforms with a script outside the repository (so not a bench figure) found the six worst transistor margins at ss all in window 2, each after a different bit pattern, so the shortfall follows the window rather than a pattern. The lane bench now also times each window from the near end's zero crossings, and at ss window 2 is 38.04 ps wide against 40.10 to 41.22 ps for the others (``window2_near_width_ps``, commit ed1eba8, ``build/sim/lane-ss3``). At tt it is 39.14 ps (``build/sim/lane-tt4``, the same commit) and at ff 39.55 ps (``build/sim/lane-ff3``, the same commit), where windows 0 to 3 carry no gap worth the name. The pulse deck's phases are ideal, so the model cannot see this. We have not traced the short window to its block (the phases' duty and skew after the clock path's trim, the window gates of the muxes, or the retime flops that feed window 2's streams).

Fix. None yet. The lane bench prints ``window0_eye_height_mv`` to ``window3_eye_height_mv`` and the model's gap window by window, so the next run at each corner shows whether a change moves it.
