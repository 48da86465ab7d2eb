# Wake-up at ss_cold: virtual grounds at 1.07 V after release

## What failed

`signoff sim signoff/ottava.toml wake --corner ss_cold -j 1` read a common-mode error of 30.0 mV (row at most 10) and a unit error of 6.37 % (row at most 1), measured from 400 ns after pd release at 1.0 us, with the extracted OTA.

## Cause

A copy of the wake deck under build/ that also wrote vgp, vgn and vsink showed two stages. From 1.05 to 1.2 us the virtual grounds sit near 0.2 V, below the input pair's threshold, the first stage has no pull-down, and the OTA outputs fall to about 0 V, pulling the virtual grounds further down through the integrating capacitors. From 1.24 to 1.38 us the virtual grounds then sit at 1.07 V while vsink is at the top of its range (0.58 V, twice the typical sink current) and the DAC unit sources are pushed into triode. They fall back only after 1.38 us and settle near 1.48 us.

## Fix

Not fixed. A start-up pair in the schematic OTA (two NMOS of 8u/0.25u with their gates on vcm, from the tail into the cascode sources) gave the first stage a pull-down while the virtual grounds are low. The outputs then stayed near 0.45 V and the virtual grounds between 0.3 and 0.44 V until the mixer's sources came on, but the run to 1.07 V from 1.24 us remained, and the wake deck read 33.4 mV and 6.71 % at ss_cold (1.5 mV and 0.18 % at tt). The run to 1.07 V happens while the sinks are already at the top of the loop's range, so it is set by the currents that the mixer delivers during its start-up. The mixer's nodes were not written in these runs.
