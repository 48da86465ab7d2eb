# Comparator offset bench: DC sweep stops at the trip point

## What failed

With the chopped comparator, `signoff sim signoff/ottava.toml comparator_offset --corner tt -j 2` lost 4 to 7 of its 20 mismatch samples (schematic). ngspice reported "Transient op failed, timestep too small" in the middle of the DC sweep, at the trip point. Node sets for the clock logic and latches, more operating-point iterations and a 1 Tohm shunt on every node each rescued some samples but never all of them, and `itl6` made every sample fail.

## Cause

The trip point is steeper than before. The latch and the chop logic add nodes whose operating point at the trip point the DC solver can't reach from the previous step in some samples.

## Fix

The bench now ramps the LO difference through the trip points in a transient, 30 mV over 3 us, once in each chop state. At 10 uV a ns against a comparator delay of about 2 ns the ramp shifts both trip points by about 0.02 mV in the same direction. All 20 samples run, and the figure is the mean of the two chop states' trip points, which is the offset that reaches the duty cycle. The half difference, the raw static offset, is printed as cmp_static_mv (1.48 mV sigma over 20 samples at tt).
