# Quantizer gain: k under 1.2 at ss, 1.08 V, 85 C with wcs passives

## What failed

`signoff sim benches/crossed.toml quantizer --corner ss_slow_hot` read k = 1.150 with the DAC sources at twice their first width, 1.171 after the DAC's turn was rebuilt (see dac-turn-corners.md) and 1.182 with the bench's reference started from its estimate, against the row's 1.2 to 1.8. The spacing was 182.1 mV and the code step 215.2 mV, where 0.4 of the DAC reference (14.57 uA, reference bench) would give 265 mV. The figures come from the schematic.

## Cause

The switched-capacitor reference delivers 1.36 times its typical current at this corner, by design. In a copy of the quantizer bench that wrote the DAC's nodes (sources at twice their first width), the virtual grounds sat at 0.82 V with vicm at 0.58 V: the integrator's input common-mode loop could not raise vsink far enough for the unit sinks, so the common mode rose until the unit sources, pushed towards triode, carried no more than the sinks. In the bench only the DAC's sinks hang on vsink, so its sources are held to its sinks. In the macro the mixer's sinks share vsink and take the DAC's imbalance, and the wake deck at this corner reads a unit source of 5.59 uA and a sink of 5.03 uA against 5.83 uA, which would give a step near 241 mV and k near 1.32 (estimated from those currents, not measured).

## Fix

Wider unit sources moved k from 1.150 to 1.171 only, because the sinks set the step. The input common-mode loop's tails now follow the reference (ota-gain-low-supply-hot.md), so the loop carries the sinks at the reference's current, and on commit d51b87a `signoff sim benches/crossed.toml quantizer --corner ss_slow_hot --samples 0 -j 1` read k = 1.250 and a code step of 227.6 mV, both met.

With the boosted input common-mode loop of ota-input-cm-range.md in the OTA (extracted), the same bench read k = 1.314 and a code step of 239.1 mV at ss_slow_hot, both met. That loop is not in the OTA yet (ota-boost-operating-point.md).
