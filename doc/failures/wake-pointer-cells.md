# Wake deck: the pointer's cells doubled its run time

## What failed

The wake deck first carried the routed pointer (60 cells, 406 transistors of the kit's standard cells, from `make flow`) on the logic rail beside the co-simulated pointer, its inputs tied low, for the whole run. `signoff sim signoff/ottava.toml wake --corner ff_hot -j 1` then took 635.6 CPU seconds against 342.3 without the cells, where the project allows about 60 more. It read a power-down current of 0.6028 uA against 0.5979, with 5.0 nA into the cells and the logic rail at 5.5 mV.

## Cause

The cells never switched, but ngspice loads every transistor at every Newton iteration, and the 406 transistors more than doubled the macro's count. The awake part of the deck, with its 0.25 ns step limit and the co-simulation's edges, carried them for no figure.

## Fix

The co-simulation file now leaves its bridges out when the parameter pointer_cells is 1, and the deck puts the routed cells on the macro's own clk_b, pdb, q, sel and vdd_dig nets in that case only. After its figures, the deck sets the parameter, resets and runs power-down alone for 200 ns from the operating point, averaging its last two LO periods. In a first run with both pointers, that window read 0.6025 uA against 0.6028 uA over the deck's 650 ns window. The figures come from the schematic with the extracted OTA.
