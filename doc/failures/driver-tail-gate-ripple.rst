Driver: supply ripple through the tail gates
============================================

A 1 V AC source on the driver, mux and bias supplies together, in a copy of the driver bench's DC deck at main 128, put 0.29 to 0.35 of the ripple on the differential output from 100 MHz to 1 GHz, −9.2 to −10.9 dB at tt, ss and ff, against −17.2 to −24.2 dB at 1 MHz (runs dactail-base-tt, -ss and -ff of ``signoff sim signoff/tunvik.toml driver --corner CORNER``, each with ``ac dec 10 1e6 1e10`` added to its ``operating.sp``, ngspice, schematic, branch dac-tail before the fix).

Cause. The mux outputs' high level is the mux supply, so the pairs' source node carries most of any supply ripple (0.9 of it at ss). Each unit's gate hung behind a 2-fin pass switch from ``vbn``, itself behind 2 kΩ·rfac, so the upper device's gate-drain capacitance dragged the gate with the source node above a few MHz, and the tail current followed. Holding the gates alone was not enough either. With an ideal 1 pF a unit on every gate node the old stack still gave −17.0 dB at ss at 100 MHz, because a stack 15 mV over its saturation voltage has little output resistance left.

Fix. The headroom of the replica's mend (the failure note "Driver: the unit replica misses the tap pairs' source node") raises the stack's output resistance. In the pre, main and post DACs the upper device's gate now sits on ``vbn`` itself, held by SLVT MOS capacitors beside the stacks, 3072 fins for each unit (about 55 pF in all at tt). The upper device then shields the code-switched lower gate from the source node. The null DAC keeps both gates behind its switches, since its current splits evenly between the loads and its ripple stays common mode.

=================  ==========  ==========  ==========
Output over vdd    tt          ss          ff
=================  ==========  ==========  ==========
100 MHz before     −10.4 dB    −9.8 dB     −10.9 dB
1 GHz before       −9.4 dB     −9.2 dB     −9.5 dB
100 MHz now        −22.3 dB    −20.5 dB    −23.0 dB
1 GHz now          −22.6 dB    −20.6 dB    −22.9 dB
=================  ==========  ==========  ==========

The figures come from the same AC deck on runs dactail-a5-tt, -ss and -ff, schematic, branch dac-tail. The margin at ss is thin, and what is left there is mostly the stack's output resistance. An ideal 1 µF on ``vbn`` in place of the hold capacitors gives −21.6 and −21.3 dB at ss. The null pair's width moves the figure too, since with null at 0 it bridges the outputs. With the former 2 kΩ·rfac filter on ``vbn`` it gave −20.2 dB at ss at 7 fins a unit and −20.9 dB at 11 fins but more off side, and we chose 9 fins.

We first put a MOS capacitor of 2048 fins a unit on each bit's own gate node. With the null pair at 11 fins that gave −20.9 and −21.4 dB at ss with a third less capacitance, but a bit's gate then carries its capacitor through the 2-fin pass switch and IREF alone refills it. In a transient of the static deck at tt, a main code change from 127 to 128 took the tail current almost to nothing, and it came within 1 % of its final value only after about 480 ns (one-off run of that variant, which was not committed, on a copy of the driver bench's DC deck, ngspice, schematic, not kept as a bench). Pass switches of 4 fins a unit, which would refill the gates quickly, leaked enough at 105 °C to take 30 % off the DAC current at ss.

With the hold capacitors on ``vbn`` a code change only draws the lower gates' charge from ``vbn``, which then refills through the replica. A main code change from 127 to 128 at tt left the tail 4.0 % short after 20 ns and within 1 % after about 120 ns (same kind of transient on run dactail-a5-tt's deck, with ``vbn``'s filter at 200 Ω·rfac), against about 280 ns with the former 2 kΩ·rfac.
