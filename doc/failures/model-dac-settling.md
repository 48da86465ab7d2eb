# Model bench: DAC unit currents drift in their own deck

## What failed

The model's DAC deck (`benches/model_dac.sp`) holds each of six select patterns for two LO periods and reads the integrator's differential slope over the second period of each. Run at tt on the schematic (`python3 benches/model.py --no-loop --folder build/model_dev`), the six currents rose steadily in magnitude, from 3.961 to 4.026 uA over the first round of patterns and from 4.033 to 4.050 uA over a second round, so a fit of three units and an offset read a drift as unit mismatch.

## Cause

The deck has the integrator and the DAC and no mixer, as the quantizer bench does. The three DAC sinks of 0.4 vsink units each are then all that the OTA's input common-mode loop drives, against 63 units with the mixer's bridges in place, so that loop is about fifty times slower than in the macro and the virtual grounds' common mode settles over about a microsecond from the deck's start. The sources' drain voltage, and with it the unit current, follows the common mode.

Two changes were tried. A stand-in for the mixer's bridges (a PMOS source of 32 bias units and 32 sink units a side, as in the OTA bench) put the OTA's outputs on the ground rail in the transient, and the pattern currents read near zero. Leaving the virtual grounds without an initial condition, so that the operating point would settle the common-mode loop, gave the same.

## Fix

The deck runs the six patterns twice (980 ns) and the bench fits the second round, where the magnitudes still change by 0.4 % from first to last. The figures come from the schematic, with the OTA extracted under `signoff sim signoff/ottava.toml model --corner tt -j 2 --out build/sim_model_tt`.

The code step that follows from those units is not settled either. The model reads 218.0, 177.4 and 240.2 mV at tt, ss_cold and ff_hot, where the quantizer bench reads 204.6, 172.5 and 225.4 mV and the short transistor loop of the same model bench fits 205.4, 163.8 and 237.8 mV (with a fit residual of 4 to 7 mV over its 8 codes). A variant of the deck fed from the bias block itself, started from the reference's settled state, read larger units still (4.42 uA at tt, rising). The model's k is therefore up to 7 % above the quantizer bench's. The model's conversion gain takes the ratio of mixer to unit current, both read at the same bias, so it is not moved by this.
