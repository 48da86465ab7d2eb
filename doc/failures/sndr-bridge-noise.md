# Mixer bridge noise: longer sources

## What failed

The H-bridges put 12.2 nA into the virtual grounds over 10 Hz to 125 kHz at tt, flicker noise included (`signoff sim signoff/ottava.toml hbridge_noise --corner tt -j 1`, schematic). Scaled to the mixer's bias current the model takes 12.7 nA, about -57 dBFS, and the model's SNDR at tt is 48.40 dB against the row's 55 dB (`python3 benches/model.py --no-loop --breakdown --folder build/model_base`, schematic OTA).

One attempt gave the sources four times their gate area, so that their flicker noise falls to a quarter at the same current and about the same Vdsat. It lowered the bridge noise by 0.7 dB and raised the model's SNDR by 0.9 dB, but it took the steering devices out of saturation at all three locked corners and left the source gate line far from settled at the end of the wake-up. It is not part of the design. The trial circuit is kept in its own commit on the mixer branch ("Mixer sources at 4 um length, trial for the bridge noise").

| Device | Design | Trial |
|---|---|---|
| XMSA, XMSB | 694.5 um by 2 um, 48 fingers | 1331 um by 4 um, 46 fingers |
| XMB2 | 90 um by 2 um, 6 fingers | 180 um by 4 um, 6 fingers |
| XMB5A, XMB5B | 45 um by 2 um, 3 fingers | 90 um by 4 um, 3 fingers |
| XMT1P | 22.5 um by 2 um, 2 fingers | 45 um by 4 um, 2 fingers |

Every leg of the gate line vbp takes the new length, so the rail and hold-window currents stay where they were (XMB5A carries 20.4 uA against 20.5 uA at the operating point, and XMT1P keeps its ratio to XMB5A). The finger width doubles with the length in the sources and in XMB2 alike. With 48 fingers the sources carried 336 uA at tt, so 46 fingers bring them back to 322 uA (317.6 uA in the design).

The figures below come from the schematic (comparator and mixer), with the extracted OTA in the mixer bench. The design's figures were run from a copy of the main branch under `build/` with the same commands.

| Figure | Corner | Design | Trial |
|---|---|---|---|
| bridge noise in band, nA (noise_na) | tt | 12.228 | 11.27 |
| bridge noise in band, nA | ss_cold | 11.34 | 10.19 |
| bridge noise in band, nA | ff_hot | 11.68 | 10.66 |
| bridge noise density at 10 Hz, pA/rtHz | tt | 1237 | 1136 |
| model bridge noise, nA | tt | 12.69 | 11.69 |
| model cubic term in full scale | tt | 0.0150 | 0.0122 |
| model sndr_db, worst tone at -2 dBFS | tt | 48.40 | 49.29 |
| model, -4 dBFS | tt | 47.95 | 48.37 |
| model, -6 dBFS | tt | 46.84 | 46.89 |
| sat_margin_mv (steering_saturation, at least 0) | tt | 26.8 | -23.4 |
| sat_margin_mv | ss_cold | 15.3 | -39.4 |
| sat_margin_mv | ff_hot | 21.9 | -11.7 |
| mix_slope_ratio, mixer bench | tt | 0.9989 | 1.0078 |
| mix_slope_ratio | ss_cold | 0.9396 | 0.9535 |
| mix_slope_ratio | ff_hot | 1.0466 | 1.0485 |
| mix_cubic (c3/c1), mixer bench | tt | -1.197 | -0.763 |
| mix_cubic | ss_cold | -0.232 | 0.668 |
| mix_cubic | ff_hot | -1.574 | -1.385 |
| mixer supply_ua | tt | 1348.4 | 1369.1 |
| mixer supply_ua | ss_cold | 1263.5 | 1284.1 |
| mixer supply_ua | ff_hot | 1428.4 | 1449.3 |
| wake cm_error_mv (wake_common_mode, at most 10) | tt | 0.16 | 47.7 |
| wake unit_error_pct (reference_wake, at most 1) | tt | 0.074 | 82.6 |
| vbp from its final value, 1.40 to 1.44 us | tt | -0.33 mV | 108 mV |

The commands were `signoff sim signoff/ottava.toml hbridge_noise --corner C -j 1 --out build/try_hbn_C`, `python3 benches/model.py --no-loop --breakdown --folder build/model_try` and `signoff sim signoff/ottava.toml ehmix --corner C -j 1 --out build/try_ehmix_C`. The wake figures come from a copy of the wake deck under `build/scratch_wake/` that also saves vbp, psa and vpla and prints vbp's mean over each LO period after release (`python3 benches/loop.py --deck build/scratch_wake/wake_vbp.sp --folder build/scratch_wake/run_trial`, tt, schematic OTA). It prints the same figures as the wake bench. In the trial it stopped once on a time step too small and ran through at 0.24 ns in 404 CPU seconds. The design's run went through at 0.25 ns in 196 CPU seconds. The wake bench itself, run on the trial commit from a copy under `build/` (`signoff sim signoff/ottava.toml wake --corner tt -j 1 --out build/try_wake_tt`), read 47.69 mV and 82.57 % without a repeat, in 232 CPU seconds.

The mixer bench split by group (mV above Vdsat, worst over the sweep):

