# OTA: unity gain short of margin at the hot corners

## What failed

The first OTA sizing met the specification's 200 MHz at the locked corners, but with too little room for extraction. `signoff sim signoff/ottava.toml ota --corner ff_hot -j 2` gave 212.4 MHz, and the same bench at the crossed corners (`signoff sim benches/crossed.toml ota --corner NAME -j 2`) gave 209.4 MHz at ff_slow_hot_wcs and 194.8 MHz at ss_slow_hot, below the limit. The figures come from the schematic.

## Cause

The crossing sits above the output pole (about 225 uA into 3.3 pF of integrator load puts it near 160 MHz), so the unity-gain frequency is set by the left-half-plane zero of the nulling resistor and by gm1 times (gm2 R - 1), not by gm1 over the Miller capacitor. A smaller Miller capacitor therefore bought nothing, while the rsil spread (0.68 to 1.35 of typical over the crossed corners) moved the crossing by about 15 %. The input pair at 40 uA a side and L 0.5u ran at a gm/Id of 18 and lost a sixth of its gm at 85 C.

## Fix

The input pair is now 48u/0.25u at 45 uA a side (gm/Id near 24 at tt, same gate area), the Miller capacitors are 1.1 pF and the nulling resistors 2.8 kohm. With the rsil split into 102.5 um bars, the schematic gave a lowest unity gain of 251 MHz (ss_cold_bcs) and a lowest phase margin of 59.2 degrees (ff_slow_hot_wcs). The OTA current at tt went from 646 to 656 uA.
