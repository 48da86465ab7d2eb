# OTA bench: integrating capacitors on the driven inputs

## What failed

The first OTA bench returned the integrating capacitors to the input nodes that the AC source drives. It printed a unity-gain frequency of 1.4 GHz and a phase margin of 5 degrees at tt.

## Cause

Each 3.2 pF capacitor then carries the input signal straight to the opposite output. Above the OTA's own crossing the output follows the input through the capacitor divider at about -1 dB, so the measured gain crosses 0 dB far too late and with the wrong phase.

## Fix

The bench now breaks the loop at the OTA pins. Each input is fed by the source through 1 F and held at its DC level by a 10 MH inductor from the virtual ground, and the virtual grounds, which carry the integrating and virtual-ground capacitors, are returned to AC ground through 1 F. With this load the same OTA shows 240 MHz and 60 degrees at tt.
