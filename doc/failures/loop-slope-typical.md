# Loop: typical slope under 0.95

## What failed

In the first full `signoff run` in CI the row conversion_slope_typical read 0.9375 at tt (limit 0.95 to 1.05).

## Cause

Two parts. The figure is the change of the raw 128-code mean from 50 to 100 mV, and that mean is off by up to about two codes from the integrator's states at the two ends of the window, so one run of the figure can sit up to 0.05 from the slope itself. The slope itself was low as well: the loop bench at tt (summing ratio 0.143, runs in build/corner, schematic) gave corrected means of +0.4144 at 50 mV and +0.8034 at 100 mV, a corrected slope of 0.973. Fitted as y = g u - c u^3 in full-scale units, g = 1.047 and c = 0.066 at tt, with c = 0.044 at ss_cold and 0.094 at ff_hot. The loop compresses between 50 and 100 mV by more than the mixer bench shows on its own (mix_slope_ratio 1.006 at tt, over one LO period into an open integrator).

## Fix

The RF legs of the summing network went from 251 um to 237 um (ratio 0.140 to 0.147), which by the fit puts the corrected typical slope near 1.00 and the corners near 1.10 (ss_cold) and 0.96 (ff_hot), inside 0.84 to 1.14. This sets the gain; it does not remove the compression, whose cause is not yet found. The edge bump that takes the steering devices out of saturation (sat_margin_mv of -67 mV at tt in the ehmix bench) is the first suspect. A compression of this size is a third harmonic near -45 dBc at -4 dBFS, so the model bench must carry it, and the SNDR row depends on removing it.
