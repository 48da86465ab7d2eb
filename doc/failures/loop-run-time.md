# Loop deck: 15 CPU minutes a tone

## What failed

The first typical loop deck (100 mV tone, 32 + 128 cycles, step limit 0.2 ns, gear, reltol 1e-4) took 902 CPU seconds, against an aim of 3 minutes a tone.

## Cause

Two things add up. ngspice cuts the truncation tolerance trtol from 7 to 1 as soon as a deck holds an XSPICE device, and the co-simulation bridges are such devices: on the first 100 ns of the loop, one idle adc_bridge alone raised the time points from 790 to 1318 and the analysis time from 12.9 to 21.4 s. The rest is the device count: about 320 PSP transistors, whose evaluation took 4 to 5 ms for each Newton iteration.

## Fix

The loop decks set `xtrtol` to 3, use the default reltol of 1e-3, KLU and a step limit of 0.25 ns. A tone then takes about 12 to 13 CPU minutes, which still misses the aim. The three tones run side by side, one ngspice process each, so a loop bench takes the wall time of one tone. Fewer transistors in the clock and latch paths are the remaining lever.
