# Wake deck: the pointer was not running

## What failed

The logs of the wake deck said "$root/build/rtl/dwa_cosim: Unable to open input file" and "mismatched XSPICE/co-simulator input counts: 5/0". The wake figures had come from a macro whose DAC select lines never moved.

## Cause

The runner of plain decks replaced `$ROOT` in the deck's own text only. The co-simulation's library path sits in `benches/dwa_pointer_cosim.sp`, which the wake deck includes, so it reached ngspice unresolved (and lower-cased).

## Fix

`benches/loop.py` now inlines every `.include $ROOT/...` of a plain deck, resolving `$ROOT` in the included files as well, as the loop decks already did. At ss_cold the wake deck then ran with the pointer in 241 CPU seconds: common-mode error 5.3 mV, power-down current 0.010 uA.
