# DAC: code step over 240 mV at ff_hot, k under 1.2 at ss_slow_hot

## What failed

With the unit sources twice as wide (see dac-unit-headroom.md), `signoff sim signoff/ottava.toml quantizer --corner ff_hot` read a code step of 248.4 mV (project row code_step, 160 to 240 mV), and `signoff sim benches/crossed.toml quantizer --corner ss_slow_hot` read k = 1.150 (row quantizer_gain, 1.2 to 1.8). The other corners read k from 1.341 (ff_slow_hot_wcs) to 1.688 (ff_hot). The figures come from the schematic.

## Cause

The unit current is 0.4 of the DAC's input only when the NMOS copy XMR sees the drain voltage of its diode XMD. It sees pref instead, which sat 0.18 V above ibias at tt, about 0.4 V above at ff_hot and 0.1 V below at ss_slow_hot. Both ran at 4/2 um in weak inversion, where the kit's devices change their current by about 30 % a volt of drain, so the unit read 1.046, 1.109 and 0.952 of 0.4 times its input at those corners (DC sweep of the DAC alone with its input from an ideal source and the unit's drain at 0.65 V). At ss_slow_hot the reference delivers 1.36 times its typical current, the integrator's input common-mode loop cannot raise vsink far enough for the sinks, and the quantizer bench's virtual grounds sat at 0.82 V against vicm at 0.58 V, which pushed the unit sources into triode (0.868 of 0.4 times the input).

## Fix

XMD and XMR are 4/8 um, in strong inversion, and the PMOS diode and the unit sources are four times their first width (24 um and 9.6 um of 0.6 um fingers). In the same sweep the unit reads between 0.979 (ss_slow_hot) and 1.046 (ff_hot) of 0.4 times its input at 0.65 V, and 0.962 at ss_slow_hot with the drain at 0.82 V. The input node rises to 0.55 V at tt and 0.68 V at ss_slow_hot, which still leaves the bias block's copy 0.13 V of headroom there.

The quantizer bench then read a code step of 215.0, 179.2 and 235.7 mV and k of 1.535, 1.498 and 1.603 at tt, ss_cold and ff_hot, and k from 1.182 (ss_slow_hot, see quantizer-gain-slow-hot.md) to 1.580 (ss_cold_bcs) at the crossed corners.
