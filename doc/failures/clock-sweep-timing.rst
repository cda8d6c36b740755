Clock: code sweep with one cycle a code
=======================================

The first code sweep changed the dcc code once a cycle and took each cycle's pulse as that code's duty. With the code moving 30 ps before the source edge, the largest step at ss was 1.85 %, with codes 15, 31 and 47 low. With the code moving 8 ps before the source edge, code 32 read 49.96 % in the sweep and 49.55 % with the code held (``signoff sim signoff/tunvik.toml clockpath --corner ss`` on those versions of the bench, schematic).

Cause. Each dcc core spends about 60 ps of each half cycle on its slow nodes at ss, so the quiet gap between the end of one reset and the start of the next set is only about 25 ps. A code change inside the reset disturbed the cycle before, and one just before the set disturbed the set, most of all when many bits changed at once.

Fix. The sweep holds each code for two cycles and reads the second, and code 32 in the sweep now equals code 32 held to 0.01 %. The bench takes about 2.6 CPU minutes a corner with it.
