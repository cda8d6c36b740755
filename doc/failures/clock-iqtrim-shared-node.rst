Clock: iqtrim with both banks on one node
=========================================

The first iqtrim was two inverters (2+2 fins, then 4+4) with an NMOS and a PMOS bank of RVT varactors on the node between them, so that each code added one fin to each bank and slowed both edges. In scratch decks of ``clkin``, one iqtrim and a ``dcc`` as its load, with the code swept from 0 to 31 at two cycles a code (schematic, not kept in the project), the mean step of one path was 0.193 ps at ff, under the 0.194 ps that the ±6 ps span needs, and 0.229 ps at ss. The step of the falling output edge grew from 0.193 ps at ff to 0.248 ps at ss, while that of the rising edge grew only from 0.194 to 0.209 ps, so the duty also moved by 0.74 % over the code at ss.

Cause. The falling output edge takes its step from the rising edge of the shared node, which the PMOS pulls up. A one-fin slvt PMOS at vdd loses more current from ff to ss than the NMOS (2.29 times against 2.00), and the varactors' charge, which drops at ss for both edges alike, makes up for the NMOS's loss but not for the PMOS's. LVT or SLVT PMOS varactors moved the ratio of the mean step between ss and ff only from 1.19 to 1.16.

Fix. The iqtrim is now four inverters with NMOS banks on the outputs of the first two. Node ``a`` falls on the rising edge of the input and node ``b`` on the falling edge, so both output edges take their step from a falling edge that an NMOS drives. The mean step at ss is now 1.12 times that at ff.
