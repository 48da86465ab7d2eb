# Loop at ss, 1.08 V, 85 C: no conversion

## What failed

At the crossed corner ss_slow_hot (ss, 1.08 V, 85 C, wcs passives) the loop bench read the same codes for all three tones, a repeating 2, 1, 1, 2 with corrected means of -0.0025, 0.0000 and 0.0000 of full scale at 0, 50 and 100 mV, so slope_ratio 0.0000 and conversion_monotonic 0 (`signoff sim benches/crossed.toml loop --corner ss_slow_hot -j 3`, extracted OTA, schematic elsewhere, mixer and OTA of commit e962687). The mixer bench at the same corner still converted (mix_slope_ratio 0.929, `signoff sim benches/crossed.toml ehmix --corner ss_slow_hot -j 1`).

## Cause

An 8-cycle copy of the 100 mV deck that saved the mixer's nodes showed the virtual grounds at 0.87 V against vicm 0.58 V, with vsink at 0.57 V and not moving. The switched-capacitor reference gives the mixer's sources about 1.36 times their typical current at this corner, as it gives the DAC (quantizer-gain-slow-hot.md), and the OTA's input common-mode loop ran out of range before the sinks matched them. The mixer's source node then sat at 0.90 V, 0.18 V below the supply and only 30 mV above the virtual grounds, so the PMOS switches had no drain voltage left to steer with, while both comparators still toggled from rail to rail. The mixer bench takes its 10 uA bias from an ideal bench source, so its sources stay at their typical current and it does not show this.

## Fix

The input common-mode loop needs the range to carry the sinks at 0.5 to 1.6 times their typical current at every corner. See ota-input-cm-range.md for the change and its figures.
