# Extracted OTA: loop decks 70 % slower

## What failed

With the OTA's layout key in place, a 100 mV loop tone at tt took 957 CPU seconds against 571 on the schematic OTA, both run side by side as one-tone copies of the loop bench (`signoff sim CONFIG loop1 --corner tt -j 1`, with and without `--schematic`, from a scratch configuration under build/ that runs `benches/loop.py --tones 100`). The OTA bench took 44 s of analysis at tt against 13 s. The same extraction also read about 4 degrees less phase margin than the schematic at every corner.

## Cause

Magic writes one transistor for every finger of the kit's PCells, so the extracted OTA held 271 PSP instances against 46 in the schematic, and device evaluation sets the loop's run time. Each of them also carries ng=1, and the kit's MOS models divide their fringe capacitance (cfrw) by ng, so a device drawn as 16 fingers got 16 times the fringe capacitance that the same device with ng=16 gets.

## Fix

`layout/merge_fingers.py` joins the fingers that share their nets and length into one device with ng fingers and summed junction areas, drops the dummies (all terminals on vss or vdd) and keeps every capacitor that Magic found. The configurations name its output as the OTA's `extracted` netlist, and signoff checks it against the schematic and Magic's capacitance. The same loop tone then took 570 CPU seconds and the OTA bench 9 to 18 s a corner. On the joined netlist the lowest unity gain is 245.1 MHz (ss_cold_bcs) and the lowest phase margin 63.8 degrees (ff_slow_hot_wcs).
