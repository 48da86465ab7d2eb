# Comparator benches: 1,400 CPU seconds for 40 samples

## What failed

The whole CI run took 16,186 CPU seconds against the limit of 12,000, and the two comparator rows alone took about 650 and 780 of them for their 20 mismatch samples at tt. Measured on this machine with `signoff sim signoff/ottava.toml comparator_offset --corner tt --samples 20 -j 2 --out build/sim_cmpoff` and the same command for comparator_dynamic, under `/usr/bin/time`, they took 523 and 648 CPU seconds (schematic).

## Cause

The offset bench ran two transients of 3.1 us, one for each chop state, with a ramp of 10 uV a ns at 1 ns steps. Each run also paid for an operating point that failed gmin and source stepping and fell back to ngspice's transient start, about 5 CPU seconds a run. The ramp was slow so that the comparator's lag would stay small, yet the lag still read as the whole of the residual offset: the sample means of cmp_offset_mv were 0.12 mV at 10 uV a ns and 0.38 mV at 40 uV a ns, with the same spread.

The dynamic bench ran 130 ns at 0.05 ns steps twice, chopped and with clk held. Coarser settings move the high times: against 0.05 ns steps, a run at 0.1 ns moved them by at most 0.3 ps, while 0.2 ns steps or reltol 1e-3 moved them by up to 0.9 ps (0.15 mV at the RF port), which the row (0.69 mV sigma against 0.8) can't absorb. The time step did not set the offset bench's cost: 1, 2.5 and 5 ns steps gave the same run time, because the accepted points follow the deck's own events.

## Fix

The offset bench now runs once. The LO ramps up and back down at 80 uV a ns with clk low, then again with clk high, and the trip point of each chop state is the mean of the rising and falling ramps, which removes the lag. The run starts from a wide LO difference of the positive sign, where the operating point converges in most samples without the fallback. The dynamic bench runs its chopped case at 0.1 ns steps to 116 ns (reltol 1e-4) and its unchopped case, a figure with 19 mV of spread that no row reads, at 0.2 ns steps and reltol 1e-3.

| Bench | CPU s before | after | Row figure before | after |
|---|---|---|---|---|
| comparator_offset | 523 | 333 | 0.00236 mV sigma (mean 0.12) | 0.00122 mV sigma (mean 0.001) |
| comparator_dynamic | 648 | 382 | 0.6946 mV sigma | 0.6943 mV sigma |

With the mixer's replica rails in place (see the steering headroom note) the same commands gave 278 CPU seconds and 0.00121 mV sigma for the offset bench, and 339 CPU seconds and 0.690 mV sigma for the dynamic bench. The offset bench's 333 and 278 CPU seconds differ by the load of the other work on this machine, since neither change touched its run.

Both still miss the aim of about 150 CPU seconds each. In the offset bench the transient itself takes 7 to 9 CPU seconds a sample, about 2,400 time points and 7,300 Newton iterations at 1.1 ms each. In the dynamic bench the chopped run takes 10 to 12. A measure that does not run leaves 1e9 behind in both benches, so it can never read as a figure that passes.
