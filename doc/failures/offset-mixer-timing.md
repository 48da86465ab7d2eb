# Offset: 9.3 mV sigma against 3 mV

## What failed

`signoff sim signoff/ottava.toml offset --corner tt --samples 20` (schematic, 8 + 48 cycles a sample, mean corrected by the integrator state) gave an input-referred offset from -18.8 to +24.0 mV, a sigma of 9.34 mV over 20 samples, against the specification's 3 mV.

## Cause

The mixer carries most of it. `signoff sim signoff/ottava.toml ehmix --corner tt --samples 20` gave a mean current with RF off (i_mean_ua_0) of sigma 0.662 uA, which is 6.5 mV at the RF port at the bench's conversion gain of 12.7 uA for 125 mV. The comparators' static offset, 0.339 mV sigma at the summing node in the comparator offset bench, accounts for only about 1.6 mV of that. The rest has to be a difference of timing between the rising and the falling edges in comparators, drivers and switches: 0.66 uA is a duty error of 0.1 % of the 628 uA that the two bridges reverse, about 40 ps in a 40 ns period. A static offset bench can't see it. The loop adds about 6 mV more in quadrature, from blocks not yet apportioned.

## Fix

Both comparators are chopped on clk, with the crossed output held across each chop edge, so their offset and their rise and fall asymmetry leave the duty cycle. The split by device group and what is left after the chop are in the note on the mixer's offset by device group. The comparator duty-cycle bench (`signoff sim signoff/ottava.toml comparator_dynamic --corner tt -j 2`, 20 samples, schematic) now carries the dynamic part: 0.69 mV sigma at the RF port chopped, against 19 mV with clk held.
