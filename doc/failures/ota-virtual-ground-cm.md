# OTA: virtual-ground common mode away from vicm

## What failed

The first input common-mode loop fed the sink diode from a fixed 30 uA PMOS source plus the sense side of its amplifier. At tt the fixed source gave 37 uA, the loop ran out of range and the virtual grounds settled at 565 mV against a vicm of 658 mV.

## Cause

The fixed source and its reference saw different drain voltages, and the NMOS to PMOS turn that feeds the PMOS bias changes its current by 10 to 15 % over corners because the NMOS output conductance of the kit is high. The diode-loaded amplifier has a low DC gain, so a few microamps of error move the virtual grounds by tens of millivolts. Degeneration, which the loop needs to stay under the 2 pF pole of the vsink line, makes this worse.

## Fix

The fixed source was removed. The sink diode (four sink units) now takes twice the sense-side current of a degenerated pair (15 kohm of rsil between two 20 uA tails), so the loop can trim the sinks from 0 to about 200 % of nominal, and the sinks turn off while the virtual grounds are low. The residual error stays: -17 mV at tt, +36 mV at ss_cold and -66 mV at ff_hot in the OTA bench, with a loop phase margin of 61 to 73 degrees. Removing it needs more DC gain in this loop, for example a slow integrating path beside the present one, which has not been tried.
