Circuit fault on a row of the model
===================================

The specification asks for two circuit faults, one of which must move a row of the model. The fault ``iqtrim_msb_doubled`` does so (try 4). It sizes the I/Q trim's bit-4 fingers at twice their fins, and on patched copies of the project it moved the lane's model agreement, the row that holds the link model to the transistors, from 1.117 to 1.276 at tt, from 1.113 to 1.492 at ss and from 1.105 to 1.271 at ff, out of 0.8 to 1.2 at every corner. The fault reruns the lane at every corner, about an hour of CPU, so its entry carries ``release = true`` and runs only under ``signoff run --release``. CI's sign-off run has no ``--release``, so it does not apply this fault, and no CI run has shown it caught yet.

What stays unmet is a circuit slip that moves an onset row. The bound and the bit-level loop take the same cursor matrix from the same measured pulses, each trial's step is a fraction of the bound, and the model's DAC is ideal, so a slip that scales, slows or reshapes the pulses moves the bound and the onset alike (tries 1 to 3). The lane's model agreement can move because the lane has blocks that the model's block deck hasn't, the serialiser and the clock path.

Attempts
--------

=====  ==============================================================  =================================================  ============================================
Try    Change                                                          Run                                                Result
=====  ==============================================================  =================================================  ============================================
1      ``txbias``'s unit replica sized as the unit (the driver         model bench at tt on a patched copy, schematic     onsets 1.069, 0.998, 0.998 at D = 0, 1, 4,
       fault ``replica_sized_as_unit``), every unit current 28 %       and model, 213 CPU s                               inside the band, while the bound at D = 4
       lower                                                                                                              rose from 0.918 to 1.226
2      the tt response scaled, smeared, reflected or with a tap        ``tunvik.onset.onset`` in Python on the saved tt   onsets inside the band for every change that
       resized, 21 cases in all                                        response, model                                    a slip of the driver part can make; out of
                                                                                                                          it only at 0.15 or 8 times the whole swing,
                                                                                                                          which training or the supply cannot reach
3      the model takes each tap's DAC steps from a DC block deck,      model bench at tt, ss, ff, with and without        onsets at D = 0, 1, 4 with the fault 1.708,
       so its loop acts through the transistors' DAC while the bound   ``pre_msb_doubled`` (the pre DAC's bit 4 with      1.615, 1.615 at tt and 1.819, 1.696, 1.696
       stays on the pulses, and the fault doubles the pre MSB          896 fins, not 448), model on schematic pulses      at ff, caught; without it 1.106 at tt and
                                                                       and DAC steps                                      1.145 at ss, so the model fails the design
                                                                                                                          itself
4      a slip in a block that the lane has and the block deck          lane bench at tt, ss and ff on a patched copy,     model agreement 1.276, 1.492 and 1.271
       hasn't, ``iqtrim``'s bit-4 varactor fingers at 8 fins, not      schematic and model, 13.3, 12.6 and 19.2 CPU       against 1.117, 1.113 and 1.105, caught at
       4 (``iqtrim_msb_doubled``), so the Q trim at q = 16 is 16       minutes                                            every corner, with 0 bit errors and the
       steps late                                                                                                         transistor eye at 69.3, 47.6 and 79.0 mV
=====  ==============================================================  =================================================  ============================================

The page on planted faults lists the 21 cases of try 2 with their figures.

Try 3 measured each bit's step on top of the tap's pulse code (pre 16, main 80, post 48) with the tail held at 128 units. The pre pair is sized for 16 units, so on top of pre 16 its low bits step by only 0.90 to 0.95 of a unit at tt and 0.76 to 0.87 at ss, and the model applied those steps near the trained pre code of 4 to 7, where a sweep of every pre code at tt gave 1.012 to 1.017. Measured instead with each bit alone in the tail, the low bits read 4 to 5 % high at tt and 12 to 14 % high at ss from the pair's compression at small currents, and the design's onsets stayed inside (1.060, 1.051 and 1.060 at D = 0). Neither form follows a pair that compresses smoothly with its current. A model that did would need the swing at every code (about 450 DC steps, some 10 CPU minutes a corner) or a compression curve of each pair. The work of try 3 is kept on the branch ``model-dac-steps`` (commit 7e0feb3) and is not in the product.

The runs of try 3 were ``TUNVIK_LANE_JOBS=2 signoff sim signoff/tunvik.toml model --corner CORNER`` into ``build/sim/dac-model-CORNER`` (bits alone), ``build/sim/dac2-model-CORNER`` (bits at the pulse code), and from patched copies of the project for the fault.

Try 4
-----

The link model superposes each tap's pulse from the block deck, where CMOS bench drivers give the streams and ideal phases, while the lane also carries ``retime``, ``ser16``, ``clkdiv`` and the clock path. A slip in one of those changes the transistor eye and leaves the model's, and at tt the ratio leaves 1.2 once the transistor eye falls by about 7 %. We looked for one in the serialiser first.

