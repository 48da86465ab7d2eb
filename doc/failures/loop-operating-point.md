# Loop deck: no operating point at ss_cold

## What failed

In the first full `signoff run`, the ss_cold loop deck with the 100 mV tone and the ss_cold leak deck stopped before their first time point with "doAnalyses: Too many iterations without convergence". Gmin and source stepping failed, ngspice's transient fallback converged, and the event-driven iteration of the co-simulated pointer asked for the operating point again until it gave up. A 3 ns run of the same deck spent 3.5 CPU minutes there.

## Cause

The decks started the LO at its zero crossing, so the LO squarer and both mixer comparators sat balanced at t = 0, and the three StrongARM latches and their set-reset latches were free. Each latch is bistable in the operating point, and with 0 V between its inputs the middle latch has no preferred side.

## Fix

The LO now starts at its peak (the RF and the leak keep their phase to the LO), and the loop decks set each latch and its set-reset latch to count 2 with `.ic`. The same ss_cold deck then found its operating point by dynamic gmin stepping within 6 CPU seconds, and the typical 100 mV runs gave their first code 2 within 3 cycles, where they had needed 18 before.

## Chopped mixer and switched-capacitor reference

Once the chopped mixer and the switched-capacitor reference met on one branch, the typical loop bench (`signoff sim signoff/ottava.toml loop --corner tt -j 3`, extracted OTA) stopped its 0 mV and 100 mV decks at their first time point three times each: gmin and source stepping failed and the transient fallback ended with a time step too small, while the 50 mV deck converged. The comparators' hold latches are bistable in the operating point, like the quantizer's, and the reference's nodes were held by `.ic` at their settled values, which left the solver a hard start. A copy of the 0 mV deck that also set both hold latches and the comparator outputs as the LO's positive peak sets them (A high, B low) found its operating point, and the loop decks now carry those two `.ic` lines.
