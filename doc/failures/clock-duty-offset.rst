Clock: duty offset at code 32
=============================

With a 2-fin inverter beside a 2-fin pass gate at the dcc input, and clkbuf spine drivers of equal PMOS and NMOS width, the phases came out at 50.9 % (p0) and 48.5 % (p2) at tt and 51.0 % and 47.9 % at ss, and the skew from the ideal grid was 1.25 ps at ss (``signoff sim signoff/tunvik.toml clockpath`` on that version, schematic).

Cause. The inverter in front of core b was 2.6 ps slower than the pass gate in front of core a at tt, which lengthened every pulse of ``out``. The slvt PMOS of the spine drivers was weaker than the NMOS, which shortened the high pulses of all four phases by about 0.3 %.

Fix. The input inverter has 4 fins and the pass gate 3, and the spine driver has 30 PMOS fins to 28 NMOS fins. The phases now lie within 0.3 % of 50 % at every corner and the skew is 0.22 ps at most. The offsets change with the corner by about 0.3 %, which the duty loop will take out.
