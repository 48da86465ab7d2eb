# DAC: unit current off by +10 % at tt and spread over corners

## What failed

The code step bench reads 213 mV at tt, 164 mV at ss_cold and 266 mV at ff_hot against 200 mV by design, and the project's row code_step (160 to 240 mV) misses at ff_hot.

## Cause

Current probes in a copy of the code step deck (0 V sources in series with one unit's source and sink, averaged from 20 to 60 ns, schematic) read a unit source of 4.41 uA at tt, 4.91 uA at ff_hot and 3.79 uA at ss_cold, and sinks of 4.20, 5.19 and 3.07 uA, against 4 uA by design. At tt the DAC's reference input drew 10.9 uA from the bias block where 10 uA was meant, and the unit copied 0.397 of its diode's 11.1 uA as drawn. C_int moves by -10 % and +10 % at the bcs and wcs capacitor corners, which adds to the spread. The cause of the bias block's +9 % was not found in this run: the drains of its mirror devices sit within about 0.1 V of their diodes.

## Fix

Not fixed yet. The row stays on the pending list with its figure. The conversion slope depends on the ratio of the mixer's current to the DAC's, which both take from the same bias mirror, so the error in the reference does not move the slope; the spread of the unit against the mixer over corners does, and is part of the corners work.
