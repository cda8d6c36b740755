Output views
============

The output bench gives what a TX datasheet says about the driver at its pads, namely the differential return loss, output impedance, output common mode, 20 to 80 % edges and the linearity of the main and post DACs. It runs on the driver part as the lane holds it, ``txbias``, the three ``cmlmux4`` and ``txdrv`` on the IP supply, with the pulse deck's tapered stream buffers and phase drivers in front and the 200 fF·cfac pads of the channel model at ``txp`` and ``txn``. Every run holds 128 units in the four tail DACs, as the lane always does, and the far end is 100 Ω across the pads with no path to ground.

The bench is three plain ngspice decks with ``.meas`` and ``print`` lines, run by ``python3 -m tunvik.output_bench``. The script writes each deck's ``stimulus.spice`` (code pins, held levels or PWL streams and phases) into a run folder of its own, runs the decks two at a time, and reads back what they print. The decks share the driver part through ``benches/output_part.sp``.

==========================  =========================================================================
Deck                        What it measures
==========================  =========================================================================
``output_port.sp``          common mode at the DC point, then Zout and return loss from an AC probe
``output_dac.sp``           the main DAC at codes 0 to 128 and the post DAC at 0 to 63, code by code
``output_edges.sp``         rise and fall from a transient of runs of four ones and four zeros
==========================  =========================================================================

Running it
----------

``make output`` runs the bench at tt, ss and ff in turn::

    signoff sim signoff/tunvik.toml output --corner tt --out build/sim/output-tt    (and ss, ff)

Each deck reruns by hand from its folder, for example ``SPICE_USERINIT_DIR=../../../../spice ngspice -b ../../../../../../../benches/output_port.sp`` in ``build/sim/output-tt/spec/output/tt/port``.

Results
-------

These come from ``signoff sim signoff/tunvik.toml output --corner CORNER --out build/sim/output-CORNER`` at tt, ss and ff, commit 3a9f70e on branch output, schematic (transistors of the circuits as they stand, no layout).

==========================================  ===========  ===========  ===========  ================
Figure                                      tt           ss           ff           Row
==========================================  ===========  ===========  ===========  ================
Return loss at 3.125 GHz                    16.05 dB     15.95 dB     12.59 dB
Return loss at 6.25 GHz                     11.50 dB     10.37 dB     10.80 dB
Return loss at 12.5 GHz                     6.76 dB      5.57 dB      7.60 dB
Zout at 100 MHz, magnitude                  83.56 Ω      99.94 Ω      64.98 Ω
Zout at 100 MHz, real part                  83.56 Ω      99.93 Ω      64.98 Ω
Output common mode, main 128                0.474 V      0.440 V      0.507 V
Rise, 20 to 80 %                            10.95 ps     14.29 ps     8.41 ps
Fall, 20 to 80 %                            10.95 ps     14.28 ps     8.41 ps
Swing of the edge run, high less low        0.442 Vppd   0.392 Vppd   0.494 Vppd
Main DAC, worst \|DNL\|                     0.056 LSB    0.076 LSB    0.064 LSB    at most 0.5 LSB
Main DAC, worst \|INL\|                     0.79 LSB     1.62 LSB     0.69 LSB
Post DAC, worst \|DNL\|                     0.048 LSB    0.074 LSB    0.040 LSB    at most 0.5 LSB
Post DAC, worst \|INL\|                     0.60 LSB     0.98 LSB     0.49 LSB
CPU of the three decks                      195.6 s      211.2 s      195.4 s
==========================================  ===========  ===========  ===========  ================

The main DAC's worst step is the one into code 128 at every corner. Its worst INL lies at code 50 (tt), 63 (ss) and 49 (ff), and the post DAC's at 33, 34 and 31.

Impedance and return loss
-------------------------

The port deck first takes the DC point with the far end's 100 Ω across the pads, which gives the common mode. A 1 H choke in series with that resistor keeps it in the DC point but takes it out of the AC run, and a 1 A AC current source from ``txn`` into ``txp`` then reads Zout(f) = V(txp) − V(txn) directly. The deck forms S22 = (Zout − 100)/(Zout + 100) against a 100 Ω differential reference with ``let`` and measures the return loss, −20·log10\|S22\|, at 3.125, 6.25 and 12.5 GHz on a sweep of 40 points a decade.

At low frequency Zout is the two 50 Ω·rfac loads in parallel with what conducts between the pins. With null at 0 the null pair's source node floats and its two devices, gates at ``vdd``, bridge ``txp`` and ``txn`` (the driver page describes this bridge). In a one-off copy of the tt port deck without the null pair, Zout at 100 MHz rose from 83.6 to 96.0 Ω, so the bridge accounts for most of the gap to 100 Ω and the pairs' output conductance for the rest. At ss the loads are 60 Ω a side and the parallel result lands near 100 Ω. At ff they are 40 Ω a side, Zout sits at 65 Ω, and that mismatch alone (13.5 dB at DC) sets the 12.6 dB at 3.125 GHz, well before the pads matter. The common mode equals the driver bench's at main 128 to the millivolt at every corner (0.474, 0.440 and 0.507 V on the datasheet).

