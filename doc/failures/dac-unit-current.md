# DAC: unit current off by +10 % at tt and spread over corners

## What failed

The code step bench read 213 mV at tt, 164 mV at ss_cold and 266 mV at ff_hot against 200 mV by design, and the project's row code_step (160 to 240 mV) missed at ff_hot. The figures come from the schematic.

## Cause

Current probes in a copy of the code step deck (0 V sources in series with one unit's source and sink, averaged from 20 to 60 ns) read a unit source of 4.41 uA at tt, 4.91 uA at ff_hot and 3.79 uA at ss_cold, and sinks of 4.20, 5.19 and 3.07 uA, against 4 uA by design. At tt the DAC's reference input drew 10.9 uA from the bias block where 10 uA was meant.

An operating point of the bias block alone (its outputs into the blocks' input diodes, `show` of each device's ids and vds) found most of that in the turn from the NMOS iref diode to the PMOS mirror. The copy XMN1 ran at a drain voltage of 0.61 V against 0.39 V on its diode, and drew 10.81 uA for 10.13 uA at tt. The PMOS copies added 0.6 %. Beyond that, the unit current followed iref times a fixed ratio, while the thresholds followed iref times an rsil, so the step against the thresholds moved with R C over the corners.

## Fix

The turn is now a cascode mirror (XMREFC on XMREF, XMN1C on XMN1), with the power-down switch below the cascode diode, where its source sits low enough to turn it fully on at 1.08 V. The copy then reads within 0.1 % of its diode at tt, 0.2 % at ss_cold and 0.7 % at ff_hot. The DAC and mixer currents now come from the switched-capacitor reference (see quantizer-gain-corners.md), so the code step follows the rsil corner as the thresholds do. The unit's own 0.4 ratio and its sink, which follows the mixer's sinks through vsink, were not changed in this work.
