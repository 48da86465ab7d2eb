# Offset: 9.3 mV sigma against 3 mV

## What failed

`signoff sim signoff/ottava.toml offset --corner tt --samples 20` (schematic, 8 + 48 cycles a sample, mean corrected by the integrator state) gave an input-referred offset from -18.8 to +24.0 mV, a sigma of 9.34 mV over 20 samples, against the specification's 3 mV.

## Cause

The mixer carries most of it. `signoff sim signoff/ottava.toml ehmix --corner tt --samples 20` gave a mean current with RF off (i_mean_ua_0) of sigma 0.662 uA, which is 6.5 mV at the RF port at the bench's conversion gain of 12.7 uA for 125 mV. The comparators' static offset, 0.339 mV sigma at the summing node in the comparator offset bench, accounts for only about 1.6 mV of that. The rest has to be a difference of timing between the rising and the falling edges in comparators, drivers and switches: 0.66 uA is a duty error of 0.1 % of the 628 uA that the two bridges reverse, about 40 ps in a 40 ns period. A static offset bench can't see it. The loop adds about 6 mV more in quadrature, from blocks not yet apportioned.

## Fix

Not fixed yet; the row stays pending with its figure. The edge asymmetry scales with the edges' duration, so faster comparator outputs and drivers, or swapping the two comparators' roles between LO periods so that their asymmetry alternates in sign, are the candidates. The offset budget in the plan has no term for dynamic offset, and the comparator offset bench needs a dynamic companion (a slow LO sweep through the crossing with mismatch) before the budget can be split.
