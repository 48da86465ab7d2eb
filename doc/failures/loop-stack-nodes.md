# Loop decks stopped at stack nodes

## What failed

Loop decks stopped on "timestep too small ... cause unrecorded", a few ns after the LO's rising zero crossing, where clk rises. In the typical loop run of the chopped mixer the 100 mV tone stopped once after 582 CPU seconds and was repeated at a shorter step. At the crossed corner ff_slow_hot_wcs the 50 mV tone stopped at all three step limits, the third time at 37.6 ns, and the bench failed (`signoff sim benches/crossed.toml loop --corner ff_slow_hot_wcs -j 3`, schematic with the extracted OTA). Each stopped deck had cost up to 960 CPU seconds before it stopped.

## Cause

The third deck stopped after 10 CPU seconds, which made it a quick case to study. Writing every node up to the stop showed the largest step at xbm, the node between the two series NMOS of a NAND gate in the mixer's hold-window XOR, falling from 0.44 to 0.03 V in one time point. The mixer's stack nodes (xam, xbm, xhm and the series nodes of the switch-gate drivers) carry only the junctions of the devices on them, a few tenths of a fF, so the Newton iteration had nothing to hold them at the edge.

## Fix

Each stack node gets 1 fF of diffusion and wire estimate to vss. In scratch copies with these capacitors, the deck that had stopped at 37.6 ns, the ff_slow_hot_wcs 100 mV deck that had stopped at 1.918 us, and the typical 100 mV deck that had stopped in the last typical loop run all ran to the end at 0.23, 0.25 and 0.25 ns. The typical 100 mV tone's corrected mean moved from 0.80722 to 0.80728 of full scale. The StrongARM's output stack nodes (qs1, qs2, bs1, bs2) got the same estimate, because bs2 showed as singular in the loop's operating point.

With the stack capacitors in place, xtrtol at 7 in place of 3 was tried again on the typical 100 mV deck: it stopped at 3.035 us after 448 CPU seconds, so xtrtol stays at 3.
On the same deck xtrtol at 5 stopped at 3.115 us after 552 CPU seconds, and reltol at 2e-3 (xtrtol 3) stopped at 0.675 us, so neither was taken.

In the CI run after the stack capacitors, the typical 100 mV deck still stopped, at 6.475 us of its 6.5 us, after 1,352 CPU seconds, and was run again whole. The window's last register edge falls before 6.46 us, so the runner now analyses a stopped deck's record first and keeps it when it already holds the whole window (a copy of the typical record cut at 6.475 us gave the same means as the full one, and one cut at 6.40 us was refused). Only a deck that stops inside its window is repeated.
