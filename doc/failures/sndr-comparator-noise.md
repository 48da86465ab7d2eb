# SNDR: comparator noise above its budget

## What failed

The comparator's noise at its summing node reads 227 uV at tt against the 70 uV that the plan budgets, and the model's SNDR misses 55 dB at every corner. Three trials narrowed the preamp with a cmim capacitor across its outputs (o1p to o1n), the third with the input chopper's PMOS switches twice as wide. None reached 55 dB. All figures are from the schematic at tt (OTA extracted where a bench simulates it).

| Figure | Unchanged | Trial A | Trial B | Trial C |
|---|---|---|---|---|
| capacitor across the preamp outputs | none | 370 fF (16 um square) | 175 fF (11 um square) | 175 fF (11 um square) |
| input chopper PMOS | 16u/0.13u, 2 fingers | as unchanged | as unchanged | 32u/0.13u, 4 fingers |
| comparator noise at the summing node | 227.3 uV | 65.5 uV | 88.6 uV | 79.2 uV |
| preamp bandwidth | 769 MHz | 56 MHz | 107 MHz | 108 MHz |
| comparator delay, chopped (A rising, A falling) | 2.28, 2.04 ns | 4.13, 4.01 ns | 3.26, 3.07 ns | 3.24, 3.05 ns |
| model sndr_db (best level) | 48.40 (-2 dBFS) | 48.70 (-4 dBFS) | 49.90 (-4 dBFS) | 50.81 (-2 dBFS) |
| model, without the comparator noise | 50.03 | 49.67 | 50.94 | 50.98 |
| model, without the H-bridge noise | 50.04 | 53.02 | 53.90 | 53.02 |
| model, without any noise | 51.60 | 53.34 | 55.19 | 52.95 |
| model, without the mixer's cubic term | 51.14 | 49.91 | 51.57 | 53.28 |
| model, mixer cubic term in full scale | 0.0150 | 0.0196 | 0.0148 | 0.0118 |
| model conversion gain at 100 mV, of full scale | 0.802 | 0.660 | 0.783 | 0.782 |
| model mixer deck, mean current at 125 mV | 13.08 uA | 10.76 uA | 12.76 uA | 12.77 uA |
| comparator_dynamic_offset, sigma of 20 (at most 0.8 mV) | 0.687 mV | 4.08 mV | 0.867 mV | 0.793 mV |
| comparator_offset, sigma of 20 (at most 0.35 mV) | 0.00122 mV | not run | 0.00116 mV | 0.00116 mV |
| ehmix mix_slope_ratio | 0.999 | not run | 0.970 | 0.969 |
| ehmix mix_cubic | -1.197 | not run | -1.173 | -1.071 |
| steering_saturation, sat_margin_mv (at least 0) | 26.76 mV | not run | 29.04 mV | 29.00 mV |
| ehmix supply_ua | 1348.4 uA | not run | 1352.4 uA | 1357.3 uA |

The model's breakdown is given at its best level, which moves between -2 and -4 dBFS from run to run, so the rows without one source compare only within a column. The unchanged column was run on an export of the main branch under `build/` with the same commands, except comparator_offset, which is the datasheet's figure. A smaller capacitor, 92 fF (8 um square), gave 112.7 uV and 0.879 mV of dynamic offset, sigma of 20.

