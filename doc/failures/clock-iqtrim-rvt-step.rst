Clock: iqtrim step too small with RVT varactors
===============================================

With RVT banks and all-SLVT inverters sized for equal rise and fall steps (2+2, 3+3, 2+2 and 4+4 fins), the four-inverter iqtrim's mean step was 0.178 ps at ff and 0.195 ps at ss, under the 0.194 ps that the ±6 ps span needs at ff (scratch decks of ``clkin``, one iqtrim and a ``dcc``, schematic, not kept in the project).

Cause. One fin of RVT varactor adds too little charge for 2- and 3-fin drivers, and with integer fins the next smaller driver or the next larger unit jumps by 50 % or more. LVT NMOS drivers with RVT banks would also reach the window (0.201 ps at ff, 0.226 ps at ss), but they upset the balance of the two edges (0.213 against 0.239 ps at ss).

Fix. We kept SLVT drivers and made the banks LVT, which raises the step by about 25 % and moves it over the corners about as little as RVT (1.12 between ss and ff against 1.10). The rise and fall steps were then balanced with the first stage's PMOS and the second stage's size.
