# Crossed corners

The locked corners are tt, ss_cold (ss, 1.08 V, -40 C, wcs passives) and ff_hot (ff, 1.32 V, 85 C, bcs passives). The specification's ranges also allow the crossings below, which `benches/crossed.toml` adds for runs outside CI (`make crossed`). The loop bench runs at the three crossings at 1.08 V and 85 C, where the reference gives the bridges most current, and the leak bench runs once at tt with its leak in phase with the LO. At tt_slow_hot_wcs only the loop, the mixer and the OTA at the macro's operating point were run.

| Corner | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 V | -40 C | bcs |
| ff_slow_hot_wcs | ff | 1.08 V | 85 C | wcs |
| ss_slow_hot | ss | 1.08 V | 85 C | wcs |
| tt_slow_hot_wcs | tt | 1.08 V | 85 C | wcs |
| sf | sf | 1.2 V | 27 C | typical |
| fs | fs | 1.2 V | 27 C | typical |

## Results

Block benches ran at each crossed corner with `make crossed`'s commands (`signoff sim benches/crossed.toml BENCH --corner C --samples 0`), on 2026-12-21. The OTA, quantizer, reference and integrator_wake figures come from commit e962687, the mixer and comparator figures from the replica-rail mixer of commit b602717. The loops at the three crossings at 1.08 V and 85 C, the quantizer at ss_slow_hot and the mixer and OTA at tt_slow_hot_wcs ran on 2026-12-22 on commit d51b87a, whose input common-mode loop takes its tails from the reference. Every figure comes from the schematic with the extracted OTA. `doc/crossed_corners_table.md` holds the runs of 2026-12-21.

| Corner | What failed | Figure |
|---|---|---|
| ss_cold_bcs | code_step (a project row, run here outside CI) | 140.2 mV against 160 to 240; the step follows 1/C and the thresholds follow R, so k stays at 1.537 |
| ss_cold_bcs | comparator_dynamic bench | no figure: its operating point did not converge |
| ff_slow_hot_wcs | quantizer_gain, code_step | k 1.274 (met), code step 241.9 mV against at most 240 |
| ff_slow_hot_wcs | steering_saturation | -72.7 mV: the PMOS side has about 5 mV to share between source and switch |
| ff_slow_hot_wcs | comparator_offset bench | no figure: the comparator never tripped on the bench's slow ramp, while it switched in the mixer bench (mix_slope_ratio 0.910) |
| ff_slow_hot_wcs | loop | not monotonic: means -0.188 and +0.823 of full scale at 50 and 100 mV, 32 two-level code jumps, and a code step fit of 106 mV in the 100 mV tone against 259 mV in the others, so the loop is not stable there |
| ss_slow_hot | steering_saturation | -57.9 mV |
| ss_slow_hot | loop | converts and is monotonic, but with a slope ratio of 0.234 (means 0.000, 0.078 and 0.172 of full scale at 0, 50 and 100 mV), against 0.84 to 1.14, and 13 code jumps |
| tt_slow_hot_wcs | steering_saturation | -68.9 mV: the PMOS switches lose saturation |
| tt_slow_hot_wcs | loop | no conversion: the 50 mV tone alternates codes 1 and 2 (mean -0.016 of full scale), and in the 100 mV tone the integrator runs to +1.05 V and every code after settling is 3, so the bench stopped at its code step fit |
| sf, fs | nothing | every block figure met; k 1.461 and 1.462 |

What held everywhere: the wake-up (below), the OTA on its extracted netlist (unity gain 245 to 294 MHz, phase margin 63.8 to 84.4 degrees, CM loops 66.7 to 89.9 degrees), the mixer's conversion slope (0.910 to 1.007 of its design) and the integrator's wake-up (within 0.34 mV of final 400 ns after release). The leak bench at tt with the 20 mV leak in phase with the LO read a mean of +0.00007 of full scale (`signoff sim benches/crossed.toml leak_in_phase --corner tt`), against -0.0014 with the leak in quadrature in the CI run.

The loop failures at 1.08 V and 85 C share one cause. The switched-capacitor reference gives the unit and mixer currents 1.36 to 1.5 times their typical value when the capacitors are at wcs and the transistors are hot (15.28 uA at tt_slow_hot_wcs against 10.95 uA at tt), and the mixer's PMOS sources and switches then run out of drain voltage at the low supply, as the steering margins above show. The input common-mode loop follows the reference, so the virtual grounds stay near vicm there: `benches/ota_operating.sp` read them 74 mV above vicm at ss_slow_hot and 49 mV above at tt_slow_hot_wcs, with an OTA gain of 51.8 and 54.4 dB. At ss_slow_hot the quantizer bench read k = 1.250 and a code step of 227.6 mV, both met. The wake deck ran at every crossed corner on the design of commit 04c4243 and met its rows there: common-mode error 2.01, 1.61, 2.35, 0.31 and 0.50 mV and DAC unit error 0.41, 0.49, 0.93, 0.044 and 0.034 % (ss_cold_bcs, ff_slow_hot_wcs, ss_slow_hot, sf, fs), power-down current at most 0.562 uA.

## Supply and temperature crossings of the OTA

`make crossings` runs the OTA at the macro's operating point (`benches/ota_operating.sp`) at 1.08 and 1.32 V and -40 and 85 C with tt, ss and ff transistors, the passives of tt, ss_cold (wcs) and ff_hot (bcs) in turn. On commit d51b87a the OTA row held at all twelve crossings: gain 51.8 to 61.0 dB, unity gain 256 to 332 MHz and phase margin 62.8 to 82.5 degrees, with the virtual grounds 9 mV below to 74 mV above vicm. The lowest gain is at ss, 1.08 V and 85 C. `doc/supply_crossings_table.md` holds every figure.

## Tables

`doc/crossed_corners_table.md` holds every figure that each bench printed at each crossed corner. It is generated by `benches/crossed_table.py` from the run logs under `build/crossed/`.
