Circuit fault on a row of the model
===================================

The specification asks for two circuit faults, one of which must move a row of the model. The model bench's rows are the three onset ratios, and we have no circuit slip that moves one of them out of 0.9 to 1.1 with the model as it stands. The two circuit faults in the sign-off configuration are therefore both caught on the driver bench (see the page on planted faults), and this item stays open. The best figure is an onset ratio at D = 0 of 1.708 at tt with a doubled pre MSB, on a model with measured DAC steps that itself fails the design (attempt 3).

The reason is in the model. The bound and the bit-level loop take the same cursor matrix from the same measured pulses, each trial's step is a fraction of the bound, and the model's DAC is ideal, so a slip that scales, slows or reshapes the pulses moves the bound and the onset alike.

Attempts
--------

=====  ==============================================================  =================================================  ============================================
Try    Change                                                          Run                                                Result (D = 0, 1, 4)
=====  ==============================================================  =================================================  ============================================
1      ``txbias``'s unit replica sized as the unit (the driver         model bench at tt on a patched copy, schematic     1.069, 0.998, 0.998, inside the band, while
       fault ``replica_sized_as_unit``), every unit current 28 %       and model, 213 CPU s                               the bound at D = 4 rose from 0.918 to 1.226
       lower
2      the tt response scaled, smeared, reflected or with a tap        ``tunvik.onset.onset`` in Python on the saved tt   inside the band for every change that a
       resized, 21 cases in all                                        response, model                                    slip of the driver part can make; out of it
                                                                                                                          only at 0.15 or 8 times the whole swing,
                                                                                                                          which training or the supply cannot reach
3      the model takes each tap's DAC steps from a DC block deck,      model bench at tt, ss, ff, with and without        with the fault 1.708, 1.615, 1.615 at tt and
       so its loop acts through the transistors' DAC while the bound   ``pre_msb_doubled`` (the pre DAC's bit 4 with      1.819, 1.696, 1.696 at ff, caught; without
       stays on the pulses, and the fault doubles the pre MSB          896 fins, not 448), model on schematic pulses      it 1.106 at tt and 1.145 at ss, so the
                                                                       and DAC steps                                      model fails the design itself
=====  ==============================================================  =================================================  ============================================

The page on planted faults lists the 21 cases of try 2 with their figures.

Try 3 measured each bit's step on top of the tap's pulse code (pre 16, main 80, post 48) with the tail held at 128 units. The pre pair is sized for 16 units, so on top of pre 16 its low bits step by only 0.90 to 0.95 of a unit at tt and 0.76 to 0.87 at ss, and the model applied those steps near the trained pre code of 4 to 7, where a sweep of every pre code at tt gave 1.012 to 1.017. Measured instead with each bit alone in the tail, the low bits read 4 to 5 % high at tt and 12 to 14 % high at ss from the pair's compression at small currents, and the design's onsets stayed inside (1.060, 1.051 and 1.060 at D = 0). Neither form follows a pair that compresses smoothly with its current. A model that did would need the swing at every code (about 450 DC steps, some 10 CPU minutes a corner) or a compression curve of each pair. The work of try 3 is kept on the branch ``model-dac-steps`` (commit 7e0feb3) and is not in the product.

The runs of try 3 were ``TUNVIK_LANE_JOBS=2 signoff sim signoff/tunvik.toml model --corner CORNER`` into ``build/sim/dac-model-CORNER`` (bits alone), ``build/sim/dac2-model-CORNER`` (bits at the pulse code), and from patched copies of the project for the fault.
