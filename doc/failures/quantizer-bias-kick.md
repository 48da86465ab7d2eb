# Quantizer: delay stages disturbed the threshold ladder

## What failed

The ladder voltage moved from 133 mV to 141 mV in the few nanoseconds before each sampling edge at tt.

## Cause

The starved delay stages took their gates from the same ibias and pbias lines as the ladder. At every edge the current source of a starved stage went from triode into saturation and coupled its drain step into the shared gate line, which changed the ladder current just before the latches sampled.

## Fix

The delay stages now take their gates from their own PMOS and NMOS diodes (pstarve and nstarve) with decoupling, and ibias has its own decoupling capacitor. The ladder voltage at the sampling edge is then within 0.3 mV of its DC value.
