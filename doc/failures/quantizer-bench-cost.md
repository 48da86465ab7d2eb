# Quantizer bench: 570 CPU seconds a corner

## What failed

`signoff sim signoff/ottava.toml quantizer --corner tt` took 575 CPU seconds, against about 150 that the CI budget allows a bench at each corner. It ran three transients at a 0.5 ns step limit: a coarse ramp over 600 mV (3.44 us), fine ramps of 0.5 mV a cycle around each coarse threshold (3.4 us) and the 1 mV decisions (1.02 us).

## Cause

The latches regenerate at every clk edge, so each LO period costs about the same whatever the step limit, and the bench simulated 7.9 us. Most of it went into the coarse ramp, which only located the thresholds for the fine one.

## Fix

The bench reads the ladder's top to bottom voltage at the operating point and ramps 1 mV a cycle across 8 mV around minus that voltage, zero and that voltage, with the DAC toggling in the same run for the code step (1.26 us). A threshold outside its window leaves its measure undefined and stops the run. The decisions follow in a second run of 0.72 us. The figures do not move when the step limit is halved: at tt, 1 ns and 0.5 ns gave the same thresholds (-139.98, 0.124 and 140.23 mV), code step (221.4 mV), k (1.580) and decision time (0.638 ns), and a clk delay of 4.958 and 4.936 ns. A relative tolerance of 1e-3 stopped on a time step too small, so the bench keeps 1e-4. The bench now takes 159 CPU seconds at tt. The figures come from the schematic.

With the reference started from its wake-up estimate, the first decisions came while the estimate handed over, before that hand-over was made smooth (see reference-wake-handover.md), and read no flip at 165 and 205 ns. The bench now starts the reference with the estimate off, so nothing hands over during a run.
