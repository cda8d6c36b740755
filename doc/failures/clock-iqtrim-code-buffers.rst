Clock: iqtrim code buffers too weak for their banks
===================================================

In the first iqtrim (two inverters with both banks on one node), code buffers of 1, 1, 1, 2 and 4 fins drove banks of 1, 2, 4, 8 and 16 fins of each type. At tt the steps from code 3 to 4, 7 to 8, 11 to 12 and so on were 0.147 to 0.154 ps on the rising output edge against 0.19 to 0.20 ps elsewhere. Bits 2 and 3 were worth 0.185 ps a fin and bit 0 0.203 ps. The I and Q trims cross their carries at the same q, so at ss the largest step of the I/Q skew was 0.466 ps against a mean of 0.434 ps and a limit of 0.5 ps (scratch decks of ``clkin``, one iqtrim and a ``dcc``, schematic, not kept in the project).

Cause. The channel charge of the varactors flows through the code buffer at every edge. A buffer with a quarter of its bank's fins lets the source and drain node move while the edge passes, which takes charge out of the step.

Fix. Buffers with as many fins as their bank (1, 2, 4, 8 and 16) removed the pattern, and the steps at tt lay between 0.189 and 0.199 ps. The final cell's buffers have 1, 1, 2, 4 and 8 fins for two banks of 1 to 16 fins each. The two banks fall at opposite edges, so a buffer never carries more than twice its fins at a time, and the steps of one path at ss lie between 0.225 and 0.234 ps.
