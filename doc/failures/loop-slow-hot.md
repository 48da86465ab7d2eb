# Loop at ss, 1.08 V, 85 C: no conversion

## What failed

At the crossed corner ss_slow_hot (ss, 1.08 V, 85 C, wcs passives) the loop bench read the same codes for all three tones, a repeating 2, 1, 1, 2 with corrected means of -0.0025, 0.0000 and 0.0000 of full scale at 0, 50 and 100 mV, so slope_ratio 0.0000 and conversion_monotonic 0 (`signoff sim benches/crossed.toml loop --corner ss_slow_hot -j 3`, extracted OTA, schematic elsewhere, mixer and OTA of commit e962687). The mixer bench at the same corner still converted (mix_slope_ratio 0.929, `signoff sim benches/crossed.toml ehmix --corner ss_slow_hot -j 1`).

## Cause

An 8-cycle copy of the 100 mV deck that saved the mixer's nodes showed the virtual grounds at 0.87 V against vicm 0.58 V, with vsink at 0.57 V and not moving. The switched-capacitor reference gives the mixer's sources about 1.36 times their typical current at this corner, as it gives the DAC (quantizer-gain-slow-hot.md), and the OTA's input common-mode loop ran out of range before the sinks matched them. The mixer's source node then sat at 0.90 V, 0.18 V below the supply and only 30 mV above the virtual grounds, so the PMOS switches had no drain voltage left to steer with, while both comparators still toggled from rail to rail. The mixer bench takes its 10 uA bias from an ideal bench source, so its sources stay at their typical current and it does not show this.

## Fix

Partly fixed. The input common-mode loop's tails now follow the reference (ota-gain-low-supply-hot.md), so the sinks follow the sources and the virtual grounds stay near vicm. On commit d51b87a, `signoff sim benches/crossed.toml loop --corner ss_slow_hot -j 2` converted and was monotonic, with raw means of 0.000, 0.078 and 0.172 of full scale at 0, 50 and 100 mV, a slope ratio of 0.234 (0.84 to 1.14) and 13 code jumps, the same fifth of the design slope as with the boosted loop below. The mixer's PMOS side is the remaining limit, and the row stays open in `signoff/pending`.

With the boosted loop of that note in the OTA (extracted), `signoff sim benches/crossed.toml loop --corner ss_slow_hot -j 2` converted and was monotonic, but with a fifth of the design slope. The corrected means were 0.0004, 0.0852 and 0.1710 of full scale at 0, 50 and 100 mV, so slope_ratio 0.2214 (0.84 to 1.14) and compression 0.0027. The code step was 227 to 231 mV, and the deck counted 9 code jumps (at most 0). Loop delay was 21.1 ns and power 2.95 mW. The three tones took 71, 810 and 802 CPU seconds. The loop deck did not write the mixer's nodes, so the cause of the low slope is not confirmed. At this corner the reference gives the mixer 14.86 uA against its typical 10 uA, and the mixer bench, fed from an ideal 10 uA, reads a steering saturation margin of -57.9 mV there already. A copy of the mixer bench under `build/` that fed the mixer 14.86 uA at ss_slow_hot, with the boosted loop, read a saturation margin of -300 mV, with the sources 186 mV and the PMOS switches 300 mV short of their Vdsat. Its mean output current jumped from 5.75 to 44.5 uA between the 50 and 75 mV steps, so that copy no longer converted either. At 1.08 V and 85 C the mixer's PMOS side appears unable to carry the current that the reference gives it. The virtual grounds' level was not written in that copy.
