# Pointer flow: 5 CPU minutes for a 3-bit pointer

## What failed

The first complete run of the stock flow on the pointer took 297 CPU seconds of user time (plus 20 of system time) for 59 seconds of wall time, against the project's aim of well under 5 CPU minutes for this block.

## Cause

The flow gives OpenROAD one thread for each core of the machine, and global placement alone used 149 CPU seconds in 23 seconds of wall time. Its timing- and routability-driven passes repeat the placement several times, which buys nothing on a block of about 50 cells with a 40 ns clock.

## Fix

`flow/config.mk` sets NUM_CORES to 1 and turns off the timing- and routability-driven placement, and synthesis maps for area (ABC_AREA). The whole flow with its DRC and timing (`signoff sim signoff/ottava.toml flow --corner tt`) then took 57 CPU seconds of user time and 19 of system time, and 44 and 9 in a later run. The slack figures come from the routed layout with its extracted parasitics.
