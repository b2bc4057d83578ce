# Channel design notes

## Board trace too wide for 8 dB in 40 cm

A 100 um FR4 stripline needed a skin coefficient of 3.3 times the smooth-copper surface resistance over the trace width (Rs/w) to reach 8 dB at 640 MHz in 40 cm. Even with a lossy return path and rough copper, that is beyond what a real trace shows. The trace was narrowed to 75 um (Rdc 12.7 ohm/m), and the fitted coefficient is now 2.5 times Rs/w. The 5 cm package route uses a 20 um fine-line trace and comes out at 2.4 times Rs/w.

## Pulse response of coarse ladders

With 30 ps segments the long ladder's pulse response differed from the distributed line with the same per-metre networks by 3.6% of its peak, and the short one with 26 ps segments by 6%. The error sits on the leading edge, where the 60 ps edges meet the dispersion of the lumped sections. Segments were shortened to 19.8 ps (long, 135 segments) and 12.8 ps (short, 24 segments), which brings both within 2.1%.

## Transient cost of a fully lossy ladder

With four skin sections and three dielectric branches in every segment, the long channel held about 14 unknowns a segment and side, and alone took 27 CPU s for a 90 ns transient at a 2 ps step (0.29 ms for each Newton iteration), which would add a large share to a lane run. The skin and dielectric networks of three segments are now lumped into the middle one, while every segment keeps its own L and C. The stations lie 59 ps apart on the long route, so their periodic reflections fall near 8 GHz, far above the band of interest. The pulse response moved by 0.2% of its peak on the long route and 1.1% on the short one, and the long channel's cost fell to 8 CPU s (0.09 ms an iteration).

## Two-point linear sweep in ngspice

`ac lin 2 f1 f2` in ngspice 45 gives a single point. Frequency lists shorter than eight points therefore run as one `ac lin 1` sweep for each point, appended to the same table.

## Band limit of the inverse FFT

The inverse FFT of the ideal trapezoid at a 10 ps sample step (50 GHz Nyquist rate) rings by 1.7% of its height at the corners. The through-connection test allows 2.5% for this. The channels themselves remove the ringing, and their transient and inverse-FFT pulses agree within 0.3% (short) and 0.6% (long), where most of the long-route figure is the tail that wraps around the 20.48 ns window.

## Rational fit beside the ladder

The lane uses a rational fit of the long ladder (`channel_long_fit` in `channel/long_fit.sp`), and both ladders stay as the reference. Each side is a scikit-rf vector fit of the ladder's two-port S-parameters from DC to 10 GHz (long) or 15 GHz (short), behind a lossless T line (`rel=10`) at the input. The T line carries 85% (long) or 80% (short) of the line delay. With the whole delay taken out of S21, the rest was not causal and the fit missed the pulse by 2% to 4% of its peak. With the line at the input, S21 and S22 hold as fitted, and S11 gains the line's round trip, which the matched transmitter absorbs.

The first fit met the pulse but leaked about 1e-5 S to ground at DC, because the DC point was off by 1e-5 in S. The lane's channel floats behind the 100 nF coupling capacitors, so this leak pulled the pads from 0.48 V to 0.39 V, and the CTLE's gain at 20 MHz rose by 60%. The fit's constants now take up the DC error, and passivity enforcement and this correction alternate until both hold (at most eight rounds). A test compares the floating common mode of ladder and fit.

The fits meet the ladders' transient pulse responses within the following errors, as a share of the peak (tests `test_ngspice_fit_pulse_matches_ladder` and `test_ngspice_pulse_matches_inverse_fft`).

| Route | Ladder against its inverse FFT | Fit against the ladder's transient | Fit against the ladder's inverse FFT | Loss at 640 MHz, fit |
|---|---|---|---|---|
| short | 0.25% | 0.62% | 0.80% | 3.002 dB |
| long  | 0.63% | 0.33% | 0.85% | 8.015 dB |
