# Reference: steps on pbias and nref when the wake-up estimate hands over

## What failed

The first wake-up estimate switched its replicas' channels off when start fell. In a scratch deck of the bias block and the quantizer released from power-down, the hand-over pulled nref down by 10 mV and pushed pbias up by 17 mV at ss_cold, so the ladder's current, vr and the DAC reference all stepped: ib_dac fell 17 % and the quantizer's spacing rose from 140 to 147 mV for about 60 ns. At ff_hot, where count crossed the inverter's threshold slowly, both the replica and its pull-up conducted for one LO period and ib_dac fell 53 %. In the quantizer bench, whose reference starts from the estimate, latch 0 missed its first two 1 mV decisions. The figures come from the schematic.

## Cause

The 55 uA sink had its switch in the source and the 44 uA replica source its switch in the drain, so each device's channel charge moved onto the shared gate line (nref or pbias) when it was cut. A plain inverter on the pumped count left start half-way for a whole period whenever a pump step landed near its threshold.

## Fix

The replicas' gates are switched instead: a transmission gate ties each gate to pbias or nref while start is high, and a small switch parks it at its off rail afterwards, so the channels stay on their own side. A Schmitt trigger on count makes start fall in one step. The quantizer's ibias line, a pbias copy, now moves by under 1 mV at the hand-over, and ib_dac joins the loop's trim without a step at tt, ss_cold and ff_hot.

The estimate still carries the NMOS replica's drain-voltage error: the replica runs with its drain at its gate (0.23 to 0.37 V), XMT at the gate line (0.37 to 0.64 V), so the estimate reads 6 % above the settled current at ss_cold, 13 % at tt and 26 % at ff_hot. Longer channels did not help (an operating point of 8/1, 16/2 and 32/4 um devices gave 1.12 to 1.13 at tt). The loop trims that error within about 150 ns of the hand-over.
