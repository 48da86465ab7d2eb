# Pointer: no reset at the start of a loop deck

## What failed

The first typical loop with a 100 mV tone read a mean of +0.92 of full scale, although the mixer and DAC currents measured in the same run balance near +0.77. Every cycle with code 2 drove the DAC with all three units off.

## Cause

A loop deck holds pd low from the start, so the pointer's reset comes from the co-simulation wrapper. The wrapper started its reset signal at 0, and Icarus gives no falling edge for a variable that starts at 0, so the asynchronous reset never ran and the pointer register stayed unknown. Code 3 still gave 111 because every rotation of 111 is 111, while every other code gave an unknown select that the bridge turned into 0.

## Fix

The wrapper's reset starts at 1, falls at 0.1 ns and rises again at 1 ns, so the register sees a falling edge. A testbench of the wrapper alone then gave the expected selects for the codes 3, 2, 3, 1, 2 (111, 011, 111, 100, 011). The self-checking logic bench with a reset test, which would have caught this, is not built yet.
