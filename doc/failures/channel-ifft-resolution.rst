Channel: coarse inverse FFT against the transient pulse
=======================================================

The first bench took the inverse FFT of S21 on its own grid, 0 to 100 GHz, which gives samples 5 ps apart, and interpolated it linearly onto the transient's 0.25 ps steps. ``pulse_error_pct`` came out at 0.85 % at tt, all of it at the pulse's peak, where the straight line between samples cuts the top. The same coarse pulse moved the zero-forcing codes by up to 0.6 units, since the sampling phase fell between samples.

Cause. The reference was sampled too coarsely, not the transient.

Fix. ``inverse_fft`` pads the spectrum with zeros to a 0.25 ps step, which interpolates within the band. The error at tt is now 0.0046 % (``signoff sim signoff/tunvik.toml channel --corner tt``, schematic).