The noise deck at the other locked corners gave these figures (scratch headers with each corner's model sections, temperature and supply):

| Corner | Unchanged | Trial B | Trial C |
|---|---|---|---|
| ss_cold | 201.3 uV | 79.0 uV | 68.7 uV |
| tt | 227.3 uV | 88.6 uV | 79.2 uV |
| ff_hot | 249.3 uV | 97.7 uV | 90.5 uV |

## Cause

The noise figure is the preamp's differential output noise integrated up to 100 GHz and divided by its gain at 1 kHz (4.82), so it scales with the square root of the preamp's bandwidth. A scratch copy of the model's noise deck under `build/` printed each generator's share of the output noise with the comparator at its crossing:

| Source | Share of the noise power |
|---|---|
| input chopper PMOS channels (XM0AP, XM0BP) | 38.8 % |
| input pair channels (XM1A, XM1B) | 31.0 % |
| input pair induced gate noise | 9.0 % |
| load resistors (XR1A, XR1B) | 8.0 % |
| second-stage pair gate noise (XM2A, XM2B) | 5.5 % |
| summing-node resistors and the 50 ohm LO source | 4.4 % |

The chopper switches and the pair set 70 % of it, nearly all of it white noise passed at the preamp's full 769 MHz. A wider pair or more preamp current lowers only the pair's share, and twice the chopper width alone lowered the total only from 227 to 211 uV. The budget can therefore be met only by narrowing the preamp. The capacitor sits after the pair, so the summing nodes carry no more load than before.

Narrowing the preamp slows the comparator. With 370 fF the delay grows by about 1.9 ns, and the preamp no longer follows a chop edge inside the hold window (3 to 4 ns after clk). The dynamic offset bench then read high times 10.3 ns away from nominal in every sample (cmp_duty_a_ps 10274 to 10535, cmp_duty_b_ps -10530 to -10263), so a wrong state was held across chop edges, and the mixer's mean current at 125 mV fell by 18 %. The larger cubic term and the smaller conversion gain then took back what the lower noise gave.

With 175 fF the comparator still follows the chop, but its dynamic offset sigma rises from 0.687 to 0.867 mV, above the row's 0.8 mV. The 92 fF trial gave about the same (0.879 mV), so the cost is not simply in proportion to the delay. The wider chopper of trial C brought it back to 0.793 mV, within the row by 7 uV, and lowered the mixer's cubic term to 0.0118 in the model.

Trials B and C lower the mixer's slope by about 3 % in the mixer bench (0.969 to 0.970 against 0.999) and the model's conversion gain by 2.5 %. The loop's typical slope reads 0.9766 against a lower limit of 0.95 in the datasheet, so the conversion_slope_typical row would be left near or below its limit. The loop bench was not run on any trial. The supply current rises by 4 to 9 uA (5 to 11 uW at 1.2 V, against 2.97 mW of active power at tt and a 4 mW limit), since the capacitor draws no DC current.

The comparator noise alone can't bring the model to 55 dB. With trial C the model reads 52.95 dB with every noise left out, 53.02 dB without the H-bridge noise and 53.28 dB without the mixer's cubic term, so the bridge noise and the cubic term have to fall as well.

## Fix

None is landed. Trial C is kept on its own commit so that it can be taken up later. It gives 79.2 uV of comparator noise and 50.81 dB at tt, 2.4 dB above the unchanged comparator, and keeps the dynamic offset (0.793 mV), the static offset and the steering margin within their rows. Its twice-wide chopper PMOS adds an estimated 60 fF of gate to each chop phase of each comparator, which the mixer's chop drivers were not sized for.

Before it can land, it needs the comparator_dynamic bench with more margin than 7 uV, the ehmix bench at every corner, and the loop bench for the conversion slope rows, the active power and the wake rows, none of which was run on it. Meeting 70 uV at tt with trial C's chopper needs the preamp near 85 MHz (about 250 fF), between trials C and A, and untried. Should that prove too slow for the present hold window, the comparator must follow a chop edge in a longer hold window, or the first stage must be narrow only while it samples the LO crossing. Both change the hold and chop timing in the mixer netlist.

| Figure | Command |
|---|---|
| noise breakdown and corners | `python3 build/cmpnoise/run.py NAME [CIRCUIT]`, with CORNER set for ss_cold and ff_hot (scratch copy of the model's noise deck, comparator part only, with each generator's output) |
| model | `python3 benches/model.py --no-loop --breakdown --folder build/model_try` (A), `build/model_try11` (B), `build/model_tryC` (C), `build/model_base` (unchanged) |
| dynamic offset | `signoff sim signoff/ottava.toml comparator_dynamic --corner tt --samples 20 -j 1 --out build/try_cmpdyn_tt` (A), the same without `--samples` to `build/nom_cmpdyn_c11` (B) and `build/nom_cmpdyn_c8` (92 fF), which ran the row's 20 samples, and with `-j 2` to `build/tryC_cmpdyn_tt` (C) and `build/base_cmpdyn_tt` (unchanged) |
| static offset | `signoff sim signoff/ottava.toml comparator_offset --corner tt --samples 20 -j 2 --out build/try11_cmpoff_tt` (B), `build/tryC_cmpoff_tt` (C) |
| mixer | `signoff sim signoff/ottava.toml ehmix --corner tt -j 1 --out build/try11_ehmix_tt` (B), `build/tryC_ehmix_tt` (C), `build/base_ehmix_tt` (unchanged) |
