# Quantizer bench: 570 CPU seconds a corner

## What failed

`signoff sim signoff/ottava.toml quantizer --corner tt` took 575 CPU seconds, against about 150 that the CI budget allows a bench at each corner. It ran three transients at a 0.5 ns step limit: a coarse ramp over 600 mV (3.44 us), fine ramps of 0.5 mV a cycle around each coarse threshold (3.4 us) and the 1 mV decisions (1.02 us).

## Cause

The latches regenerate at every clk edge, so each LO period costs about the same whatever the step limit, and the bench simulated 7.9 us. Most of it went into the coarse ramp, which only located the thresholds for the fine one.

## Fix

The bench reads the ladder's top to bottom voltage at the operating point and ramps 1 mV a cycle across 6 mV around minus that voltage, zero and that voltage, with the DAC toggling in the same run for the code step (1 us). The ladder and the found thresholds differed by 1.2 mV at most over the eight corners. A threshold outside its window leaves its measure undefined and stops the run. The decisions follow in a second run of 0.72 us. The bench now takes 87 to 118 CPU seconds a corner. The figures come from the schematic.

The figures do not move when the step limit is halved: at tt, 1 ns and 0.5 ns gave thresholds of -139.98, 0.124 and 140.23 mV both times, a code step of 215.00 and 215.07 mV, k of 1.5346 and 1.5350, a clk delay of 4.942 and 4.954 ns and a decision time of 0.638 ns. A relative tolerance of 1e-3 stopped on a time step too small, so the bench keeps 1e-4.

Two traps were met on the way. Started from zero current, the reference's code step still rose from 211.0 to 215.1 mV between 0.9 and 1.9 us, so the first run starts it from its wake-up estimate, which reads 215.0 mV at 0.9 us and 215.3 mV at 1.9 us. And while the estimate's hand-over still moved pbias (see reference-wake-handover.md), latch 0 missed its first two 1 mV decisions, so the second run, which needs no DAC, keeps the estimate off.

## Operating point at ss_cold with the extracted OTA

With the extracted OTA in place the bench stopped at ss_cold before its first time point: gmin and source stepping failed and the transient fallback ran into a time step too small, after about 110 CPU seconds. The same deck with the OTA's schematic converged. The extraction holds 45 nodes with no DC path, the rsil bodies of the resistor array and the two dummy poly bars, each tied to ground through 1e15 ohm, and at -40 C the Newton iteration did not find them. With `rshunt=1e12` on every node the operating point converged at once, and the bench read k = 1.442 and a code step of 172.5 mV at ss_cold (`signoff sim signoff/ottava.toml quantizer --corner ss_cold -j 1`, extracted OTA).
