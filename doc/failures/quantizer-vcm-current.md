# Quantizer: ladder mid point loaded vcm

## What failed

With the ladder's mid point tied to vcm by a resistor, about 240 nA flowed into vcm at ss_cold and ff_hot, which moved vcm by 12 mV through the divider's 50 kohm.

## Cause

The ladder source and sink were made equal by mirroring, but the two mirror paths see different drain voltages, and the difference changes sign between the corners. Whatever the source and sink do not share flows through the mid point into vcm.

## Fix

A servo now senses vcm and the mid point through gates and trims the ladder source through the PMOS diode at pbias, so vcm carries only picoamperes. Cascodes biased one gate-source voltage above the reference diode hold the ladder sink and the PMOS reference at the diode's drain voltage. This leaves the servo about 1 mV of offset or less at every corner and holds the ladder current within 1 % of ibias. A 10 mV step on vcm settles within about 100 ns at ss_cold, tt and ff_hot without ringing.
