# Mixer NMOS switch rail late at wake-up

## What failed

The wake bench at ss_cold (`signoff sim signoff/ottava.toml wake --corner ss_cold -j 1`, schematic, extracted OTA) read a common-mode error of 26.7 mV in the first LO period from 400 ns after power-down release, against the row's 10 mV. The last CI run with the narrow-diode rails read 30.0 mV. The error fell to 8.2 mV one period later and to 3.0 mV the period after. The same run read the DAC unit current 3.3 % low in that first period (reference_wake, 6.4 % in that CI run). The deck stopped once on a time step too small, 28 ns after release, and ran through at 0.24 ns.

## Cause

A copy of the wake deck under `build/` saved the mixer's rails and bias lines and printed their mean over each LO period after release (pd falls at 1.0 us, the row's window starts at 1.4 us). Each entry is the distance from the final mean, in mV:

| Node | 1.00 us | 1.08 | 1.16 | 1.24 | 1.32 | 1.40 | 1.44 | 1.48 | 1.52 |
|---|---|---|---|---|---|---|---|---|---|
| ib_mix | -440 | -41 | 4.8 | 0.0 | 0.1 | -0.1 | 0.0 | 0.0 | 0.0 |
| vbp | 445 | 454 | 103 | 43 | 15 | -19 | -10 | -4.2 | -1.7 |
| vpla | 683 | 621 | 97 | 13 | 11 | -0.8 | -1.8 | -0.7 | -0.3 |
| vnha | -923 | -923 | -913 | -767 | -490 | -180 | -73 | -27 | -9.1 |
| nsa | -282 | -318 | -303 | -304 | -304 | -164 | -70 | -26 | -8.9 |
| psa | -29 | 106 | 0.9 | 186 | 183 | 55 | 8.3 | 3.2 | 1.2 |
| vsink | -485 | -446 | -411 | 62 | 55 | 52 | 19 | 7.5 | 2.9 |

The mixer's bias current and its PMOS rail are within 15 mV by 1.24 us, and the source mirror's gate line vbp within 45 mV. The NMOS switch rail vnh starts to rise only once vbp is near its level, because its 20 uA comes from a copy of that mirror, and it then charges 4 pF. It is still 339 mV low in the period from 1.36 us and 180 mV low in the row's first period. Until it is up, the NMOS switches conduct poorly, the sink nodes sit 300 mV low, the sources' nodes 180 mV high, and the input common-mode loop holds vsink 55 mV high to make up for it. The mixer's rails therefore take part in the wake-up error, together with the reference, whose DAC unit is also still low in that period.

## Fix

Each NMOS switch rail now holds 2 pF in place of 4 pF, so the same 20 uA brings it up in half the time. An NMOS switch's gate charge, about 50 fC by estimate, moves the rail by about 25 mV at each edge, and the mixer bench (`signoff sim signoff/ottava.toml ehmix --corner C -j 1`) gave the same figures within 0.5 mV of saturation margin and 0.002 in c at tt, ss_cold and ff_hot, with the sinks at tt 10 mV closer to their Vdsat (48 mV) and the NMOS switches 10 mV further from theirs.

In the same copy of the wake deck at ss_cold, vnh was 14 mV low in the period from 1.36 us and 4.8 mV high in the row's first period, the sink nodes followed within 16 mV and 2.6 mV, and vsink within 10.5 mV and 3.9 mV. The deck read a common-mode error of 1.72 mV and a DAC unit error of 0.07 % (3.3 % before), so most of the DAC unit's early error came from the virtual grounds' common mode and not from the reference. It ran through without a repeat in 282 CPU seconds.
