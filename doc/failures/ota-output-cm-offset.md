# OTA: output common mode off by 25 mV

## What failed

With the first sizes the output common mode sat 25 mV below vcm at tt, although the common-mode loop was stable.

## Cause

The common-mode amplifier is loaded by diodes, so its input must be unbalanced by the difference between the current the loop has to supply and the current its mirror gives at balance. The fixed first-stage loads and the NMOS mirrors used fingers of different widths from their reference devices, and the controlled load was sized to 1.5 times a diode that carried 8.6 uA, so the loop had to pull its amplifier about 3 uA off balance.

## Fix

Every mirror now uses the finger width of its reference (2 um for NMOS, 4 um for PMOS), the fixed load is exactly half the pair current, and the controlled load is twice a diode that carries half of a 20 uA tail at balance. The PMOS bias is turned from NMOS through a cascode whose gate is vicm, so its Vds follows the input pair's tail. The output common mode is now within 7 mV of vcm at tt, ss_cold and ff_hot.
