# Wake-up: output common mode 16 mV off at 400 ns

## What failed

In the wake bench at tt the output common mode, averaged over each LO period, was 16 mV from its final value in the first period after 400 ns and within 2 mV one period later.

## Cause

The mixer's source mirror gate line carries the gates of two 463 um by 2 um sources, about 14 pF. Its diode took 20 uA, so after pd falls the sources needed most of the 400 ns to reach their current, and until then the virtual grounds and with them the integrator's outputs are pulled away from their levels.

## Fix

The diode now takes 40 uA (four bias units, and a PMOS diode twice as wide), which keeps the source current the same and halves the settling of the gate line for 24 uW more. The wake bench then read 2.6 mV at tt and 4.9 mV at ss_cold.
