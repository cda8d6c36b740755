Lane: the eye plot's size stopped an open lane
==============================================

On a copy of the project with the bit-5 varactors of ``dcc``'s core b at 16 fins instead of 32 (a candidate for a planted fault, which puts both correctors' duty at 46.3 % at code 32), the lane at tt (``signoff sim signoff/tunvik.toml lane --corner tt --at wire=1``, schematic) ran every simulation to its end and then stopped with the error that ``eye.png`` was larger than 80 kB (80.8 kB). It printed no figure, so every row of the lane had no value. The eye itself was open. Measured afterwards with ``tunvik.eye`` on the PRBS run's far-end waveform and the trained words, it was 63.4 mV high and 0.703 UI wide with no bit errors, and the model's eye over it 1.396.

Cause. ``tunvik/lane.py`` draws the eye before it prints the figures and refuses a drawing of more than 80 kB. A plot of many distinct traces compresses less well, and the design's own eyes took 64.6 to 70.3 kB in the CI run of a3614a3. An eye that a slip in the clock path or the serialiser spreads out, with the lane still working, can cross the limit.

Fix. The lane bench now prints every figure, the model's and the AMI run's included, before it draws the eye, and only the copy written for the repository (``$TUNVIK_PLOT_DIR``, which ``make lane`` sets and the sign-off run does not) is held to 80 kB. The drawing in the run folder has no limit. ``tests/test_lane.py`` holds both parts.
