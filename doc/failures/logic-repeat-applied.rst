Logic: a late repeat applied a second time
==========================================

``ffe_loop`` took a message as new whenever its sequence number differed from the last one taken. A repeat that arrives after a newer message differs from the newer one, so it was applied again. The plan's review found this by hand (176 updates for 94 distinct messages in one case, R29). With the ``repeat_old`` case of the logic bench on the RTL of commit d4b453d (``python3 -m tunvik.logic_bench repeat_old``, RTL in Icarus, the bench of the branch that commit 13e82e9 merged with its update timing set back to one word), the repeat of the message one old after the newest moved ``UPDATE_COUNT`` from 24 to 25 and the codes from 4/89/23/12 to 4/88/23/13, and the repeat four old moved it from 41 to 42.

Cause. "Different from the last one" accepts every number but one, and the far end's 4-bit number wraps every 16 blocks, so an old number cannot be told from a new one by inequality alone.

Fix. A message is new only when its number is 1 to 11 ahead of the last one taken, modulo 16. A repeat up to 4 messages old is then 12 to 15 ahead and ignored, and a run of up to 10 lost messages still leaves the next one inside the window (R32). The onset loop's ``FfeLoop.take`` follows the same rule. On the branch that commit 13e82e9 merged the ``repeat_old`` case passes (``UPDATE_COUNT`` 24 and 40 before and after each repeat, the codes unmoved), ``lost_messages`` bridges runs of 7 and 10 lost messages to DATA, and ``lost_eleven`` ends in FAIL with ``bc_stuck``.
