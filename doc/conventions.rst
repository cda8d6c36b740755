Circuit conventions
===================

Every analog block is one subcircuit in ``circuits/NAME.sp``, written by hand for ngspice on the ASAP7 kit. A block that repeats a small cell (the serialiser's 2:1 mux, for example) keeps that cell in a file of its own, and the block's file instantiates it. Signoff lists only the leaf cells, and the bench scripts include the levels above them from ``circuits/``.

Devices and parameters
----------------------

Device names start with ``N`` (the BSIM-CMG model is loaded through OSDI), the length is ``l=20n`` and the width is an integer ``nfin``. The flavours are ``nmos_slvt``, ``nmos_lvt``, ``nmos_rvt`` and the matching ``pmos_*``. The size of each device carries its reason in a short comment beside it.

The corner header defines ``vdd``, ``rfac`` and ``cfac``, and the bench scripts add ``wire`` (1 by default, 2 in the wire-load study). Every on-die resistor is written as ``{R*rfac}`` and every on-die capacitor as ``{C*cfac}``. Each local net of a block carries ``{0.15f*wire*cfac}`` to ``vss``, and the named long nets carry their estimate in the same form, owned by the block that drives them:

=========================================  ===============  ===============
Net                                        Estimate         Driven by
=========================================  ===============  ===============
each quarter-rate phase spine (p0 to p3)   4 fF times wire  clkbuf
each cursor stream (pre, main, post legs)  2 fF times wire  retime
=========================================  ===============  ===============

Supplies are the last two ports of every block, ``vdd vss``. Code inputs are static CMOS levels, most significant bit first.

Clock phases and windows
------------------------

The quarter-rate clock is 6.25 GHz (160 ps). Its four phases are ``p0`` (I), ``p1`` (Q), ``p2`` (I inverted) and ``p3`` (Q inverted), each of 50% duty, and phase ``pj`` rises at 40·j ps. Leg k of each CML 4:1 mux is on during window k, the AND of ``pk`` and ``p(k+1)``, which spans 40·(k+1) to 40·(k+2) ps. Within one 160 ps cycle the line therefore carries leg 0, 1, 2 and 3 in that order.

Bit order
---------

Time runs with the index everywhere. Of a 16-bit word ``d[15:0]``, ``d[0]`` is sent first and ``d[15]`` last. The serialiser's stream ``s[k]`` carries ``d[k]``, ``d[k+4]``, ``d[k+8]`` and ``d[k+12]`` in that order, so the line carries ``s0, s1, s2, s3, s0, ...`` and the word goes out as ``d0, d1, ..., d15``. In the window of leg k, the main stream of that leg carries the line bit n of the window, the pre stream bit n+1 and the post stream bit n−1.

The logic sends two such 16-bit words each fast cycle, ``ser_msb`` for the MSB path and ``ser_lsb`` for the LSB path, and both keep this order. In NRZ they carry the same bits. In PAM4 symbol k of the logic's 64-bit word is the Gray pair ``data[2k]`` (g1, sent first) and ``data[2k+1]`` (g0), and it goes out as m = g1 on the MSB path and l = g1 xor g0 on the LSB path, symbols 0 to 15 in the first pair of words and 16 to 31 in the second. The levels −1, −1/3, +1/3 and +1 therefore stand for Gray 00, 01, 11 and 10.

A logic one on a stream steers the mux current so that ``outp`` is high, and a one on the main tap makes ``txp`` high. The pre and post pairs are wired inverted, so their codes are magnitudes of negative taps.

Ports
-----

============  ===========================================================================================
Block         Ports, in order
============  ===========================================================================================
channel       inp inn outp outn vss
clkin         ckip ckin ckqp ckqn i ib q qb vdd vss
dcc           in c5 c4 c3 c2 c1 c0 out outb vdd vss
clkbuf        ci cib cq cqb p0 p1 p2 p3 vdd vss
clkdiv        ck rstn ck3g ck1g5 ck781 vdd vss
ser16         d0 … d15 ck1g5 ck3g s0 s1 s2 s3 vdd vss
retime        s0 … s3 p0 … p3 pre0 … pre3 preb0 … preb3 main0 … main3 mainb0 … mainb3 post0 … post3 postb0 … postb3 vdd vss
cmlmux4       d0 d1 d2 d3 db0 db1 db2 db3 p0 p1 p2 p3 vbm outp outn vdd vss
txdrv         prep pren mainp mainn postp postn pre4 … pre0 main7 … main0 post5 … post0 null5 … null0 vbn txp txn vdd vss
txbias        iref vbn vbm vdd vss
============  ===========================================================================================

The reference current enters ``iref`` from the host's bias block. It is 50 µA scaled by 1/rfac, since it is a bandgap voltage over a resistor of the load's kind.
