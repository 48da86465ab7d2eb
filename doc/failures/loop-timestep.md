# Loop deck: time step too small at the latch edge

## What failed

With `xtrtol` at 7, several loop runs stopped with "Timestep too small ... cause unrecorded" and a step near 1e-22 s, at 0.5, 0.25 and 0.125 ns step limits. Every stop fell about 5.2 ns after an LO rising zero crossing, where clk rises and the latches regenerate.

## Cause

At a trtol of 7 the step across the latch edge is long enough that the Newton iteration fails and the step is cut below its floor. Moving the bridges' delays, dropping the DAC bridge's ramps, changing the Verilog time precision and running the pointer on Verilator in place of Icarus all stopped at the same instant, so the co-simulation was not the cause.

## Fix

`xtrtol` is 3 in the loop and wake decks. The deck that had stopped at 2.365 us then ran to the end at both 3 and 1, and the two gave the same mean code (+0.7604 at a 0.125 ns step).
