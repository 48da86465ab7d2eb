# OTA layout: capacitors placed over the resistor array

## What failed

In a trial with 74 rsil bars in the array, `make picture` showed the MIM capacitors over the top 14 bars of the resistor array, which hold the nulling and sense resistors. DRC and LVS passed (`signoff run signoff/ota.toml`), because MIM and rsil share no rule, but the extraction then coupled the capacitor plates to those bars.

## Cause

`layout/ota.py` placed the capacitor row above the higher of the PMOS row and the last bar, and found the last bar with `ORDER.index`. The last entry is a dummy, and `index` returns the first dummy, at the bottom. With the present 46 bars the PMOS row is higher, so the fault does not show.

## Fix

The capacitor row is now placed above `BAR_BOTTOM + PITCH * (len(ORDER) - 1)`, the top bar. The present layout is unchanged by it (271.6 x 87.1 um).
