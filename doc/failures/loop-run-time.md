# Loop deck: 15 CPU minutes a tone

## What failed

The first typical loop deck (100 mV tone, 32 + 128 cycles, step limit 0.2 ns, gear, reltol 1e-4) took 902 CPU seconds, against an aim of 3 minutes a tone.

## Cause

Two things add up. ngspice cuts the truncation tolerance trtol from 7 to 1 as soon as a deck holds an XSPICE device, and the co-simulation bridges are such devices: on the first 100 ns of the loop, one idle adc_bridge alone raised the time points from 790 to 1318 and the analysis time from 12.9 to 21.4 s. The rest is the device count: about 320 PSP transistors, whose evaluation took 4 to 5 ms for each Newton iteration.

## Fix

The loop decks set `xtrtol` to 3, use the default reltol of 1e-3, KLU and a step limit of 0.25 ns. A tone then takes about 12 to 13 CPU minutes, which still misses the aim. The three tones run side by side, one ngspice process each, so a loop bench takes the wall time of one tone. Fewer transistors in the clock and latch paths are the remaining lever.

## Later runs

The first full `signoff run` in CI timed out the leak, one offset sample and the ss_cold wake deck (20 and 30 minutes with about 35 loop decks on 8 cores). On a 460 ns piece of the typical 100 mV deck, 88 % of the time was device loading (3.5 ms a Newton iteration, 1525 equations, 3.6 iterations a time point) and the 0.25 ns step limit set 160 of the 272 time points a period; the rest sat within 1 ns of the two clock edges. A step limit of 1 ns cut the iterations by 13 %, abstol 1e-10 with vntol 1e-5 by 4 %, and a chgtol of 3e-14 or 1e-13 stopped the full deck with a time step too small. None was taken. What was taken: the decks start from their operating point with the latches set, which saves minutes of operating-point search at ss_cold, and the offset figure, a corrected mean for which the specification names no window, uses 8 + 48 cycles. The conversion and leak means keep the specification's 32 settling cycles and 128 codes. A tone of 8 + 128 cycles took 740 to 820 CPU seconds with 11 processes on 8 cores, an offset sample 290 to 360; a tone of 32 + 128 cycles took 765 to 949 CPU seconds in the second full run in CI. The configuration doubles every bench's time-out (patience = 2).

## Chopped mixer and switched-capacitor reference

With the chopped comparators, their clock and hold logic, and the switched-capacitor reference in the macro, the typical 50 mV tone of 32 + 128 cycles took 1,103 CPU seconds (`signoff sim signoff/ottava.toml loop --corner tt -j 3`, extracted OTA), and the 100 mV tone stopped on a time step too small after 582 CPU seconds before its repeat ran through. A 12-cycle copy of the 0 mV deck, run with `rusage all`, needed 23,420 Newton iterations, 4,448 accepted and 1,536 rejected time points, against 15,217, 3,238 and 846 for the same window of the first cut, and each iteration loaded about twice the devices. A step limit of 0.5 or 1 ns, abstol 1e-10 with vntol 1e-5, or both changed the iterations by under 3 %; xtrtol at 5 and reltol at 2e-3 stopped with a time step too small; xtrtol at 7 saved 21 % of the iterations on that window but had stopped full decks before (loop-timestep.md), so it was not taken. The short windows of the 0 mV point, the leak and the offset fell from 4 + 16 to 4 + 8 cycles: on the typical 0 mV run the corrected mean over 8 codes differed from the one over 16 by 0.001 mV at the RF port.

## Trapezoidal integration

On an 8-cycle copy of the typical 0 mV deck (extracted OTA), trapezoidal integration in place of gear cut the CPU time from 61.8 to 46.9 s and the Newton iterations from 15,270 to 11,909, and the integrator outputs agreed within 0.6 mV at every register edge. The full typical loop bench with `--method trap` then stopped with a time step too small three times in its first two minutes (the 100 mV tone after 20 and 29 CPU seconds, the 50 mV tone after 104), so gear stays. A step limit of 0.5 ns gave no gain on the same copy (62.4 s), and neither did the OTA's 44 rsil bars replaced by linear resistors in a scratch copy (61.2 s): device loading of the PSP transistors is 87 % of the time.

