Logic: codes a cycle behind the accumulators
============================================

The first ffe_loop registered its codes from the accumulators, so an update reached the DAC two clock cycles after its message: the word sent in the message's own cycle and the next one both went out with the old codes. The onset loop of the model counts one such word a block. On the nominal channel the onset loop gives 1.069 of the bound at D = 0 with one such word (``python3 -m tunvik.onset``, model), and 1.135 when its far end is made a word slower to stand for the second word, past the 1.1 that the onset rows allow. A logic bench run with the update-timing check (``python3 -m tunvik.logic_bench nominal_d0``, RTL in Icarus) showed the lag on every update, for example codes 0/118/2/8 one word after a message whose arithmetic gives 1/115/3/9.

Cause. At D = 0 the loop has no whole block of delay, so a fraction of a block counts fully in its stability. Two words are 6 % of a 1024-bit block, and the onset at D = 0 moves by about as much as that fraction times the loop's gain.

Fix. The code registers now take the clamped new sums at the same edge as the accumulators, so only the word in the message's own cycle goes out with the old codes, as the onset loop assumes. The logic bench checks the first 64 updates of every nominal run word for word against the onset loop's arithmetic (64 of 64 matched at D = 0 after the change, none of the first four before it).
