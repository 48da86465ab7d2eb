# Boosted input common-mode loop: no operating point in the mixer bench at ss_cold

## What failed

With the cross-coupled input common-mode loads of commit 8da81f3 in the OTA (extracted), `signoff sim signoff/ottava.toml ehmix --corner ss_cold -j 1` gave no figure. Gmin stepping and source stepping failed, the transient fallback stopped on a time step too small, and the row steering_saturation was not measured. The same bench read 42.8 mV at tt and 19.7 mV at ff_hot (at least 0). The OTA bench showed the same at ss_cold and ss_cold_bcs with its sources at half their current (`--at bridge_scale=0.5`), on the extracted OTA even with `rshunt=1e12`.

## Cause

The cross devices are positive feedback, and at -40 C the Newton iteration does not find the operating point from its start. It is a convergence failure and not a missing solution. A DC sweep of the OTA bench's source current from S = 1 down to 0.4 at ss_cold, in a copy under `build/`, ran through without a step and read -23.3 mV at S = 0.5. A copy of the mixer bench's operating point under `build/` with the schematic OTA reproduced the failure and gave these results:

| OTA in the copy | Operating point |
|---|---|
| Diode-loaded loop of the present design | converged by gmin stepping, virtual grounds at 0.657 V |
| Cross devices of six fingers against seven (commit 8da81f3) | failed |
| Cross devices of five fingers | failed |
| Cross devices of four fingers | converged, 0.594 V |
| Six fingers, with `rshunt=1e12` added to the bench's `.option` line | converged by source stepping, 0.603 V (vicm 0.594 V) |

Cross devices of four fingers converge but raise the DC gain only 2.3 times. With the output mirror cut to 22 fingers to centre the loop at S = 1, the schematic OTA bench read +96 mV at ss_slow_hot and S = 1.36, against +34 mV with six fingers and +184 mV with the present loop. Kept at 26 fingers, the virtual grounds sat 40 mV low at tt and S = 1.

## Fix

Not fixed. The mixer bench needs `rshunt=1e12` on its `.option` line, as the quantizer bench already has for the extracted OTA (quantizer-bench-cost.md). A copy of the mixer bench under `build/` with that line and the boosted loop (extracted) read a saturation margin of 17.4 mV at ss_cold. With that line the boosted loop can go into the OTA.
