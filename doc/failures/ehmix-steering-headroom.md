# Mixer steering devices out of saturation

## What failed

In the first cut the mixer bench's saturation margin (sources and sinks only) was -61.4 mV at ss_cold and -67.1 mV at tt, and the devices sat about 60 mV below saturation at the operating point itself (schematic). The figure now also covers the switches, each against its Vdsat at the operating point, with the switch held to the virtual ground that leaves it the least drain voltage. With that figure the chopped mixer gives, from `signoff sim signoff/ottava.toml ehmix --corner C -j 1` and `signoff sim benches/crossed.toml ehmix --corner C -j 1` (schematic):

| Corner | Sources, mV | Sinks | PMOS switches | NMOS switches |
|---|---|---|---|---|
| tt | 72 | 53 | -14 | 60 |
| ss_cold | 24 | 9 | 27 | 137 |
| ff_hot | 112 | 107 | -24 | -28 |
| ff_slow_hot_wcs | 105 | 94 | -111 | -90 |
| ss_cold_bcs | 16 | 5 | 36 | 129 |
| ss_slow_hot | 58 | 64 | -82 | -21 |
| sf | 72 | 61 | -21 | 79 |
| fs | 62 | 42 | -1 | 32 |

Each entry is the worst over the in-phase sweep from 0 to 125 mV, and the worst is at 125 mV.

## Cause

Two things. The PMOS switch gates fall to the rail vpl and the NMOS gates rise to vnh, and every edge pumps the switch gate charge into these rails, whose narrow diodes are high-impedance. In the first cut one rail served both bridges, and the pumped charge shifted vpl by about 60 mV, which took the sources out of saturation at the operating point. Each bridge now has its own rails, and the diodes are set with the pumping included.

The rails also track the corners badly. The source node sits one switch Vsg above vpl, and vpl one narrow-diode Vsg below vdd. At the fast and hot corners the diode's Vsg falls more than the switch's, so the source node drops, the sources gain 100 mV or more, and the switches lose it. At full scale the edge bump adds 70 to 100 mV on the virtual grounds at tt and 1.5 times that at ff_slow_hot_wcs. A run of the bench's transient with the switch's own Vdsat saved shows the PMOS switch in triode by 42 mV at tt for the 0.2 ns of the bridge edge, while its current is moving to the other side.

## Fix

Wider sources (694.5 um) and PMOS switches (192 um) and the rail diodes set for ss_cold put the row's corner, ss_cold, at +8.7 mV. Three virtual-ground capacitors of 3 pF in place of 2 pF gained only 11 mV on the PMOS switches at tt, and a virtual ground at 0.5 vdd in place of 0.55 vdd moved the shortfall to the NMOS switches (-51 mV at tt). Both were scratch copies under `build/`.

Not fixed: tt, ff_hot and the crossed corners stay below zero. The rails need to track the switches. A rail made of a replica switch, diode-connected at the switch's current density, above a fixed drop of about one source Vdsat, puts the source node that drop below vdd whatever the corner, and its body bias matches the switch's. That drop must not come from rsil alone, whose temperature coefficient moves it by a third between ss_cold and ff_slow_hot_wcs.

## Replica rails

Each rail is now a replica of its switch, diode-connected, above a drop device that shares the replica's gate and runs in triode. The PMOS replica (16 um by 0.13 um) carries 33 of the rail's 40 uA at tt, the rest being the gate charge that the switches pump in, and its drop device has the source's length (11.4 um by 2 um), so the drop is near 0.25 V at tt. The NMOS replica (1.8 um by 0.13 um) carries 19 uA. Its first drop device had the sink's length as well, but it rose by 160 mV from ss_cold to ff_hot against 80 mV for the sink's Vdsat, which left 7.5 mV on the sinks at ss_cold and 7 mV on the NMOS switches at ff_hot. A drop device of 0.15 um by 0.3 um changes far less over the corners. The drop is a MOS device in both rails, so it follows the kit's MOS corner and not the rsil corner.

`signoff sim signoff/ottava.toml ehmix --corner C -j 1` and `signoff sim benches/crossed.toml ehmix --corner C -j 1` then give (schematic, worst over the sweep):

| Corner | Sources, mV | Sinks | PMOS switches | NMOS switches | Row figure |
|---|---|---|---|---|---|
| tt | 52 | 48 | 27 | 66 | 26.8 |
| ss_cold | 15 | 84 | 53 | 72 | 15.3 |
| ff_hot | 81 | 27 | 22 | 39 | 21.9 |
| ff_slow_hot_wcs | 77 | 27 | -73 | -26 | -72.6 |
| ss_cold_bcs | 11 | 80 | 51 | 67 | 11.3 |
| ss_slow_hot | 41 | 59 | -58 | -13 | -58.0 |
| sf | 31 | 72 | 21 | 71 | 21.2 |
| fs | 44 | 20 | 37 | 45 | 19.8 |

Every row comes from the final design, with 2 pF on each NMOS rail (see the wake-up note). The locked corners, sf and fs are met, and so is ss_cold_bcs. The two hot corners at 1.08 V are not. At ff_slow_hot_wcs the PMOS side has 5 mV in all between the source and the switch, against 79 mV at tt, because the virtual grounds' edge bump there is about 1.5 times the typical one, and at ss_slow_hot it has -17 mV. No split of the drop can meet them, since the rails can't make up for the low supply. The rails draw 40 uA more than before (48 uW at 1.2 V).

The mixer's offset fell with the new rails, although the worst drain margins of the sources and sinks at tt fell too (from 72 and 53 mV). Which group carries the change was not run. The mixer bench cut to its RF-off run, in a configuration under `build/` that includes the project's (`signoff sim CONFIG mix0 --corner tt --samples 20 -j 1`), gives i_mean_ua_0 of 0.137 uA sigma, 1.42 mV at the RF port at 96.7 uA/V, against 0.188 uA and 1.94 mV before (schematic). The cut bench is the full bench's first transient.