The retime flops launch each stream 80 ps before its window opens and the streams settle about 21 ps after their clock at tt, so a stream flop has some 60 ps to lose before the eye notices. A main flop given the first rank's drive of 4 still settled 22 ps before its window in the serial bench at tt (``signoff sim signoff/tunvik.toml serial --corner tt`` on a patched copy, schematic, 3.1 CPU minutes), and one sized as a pre flop 52 ps before. A flop of leg 2 with its two clock phases swapped launches its stream as the window opens, and it took the lane bench at tt to see what that costs (schematic and model, codes 4/88/30/6):

===================================  ==========  =========  ==========  ===========  ============
Lane at tt                           Eye height  Eye width  Bit errors  Model ratio  CPU minutes
===================================  ==========  =========  ==========  ===========  ============
design (CI run of a3614a3)           79.2 mV     0.865 UI   0           1.117        15.7
leg 2's post flop on p3 and p1       79.1 mV     0.866 UI   0           1.118        13.6
leg 2's main flop on p3 and p1       76.3 mV     0.849 UI   0           1.159        13.8
``dcc`` core b's bit 5 at 16 fins    63.4 mV     0.703 UI   0           1.396        13.1
``iqtrim`` bit 4 at 8-fin fingers    69.3 mV     0.765 UI   0           1.276        13.3
===================================  ==========  =========  ==========  ===========  ============

The window gates of the muxes open a few picoseconds after the phase edge, about as late as a flop's output moves, so even a main stream launched at the opening cost only 3.6 % of the eye. A stream that carries a wrong bit moves the eye too much or too little. On the link model at tt, a post stream on one leg carrying another bit took the eye from 88.4 to about 25 mV, and a pre stream carrying the main bit to 81.5 mV, 8 % down, too close to the limit to rely on (scratch superpositions of the tt pulses, model).

The clock path reaches the eye through the window widths, which the pulse deck's ideal phases hold at 40 ps. A scratch deck of the clock path at codes 32 and q = 16, as in the lane, gave the windows of each candidate (schematic, about 20 CPU seconds a run), and the pulse deck with all three taps sending the lane's PRBS through correspondingly moved phases gave their eyes (scratch runs of ``benches/pulse.sp``, schematic, about 95 CPU seconds each). That proxy put the design's eye at 79.8 mV, 3.2 ps of I/Q skew at 69.8 mV and the ``dcc`` slip at 62.1 mV, against 79.2, 69.3 and 63.4 mV in the lane. A spine driver finger at 3 fins instead of 9 or a Q receiver at half size moved no window by more than 0.5 ps.

=====================================  ============================  ==============  ==================
Clock path at tt, codes 32, q = 16     Windows 0 to 3 (ps)           I/Q skew (ps)   Duty I, Q (%)
=====================================  ============================  ==============  ==================
design                                 40.3, 40.2, 39.3, 40.2        0.20            50.29, 50.29
``iqtrim`` bit 4 at 8-fin fingers      37.1, 43.4, 36.1, 43.4        3.37            50.31, 50.34
``iqtrim`` code pins in reverse        46.5, 34.1, 45.6, 33.8        −6.04           50.20, 50.40
``dcc`` core b's bit 5 at 16 fins      33.8, 40.2, 45.8, 40.2        0.21            46.25, 46.25
``dcc`` core b's r driver at 4 fins    42.0, 40.2, 37.6, 40.2        0.21            51.40, 51.40
=====================================  ============================  ==============  ==================

The trim slip gave 3.73 ps of skew at ss and 3.31 ps at ff in the same deck, and the ``dcc`` slip 46.2 and 46.3 % of duty. The ``dcc`` slip closed the eye more, but its lane at tt stopped with an error after the PRBS run, because the eye's plot came to 80.8 kB against the script's limit of 80 kB (see the failure note on the eye plot's size). Its figures above come from ``tunvik.eye`` on that run's far-end waveform and trained words, and a bench that stops catches nothing, so the fault is the trim slip. At ss and ff the trim slip gave eyes of 47.6 and 79.0 mV, 0.706 and 0.759 UI wide, with no bit errors and model ratios of 1.492 and 1.271 (12.6 and 19.2 CPU minutes). Both lie within the reach of the corrector and the trim, and the lane holds those at their middle codes, so it shows each slip in full. We did not run the clock bench's loops on them.

The lane runs were ``signoff sim signoff/tunvik.toml lane --corner CORNER --at wire=1 --out build/sim/modelfault-lane-CORNER``, each from a copy of the project with its patch applied, at tt two at a time with ``TUNVIK_LANE_JOBS=1`` and for the trim slip at ss and ff one at a time with ``TUNVIK_LANE_JOBS=2``. CPU is the user and system time of the whole command, the AMI run included. The AMI ratio left its band with the model's (1.292, 1.549 and 1.297 at tt, ss and ff with the trim slip).
