# Pointer flow: density items in the block's DRC

## What failed

KLayout's DRC of the routed pointer (the platform's `sg13g2_minimal.lydrc` on `6_final.gds`, run through the flow's `make drc`) reported 14 items. Every one covered the whole block outline: Activ, GatPoly, Metal1 to Metal5 and TopMetal2 density (AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM2.c/d).

## Cause

The density rules hold for the whole chip and for its 800 um windows. An 84 um block alone can't meet them, and the flow's metal fill adds no Activ or GatPoly fill.

## Fix

The flow bench runs the deck with its own switch `densityRules=false`, so it counts every width, spacing, enclosure and antenna rule and leaves density to the assembled chip, where the fill is placed. That run reported no item. The figures come from the routed layout.
