Lane: one mux window's bits fall short of the model at ss
=========================================================

With the model's pulses taken at the trained codes, the model's eye at ss is 77.13 mV against the transistors' 70.55 mV, a gap of 6.58 mV, where tt leaves 1.97 mV (``signoff sim signoff/tunvik.toml lane --corner ss --at wire=1 --out build/sim/lane-ss2``, commit f85d1ff, transistors and model). The review of the PAM4 plan (R30) counts this gap in the PAM4 budget, so we looked for where it sits.

Where the gap sits. The lane bench now prints each mux window's eye at the eye's best phase. At ss windows 0, 1 and 3 read 79.54, 82.04 and 77.61 mV on the transistors, within 2.7 mV of the model and mostly above it, and window 2 reads 70.55 mV against the model's 77.13, so the whole gap sits on the bits of window 2. A quick look at the same run's waveforms with a script outside the repository (so not a bench figure) found the six worst transistor margins at ss all in window 2, each after a different bit pattern, so the shortfall follows the window rather than a pattern. The lane bench now also times each window from the near end's zero crossings, and at ss window 2 is 38.04 ps wide against 40.10 to 41.22 ps for the others (``window2_near_width_ps``, commit ed1eba8, ``build/sim/lane-ss3``). At tt it is 39.14 ps (``build/sim/lane-tt4``, the same commit) and at ff 39.55 ps (``build/sim/lane-ff3``, the same commit), where windows 0 to 3 carry no gap worth the name. The pulse deck's phases are ideal, so the model cannot see this.

Cause. The phases carry it. The lane held both duty correctors at code 32 and q at 16, and at ss that leaves both pairs high for too long. ``signoff sim signoff/tunvik.toml clockpath --corner ss --out build/sim/cl-clockpath-ss`` (commit 633750b, schematic) gives ``duty_p0_pct`` and ``duty_p1_pct`` of 50.82 and 50.81 % and ``duty_p2_pct`` and ``duty_p3_pct`` of 49.06 %, with ``iq_skew_mid_ps`` at 0.23 ps. Timed at the pair crossings with the clock bench's ``windows`` on that run's ``main.txt`` (a one-off script, not a bench figure), the four windows are 41.18, 40.23, 38.37 and 40.23 ps. The clock bench's own curve run at code 32 in the lane's clock training below reads 41.18, 40.21, 38.33 and 40.23 ps. Window 0 (both pairs high) gains what window 2 (both low) loses, and the I/Q skew is small, so the error is duty and not quadrature. The near end's widths in the lane at middle codes below (41.22, 40.65, 38.04 and 40.10 ps) are within 0.45 ps of these, so the muxes' window gates, the retime flops and ``ser16`` add next to nothing.

In the product the duty and I/Q loops train the codes at power-up, so a lane at the middle codes was never at the slice's operating point.

Fix. Unless ``TUNVIK_CLOCK_SEED`` names a seed's record, the lane bench now first runs the clock bench's trim, curves, ``dcc_loop`` and verifying run on a clock path with no offsets (``clock_trained`` in the run folder), and holds the codes it trains for the whole lane. ``TUNVIK_CLOCK_MIDDLE=1`` keeps the middle codes for comparisons. At ss the loops train both correctors to 29 and q to 15, and the windows of the verifying run are 40.05, 39.76, 40.30 and 39.87 ps.

.. list-table:: Lane at ss, middle codes against trained codes (transistors and model)
   :header-rows: 1

   * - Figure
     - Middle codes
     - Trained codes
   * - Clock codes (dcc I, dcc Q, q)
     - 32, 32, 16
     - 29, 29, 15
   * - ``eye_height_mv``
     - 69.20
     - 74.77
   * - ``model_gap_mv``
     - 5.09
     - −0.48
   * - ``window0_eye_height_mv`` to ``window3_eye_height_mv``
     - 79.67, 79.86, 69.20, 78.90
     - 78.51, 80.15, 74.77, 79.25
   * - ``model_gap_window0_mv`` to ``model_gap_window3_mv``
     - −0.60, 1.24, 5.09, 0.75
     - 0.57, 0.95, −0.48, 0.40
   * - ``window0_near_width_ps`` to ``window3_near_width_ps``
     - 41.22, 40.65, 38.04, 40.10
     - 40.07, 40.20, 40.26, 39.47

Both are ``signoff sim signoff/tunvik.toml lane --corner ss --at wire=1``, the middle codes with ``TUNVIK_CLOCK_MIDDLE=1`` on commit 165579d into ``build/sim/cl-lane-ss-middle`` and the trained codes on commit dea90f6 into ``build/sim/cl-lane-ss``, which run the same code for this bench. The middle run's eye and gap differ from the 70.55 and 6.58 mV above because the pulses and training changed since commit f85d1ff, while its window 2 (38.04 ps) and the range of the others (40.10 to 41.22 ps) are those of ``lane-ss3``. With the trained codes the gap is gone at ss, and window 2's eye is within 4 mV of the others. The lane's page, section Clock path codes, gives tt and the CPU.
