# Wake-up: unit current and common mode late behind the reference

## What failed

With the switched-capacitor reference in place, `signoff sim signoff/ottava.toml wake --corner tt` read a DAC unit current 1.40 % from its final value in some LO period after 400 ns (row reference_wake, at most 1 %) and a common-mode error of 7.95 mV, against 1.08 mV before. At ss_cold the same deck read 95.3 % and 35.6 mV, so both rows miss there. The power-down current stayed at 0.012 uA at tt and 0.010 uA at ss_cold. The figures come from the schematic.

## Cause

Not found yet. The reference alone, in a scratch deck with a clk source and the blocks' input diodes, settles within 1 % from about 240 ns after release at tt. In the macro the mixer's bridges and the DAC units now start only when the reference does, about 100 ns later than with the iref mirrors, and at ss_cold some period after 400 ns carries almost no unit current, which points at the integrator or the unit's source leaving saturation while the common mode recovers, not at the reference.

## Fix

Not fixed. The next runs are the wake deck with the unit's source and drain voltages and the reference's vctl written out per LO period at ss_cold.
