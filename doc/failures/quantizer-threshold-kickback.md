# Quantizer: thresholds came out wide with the integrator stand-in

## What failed

With the latch gates driven straight from the integrator stand-in (300 ohm and 100 fF a side), the outer thresholds came out at 148 mV at tt against a ladder step of 133 mV.

## Cause

When the latch clock rises, each pair forms its channel, and the charge is drawn from whatever drives its gates. The signal gates dipped by a few millivolts through 300 ohm while the decoupled reference gates hardly moved. The threshold of a latch also moves by roughly 0.5 to 1 mV for each millivolt of common-mode difference between its signal and reference pairs (measured with ideal sources at each corner), so the common-mode part of the dip mattered as much as the differential part.

A preamplifier with fixed tail currents in front of each latch was tried and dropped. At 133 mV of input its weakly inverted pairs were fully steered, and its gain at the threshold fell to 0.4 at ss_cold, so the latch offset would have dominated.

## Fix

Each of the four latch gates now sits behind an equal RC (3 kohm, 100 fF), so the channel charge comes from a local capacitor on both sides. A smaller device with source and drain on clk returns most of that charge as clk rises. The threshold moved by 1 mV when the 300 ohm was replaced by an ideal source, and the ladder common mode at the sampling edge is now within 1 mV of vcm at tt.
