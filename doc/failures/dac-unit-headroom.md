# DAC: unit source at the edge of saturation at ss_cold

## What failed

After the reference's wake-up was fixed, `signoff sim signoff/ottava.toml wake --corner ss_cold` still read a unit current 1.13 % from final in the first LO period after 400 ns (row reference_wake, at most 1 %), while the virtual grounds came down from 0.79 V to their final 0.65 V. The figures come from the schematic.

## Cause

A DC sweep of one unit in a scratch deck at ss_cold (1.078 V, 10 uA into ibias, the unit's drain swept from 0.5 to 0.95 V) showed the source already on its knee at the virtual grounds' final level: the current fell 0.4 % from 0.65 to 0.70 V and 1.3 % at 0.75 V. The narrow PMOS diode (3 um of 0.6 um fingers at 10 uA) set a gate-source voltage of 0.75 V, which left the 1.2 um unit source about 0.16 V above its saturation voltage. The same narrow diode put pref 0.11 V below ibias, so the NMOS copy into it ran at a lower drain voltage than its diode and the unit read 3.76 uA for 4 uA.

## Fix

The diode and the unit sources were made twice as wide, with the same 0.6 um fingers and the same 0.4 ratio. In the same sweep the unit fell 0.3 % at 0.70 V and 0.7 % at 0.75 V, and read 3.91 uA at ss_cold for 10 uA in, and the wake deck read 0.54 % at ss_cold. That width moved the code step over its row at ff_hot, and the final sizing is in dac-turn-corners.md.