| Corner | Run | Sources | Sinks | PMOS switches | NMOS switches |
|---|---|---|---|---|---|
| tt | design | 51.6 | 48.0 | 26.8 | 65.6 |
| tt | trial | -23.4 | 12.5 | 51.4 | 86.8 |
| ss_cold | design | 15.3 | 83.7 | 52.6 | 74.0 |
| ss_cold | trial | -39.4 | 51.1 | 66.3 | 100.1 |
| ff_hot | design | 80.6 | 26.4 | 21.9 | 38.8 |
| ff_hot | trial | -6.0 | -11.7 | 48.4 | 54.9 |

The model's breakdown at -2 dBFS, worst tone, in dB:

| Case | Design | Trial |
|---|---|---|
| as measured | 48.40 | 49.29 |
| without noise | 51.60 | 53.31 |
| without the comparator noise | 50.03 | 51.36 |
| without the H-bridge noise | 50.04 | 50.97 |
| without DAC mismatch | 48.36 | 49.29 |
| without the mixer's cubic term | 51.14 | 51.62 |
| quantization and the limiters alone | 60.11 | 59.98 |

## Cause

The sources carry only about a fifth of the bridge noise. Scratch copies of the bridge noise deck under `build/scratch_try/` (the bench's deck at tt, state 1, 10 points a decade, 12.13 nA as it stands) changed one group at a time. Holding a rail meant a voltage source at its operating-point value, for diagnosis only.

| Change in the copy | nA |
|---|---|
| none | 12.13 |
| sources 2778 um by 8 um, gate line at 8 um, 324 uA | 10.95 |
| sinks 251.2 um by 8 um, 64 fingers, 411 uA against 304 uA | 9.53 |
| both NMOS switch rails vnh held | 9.53 |
| vnh held and the sinks at 8 um | 6.45 |
| vnh held and the sources at 8 um | 7.92 |
| both PMOS switch rails vpl held | 12.10 |

Of the 147 nA squared, about 56 come from the NMOS switch rails, which reach the sink drains through the NMOS switch gates. The rail's drop device (XMDNA, 0.15 um by 0.3 um) is the likely source, since XMB5A and XMB5B at sixteen times their gate area (in the 8 um copy) left that share unchanged. About 52 come from the sinks' own flicker noise and about 29 from the sources'. The mirror and the gate line add nothing, because vbp drives both bridges alike and one bridge pushes into each virtual ground. The longer sinks carried more current, because the deck's sink diode stayed at 2 um, and that raises their noise, so their share is if anything larger. Even silent sources would leave about 10.8 nA, 1 dB below the design, which by the breakdown is worth a few tenths of a dB of SNDR.

The model's gain with the trial comes mostly from the cubic term, not from the noise. Its SNDR without the H-bridge noise rose by the same 0.9 dB (50.04 to 50.97 dB), and the cubic term fell from 0.0150 to 0.0122 of full scale. The longer sources have a higher output resistance, which suggests that their output conductance takes part in the mixer's compression. That was not run on its own.

The headroom was lost in the transient, not at the operating point. At the operating point of the mixer bench at tt the source's Vdsat is 171.7 mV against 166.6 mV and its Vds 279.9 mV against 281.0 mV. A copy of the mixer bench's 125 mV run that also saves vpla and vbp gives:

| Node, mean from 40 to 80 ns | Operating point | Design | Trial |
|---|---|---|---|
| vpla | 0.408 V | 0.446 V | 0.485 V |
| psa | 0.910 V | 0.943 V | 0.976 V |
| psa, peak | | 0.975 V | 1.045 V |
| vbp | 0.707 V (trial 0.656 V) | 0.707 V | 0.657 V |

The PMOS switch gates pump the rail vpl about 40 mV higher with the trial sources, and the source nodes follow it. The sources' drain junction and overlap capacitance on psa double with their width, but which part of the pumping they cause was not isolated. The sinks lost 35 mV at tt and 38 mV at ff_hot as well, which was not looked into.

The gate line now carries about 10,600 um2 of source gate against 2,800 um2, on the same 40 uA through XMB2. In the wake copy vbp is 108 mV from its final value in the row's first period (1.40 us, 400 ns after release), 94 mV in the next and 33 mV at 1.56 us. The design's vbp is within 0.33 mV there. The DAC unit current reaches its final value only from 1.52 us and the output common mode errs by 47.7 mV, which agrees with the earlier finding that the DAC unit's early error follows the virtual grounds' common mode.

The noise estimate itself holds each bridge in one state. In operation every source and sink changes virtual ground at each LO crossing, which moves its low-frequency noise up to the LO frequency and its harmonics, so the held estimate may overstate the in-band flicker noise. No run checked this, because ngspice has neither periodic noise nor device noise in a transient.

## Fix

None landed. Longer sources alone can't bring the row within reach, and they cost the steering_saturation row at tt, ss_cold and ff_hot and the wake_common_mode and reference_wake rows at tt. To take the trial up, the gate line would need a driver that settles four times the gate area within the wake-up (more current in XMB1 and XMB2, at a cost in power), and the extra pumping of vpl would have to be found and removed, or the drop device set again.

A larger share of the bridge noise lies outside the sources. A quieter NMOS rail drop device and sinks with more gate area together took the copy from 12.13 to 6.45 nA, 5.5 dB lower, before any change to the sources. Both touch the steering headroom and the wake-up in the same way and need the same checks.
