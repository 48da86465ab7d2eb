# Mixer offset by device group

## What failed

The first cut's mixer gave a mean current with RF off of 0.662 uA sigma over 20 samples in the mixer bench at tt (schematic), 6.4 mV at the RF port at that bench's conversion gain of 104 uA/V. The loop's offset row, 3 mV sigma, was missed by a factor of three.

## Cause

The mixer bench was cut down to its RF-off run and run with mismatch on one device group at a time, by `mm_ok=0` on every other device in a copy under `build/` (the copies are not kept). Each line is

    signoff sim CONFIG mix0_GROUP --corner tt -j 2 --samples 20

on a configuration in `build/` that includes `signoff/ottava.toml`. The mV column divides by the conversion gain of the design under test.

| Group | First cut, uA | mV | Chopped design, uA | mV |
|---|---|---|---|---|
| every device | 0.662 | 6.37 | 0.261 | 2.26 |
| comparator preamp | 0.247 | 2.38 | | |
| comparator second stage and output inverters | 0.775 | 7.45 | | |
| output chopper and hold latch | | | 0.155 | 1.34 |
| bridge drivers and switch rails | 0.137 | 1.32 | 0.094 | 0.81 |
| steering switches | 0.151 | 1.45 | 0.148 | 1.28 |
| sources, sinks and their mirror | 0.001 | 0.01 | 0.001 | 0.01 |
| summing resistors | 0.003 | 0.03 | | |
| OTA and integrator | 0.014 | 0.14 | | |

The chopped column is the first chopped version (conversion gain 115.6 uA/V). An empty cell was not run. The group sigmas do not add exactly to the total, because each copy draws its own random sequence.

The steering switches do not act through timing. In a 20-sample run with only the switches mismatched, the mean current followed the difference of the source and sink node voltages between the two bridge states to within 0.003 uA (0.038 uA per mV on the PMOS side, 0.029 uA per mV on the NMOS side). A switch's threshold mismatch moves its bridge's source or sink node, and the source or sink, close to the edge of saturation, changes its current by its output conductance. The chop can't remove this, and it is reduced only by more drain voltage on the sources and sinks or by larger switches.

The output chopper and hold latch sit outside the chop. Most of their share came from the input chopper's on-resistance driving the pair's gates: the two crossings of a period pass through different gates, and at a few hundred ohm into the first pair's gate capacitance their mismatch moved the edges by several ps.

## Fix

Both comparators are chopped on clk, with the output held in a latch across each chop edge, which removes the preamp, the second stage and the output inverters from the offset. The input pair went from 480 um2 to 8.4 um2 a side, the input chopper's PMOS half is 16 um wide, and the output chopper and latch are one wide stage. `signoff sim signoff/ottava.toml ehmix --corner tt -j 1 --samples 20` now gives i_mean_ua_0 of 0.188 uA sigma, 1.94 mV at the RF port at that bench's conversion gain of 96.9 uA/V (12.11 uA at 125 mV), against the specification's 3 mV (schematic). The switches are now the largest share, and the next step is more drain voltage on the sources and sinks.
