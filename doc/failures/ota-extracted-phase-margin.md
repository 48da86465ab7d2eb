# OTA: phase margin lost to the first-stage wiring

## What failed

The first extracted OTA met every row at the locked corners, but `signoff sim benches/crossed.toml ota --corner ff_slow_hot_wcs -j 2` gave a phase margin of 54.9 degrees (limit 55) and 252.6 MHz, against 59.2 degrees and 267.7 MHz on the schematic. At ss_slow_hot the margin fell from 61.9 to 57.1 degrees.

## Cause

The first-stage outputs firstp and firstn carried 35 and 40 fF of wiring, about as much as the devices on those nodes. Their tracks ran side by side over 80 um of channel, which coupled them by 10.8 fF, and firstn ran beside outp with 10.7 fF. A differential signal doubles the first coupling, and the second feeds the opposite output back into the first stage. The extra capacitance lowers the pole of the nulling resistor and the first-stage node.

## Fix

The channel now keeps an empty track on each side of firstp and firstn and puts quiet bias lines between them and the outputs, and the nulling resistors sit at the top of the resistor array, next to the channel. That brought the wiring to 30 and 27 fF and the margin at ff_slow_hot_wcs to 57.5 degrees. The driver was then narrowed from 84 to 64 um (less gate on the node) and the sinks raised from 20 to 22 units, which gave 59.4 degrees and 269.1 MHz at ff_slow_hot_wcs on the extracted OTA, and a lowest unity gain of 239.4 MHz (ss_cold_bcs). The OTA current at tt is 701 uA.

The figures above come from Magic's netlist with one device for each finger, which reads about 4 degrees low (see the note on the extracted OTA's run time). With the fingers joined, ff_slow_hot_wcs shows 63.8 degrees and 283.1 MHz.