## Offset window

A window of 2 + 6 cycles in place of 4 + 8 cut an offset sample from about 105 to 80 CPU seconds, but on the same three mismatch samples at tt it moved each sample's offset by 0.8 to 1.1 mV (-2.33, -2.24 and +0.50 mV against -3.15, -3.37 and -0.37 mV; `signoff sim ... --samples 3` of the offset bench with `--window 2 6` from a scratch configuration under `build/`, and of the offset bench itself). The first cycles after the operating point are not settled, so the offset keeps 4 + 8.

## CPU budget of the whole run

`.ci/run` on a clean clone of commit 3a5456a (8 cores) took 15,245 CPU seconds against the project's limit of 12,000, which stays unmet. The benches that print their time took 14,013 of it: the loop benches 9,663 (tones of 32 + 128 cycles took 1,244 to 1,441 CPU seconds, and the typical 100 mV deck stopped at 6.475 us of 6.5 us after 1,352 seconds and ran again), the offset bench 2,464 (105 to 146 a sample), the wake decks 1,076, the quantizer bench 454 and the leak bench 356. The macro costs 7 to 9 CPU seconds an LO period with all benches sharing the cores. The 32 + 128 cycles of the 50 and 100 mV tones at three corners alone take about 7,000, so the limit needs a macro that is cheaper to simulate, which means fewer transistors and edges in the mixer's clock and hold logic, the reference and the latches. Since that run the runner keeps a stopped deck whose record already holds its window, which would have saved the 1,352 seconds.

## Looser truncation with the present design

On a 7.5-cycle copy of the typical 0 mV deck (schematic OTA, `rusage all`), the Newton iterations and analysis time were 14,535 and 55.7 s at gear with xtrtol 3, 13,578 and 53.1 s with a step limit of 1 ns, 12,733 and 49.2 s at xtrtol 5, 11,326 and 46.3 s at xtrtol 7, and 7,475 and 36.6 s with trapezoidal integration at xtrtol 7. itl4 at 5 or 30 changed nothing. The two cheapest settings were then run on the whole typical loop bench with the extracted OTA (`signoff sim` of a scratch configuration under `build/`, `--method trap --xtrtol 5` and `--method trap --xtrtol 7`). Every tone stopped on a time step too small within its first 3 us, at 58 to 176 CPU seconds, each time where clk rises. A stopped deck, written whole, showed clk jumping from 0.04 to 0.43 V in one 0.24 ns step and the bridge drivers' series nodes (gpa1m, gpb2m) sitting 0.18 V above vdd on coupling. With 3 fF in place of 1 fF on those eight series nodes, that deck and a gear deck at xtrtol 7 that had stopped at 1.235 us both ran through, but the whole typical bench at gear and xtrtol 7 then stopped three times in its 50 mV tone (at 115, 515 and 795 ns, again where clk rises) and failed. Neither setting was taken, and the 3 fF was withdrawn. The time step across the clk edge, not one node, is what fails, so the per-cycle cost stays about 8 CPU seconds.

## CPU budget with the model, logic and flow

`.ci/run` on a clean clone of commit 389979e, the design without the model, logic and flow benches, took 12,981 CPU seconds while other simulations shared the 8 cores (load about 14); its typical tones of 32 + 128 cycles took 1,190 to 1,270 CPU seconds. The clean-clone run of commit c63c45c, with the model, logic and flow benches and their faults added, took 10,409 CPU seconds with fewer other simulations on the machine (load about 12): the loop benches 5,534, with tones of 835 to 898 CPU seconds (5.2 to 5.6 a cycle), the offset bench 1,616, the wake decks 743, the model bench 512 and the quantizer bench 340. The loop decks of the two runs differ only by a capacitor on the pointer's supply, which no device of those decks loads, so the CPU time of a deck moves by about a quarter with the load on the machine, and the budget is met only in the quieter run.
