# Quantizer gain: k from 1.02 to 2.18 over the crossed corners

## What failed

In a scratch copy with two crossed corners, the quantizer and code step benches gave a spacing of 93.2 mV against a step of 203.6 mV (k 2.18) at ss, 1.08 V, -40 C with bcs passives, and 187.0 mV against 190.7 mV (k 1.02) at ff, 1.08 V, 85 C with wcs passives. At k 2.18 the loop's 50 mV tone cycled through codes 3, 3, 1, 1. The figures come from the schematic. The project's row had divided a fixed 200 mV step by the measured spacing, so it read 1.40 at ff_hot where the loop had 266 / 143 = 1.86.

## Cause

The thresholds are iref times the ladder's rsil, and the step was a copy of iref times T over C_int, so k went as 1 / (R C). rsil spans 0.68 to 1.35 of typical over the crossed corners and cap_cmim 0.9 to 1.1.

## Fix

The DAC and mixer currents come from a switched-capacitor reference in the bias block. An amplifier holds the mean voltage of two capacitors C_s, which take turns on the two clk phases, at V_R, two units of the ladder's rsil carrying an iref copy. The capacitors draw 4 f_LO C_s V_R, so the step is 16 (C_s / C_int) times iref R and the spacing iref times two ladder units, and k is a ratio of capacitors and of resistors. The quantizer bench now measures the code step and the spacing at the same corner and prints their ratio, which the row judges. Its operating point sets every latch with `.ic`, which converges by dynamic gmin stepping.