Above a few GHz the pads set the return loss. With 100 Ω across about 150 fF of differential capacitance (240 fF·cfac pads at ss plus the die's own capacitance, about 60 fF a side at tt on the IBIS page), a hand estimate gives 5.8 dB at 12.5 GHz against the 5.57 dB at ss. The Tunvik design review, paragraph "Cases that passed in the same runs", gives 11.2 to 12.6 dB at 6.25 GHz and 6.5 to 8.6 dB at 12.5 GHz from an earlier run. Our tt figures fall inside that, but ss (10.37 and 5.57 dB) and ff at 6.25 GHz (10.80 dB) fall below it. We do not have that run's deck, so we can't say what differed. If it predates the tap pairs' growth from 7 to 11 fins a unit, which took the die's capacitance from 36.4 to 59.5 fF a side at tt, that alone would lower ours. No row holds the return loss, since the specification sets none.

Edges
-----

The edge deck runs main only (main 128) into 100 Ω across the pads. Its stimulus is 8 zeros and then four periods of four ones and four zeros, through the same stream buffers and running phases as the pulse deck, from ngspice's own DC point, at a 1 ps maximum step. A bit reaches the pads about two UI after its stream changes. The measures start in the middle of the third period's zeros as the pads see them, take the highest and lowest differential levels from there to the end of the run, and time the next rise and fall between 20 and 80 % of that span.

The levels are extremes, so they carry the muxes' handover ripple, which moves the settled level by about 5 mV peak to peak at tt, on a level of 0.22 V. That moves each threshold by a few millivolts and an edge by under a tenth of a ps. The swing here (0.442 Vppd at tt) is taken from those extremes and reads a little higher than the driver bench's settled swing (0.433 Vppd).

DAC linearity
-------------

The DAC deck sets the codes itself in a ``.control`` loop, with ``alter`` on the code sources and one ``op`` for each state. For each main code from 0 to 128 it fills the rest of the 128 units with null up to its 63, then post up to 63, then pre, and for each post code from 0 to 63 it puts null at 63 and main at the rest. Window 0 is held open. Each code is then taken as a lab would take it, as the differential output at the pads with the swept tap's streams high, less that with them low, over two. The fill taps carry the same current in both states, so their share of the output cancels in the difference. The deck writes one line a code to ``dac.txt``, with the four codes' sum, which the script checks is 128.

The script takes the end-point fit (the line through codes 0 and full scale), DNL as each step over the fit's step less one, and INL as each code's distance from the line in the fit's steps. The post pair is wired inverted, so its output falls with its code. The end-point fit gives the same figures either way.

Both DACs stay far inside the half unit of the rows, and far from a missing code. The INL is a smooth bow, not a step. At tt the main DAC's step falls from 1.77 mV a code at the bottom of the range to 1.66 mV at the top (one-off rerun of the deck at every eighth code), so the output compresses by about 6 % as the swing grows and the end-point line sits up to 0.79 units off in the middle. At ss the bow is 1.62 units. We have not traced which device takes the difference. For the FFE this is a gain error of a few percent across the tap's range, which the LMS loop adapts around, since it trains on the far end's error rather than on the code. The rows hold only the DNL.

Rows
----

Two rows of our own hold the DNL, beside the bench in the sign-off configuration:

================  ======================  =========  ==============================================================
Row               Figure                  Limit      Why
================  ======================  =========  ==============================================================
main_dac_dnl      output.main_dnl_lsb     0.5 LSB    every step within half a unit keeps the DAC monotonic with margin
post_dac_dnl      output.post_dnl_lsb     0.5 LSB    the same for the post tap
================  ======================  =========  ==============================================================

No row holds the return loss, the impedance, the common mode or the edges, since no limit on them follows from the specification or the design. The lane already holds its common mode against the driver bench's.

Cost
----

At each corner the DAC deck takes 178 to 192 CPU seconds of the bench's 195 to 211, for 386 operating points. Every ``op`` starts afresh and ends in gmin stepping on this part, about 0.45 CPU s each with KLU and ``noopiter``. On the default solver the same loop took 687 CPU s at tt (a first run of the bench, since removed). A DC sweep of the codes through behavioural code sources, which would start each point from the last, failed to converge within a few codes, and source stepping alone was about nine times slower and failed at some codes, so we kept the loop. The port deck takes under 2 CPU s and the edge deck 15 to 18.
