Clock: iqtrim with unequal rise and fall steps
==============================================

The first four-inverter iqtrim had 2+2 fins in each of the first three stages. In scratch decks of ``clkin``, one iqtrim and a ``dcc`` (schematic, not kept in the project), the step of the falling output edge was 0.257 ps at ss and that of the rising edge 0.204 ps, so the duty moved by 1.6 ps (1.0 %) over the code at ss and 0.9 % at ff.

Cause. Each output edge takes most of its step from one bank, on the node that falls, and a smaller share from the other bank while that node rises. Node ``b`` is driven from the slow edge of ``a``, so the second stage's NMOS turns on gradually and bank ``b`` is worth more than bank ``a``.

Fix. The second stage has 4+3 fins, and the first stage's PMOS is 3 LVT fins, which lies between 2 and 3 SLVT fins and so sets the share of bank ``a`` in the falling edge. The rising and falling steps are now 0.231 and 0.228 ps at ss and 0.214 and 0.203 ps at tt, and the duty moves by about 0.1 % over the code.
