# SNDR: comparator noise above its budget

## What failed

The comparator's noise at its summing node reads 227 uV at tt against the 70 uV that the plan budgets, and the model's SNDR misses 55 dB at every corner. All figures below are from the schematic at tt (OTA extracted where a bench simulates it). The model runs were `python3 benches/model.py --no-loop --breakdown --folder build/model_NAME`, the same as `make model`.

| Figure | Unchanged comparator | Trial A (370 fF) | Trial B (175 fF) |
|---|---|---|---|
| comparator noise at the summing node | 227.3 uV | 65.5 uV | 88.6 uV |
| preamp bandwidth | 769 MHz | 56 MHz | 107 MHz |
| comparator delay, chopped (A rising, A falling) | 2.28, 2.04 ns | 4.13, 4.01 ns | 3.26, 3.07 ns |
| model sndr_db (best level) | 48.40 (-2 dBFS) | 48.70 (-4 dBFS) | 49.90 (-4 dBFS) |
| model, without the comparator noise | 50.03 | 49.67 | 50.94 |
| model, without any noise | 51.60 | 53.34 | 55.19 |
| model, mixer cubic term in full scale | 0.0150 | 0.0196 | 0.0148 |
| model conversion gain at 100 mV, of full scale | 0.802 | 0.660 | 0.783 |
| model mixer deck, mean current at 125 mV | 13.08 uA | 10.76 uA | 12.76 uA |
| comparator_dynamic_offset, sigma of 20 (at most 0.8 mV) | 0.687 mV | 4.08 mV | 0.867 mV |
| comparator_offset, sigma of 20 (at most 0.35 mV) | 0.00122 mV (datasheet) | not run | 0.00116 mV |
| ehmix mix_slope_ratio | 0.999 | not run | 0.970 |
| ehmix mix_cubic | -1.197 | not run | -1.173 |
| steering_saturation, sat_margin_mv (at least 0) | 26.76 mV | not run | 29.04 mV |
| ehmix supply_ua | 1348.4 uA | not run | 1352.4 uA |

The noise deck at the other locked corners (scratch headers with the corners' model sections, temperature and supply) gave 201.3 and 249.3 uV unchanged and 79.0 and 97.7 uV with trial B at ss_cold and ff_hot. The unchanged figures were run on an export of the main branch under `build/`, with the same commands. A third size, 8 um by 8 um (about 92 fF), gave 112.7 uV in the noise deck and 0.879 mV of dynamic offset, sigma of 20. Neither trial meets the noise budget and the dynamic offset row together, and the SNDR stays below 55 dB in both.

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

The chopper switches and the pair set 70 % of it. A wider pair or more preamp current lowers only the pair's share, and doubling the chopper PMOS to 32 um lowered the total only from 227 to 211 uV, because the wide-band white noise of both passes at the preamp's full 769 MHz. The budget can only be met by narrowing that bandwidth, which is what both trials did with a cmim capacitor across the preamp outputs (o1p to o1n). Note that the capacitor sits after the pair, so the summing nodes carry no more load than before.

Narrowing the preamp slows the comparator. With 370 fF the delay grows by about 1.9 ns, and the preamp no longer follows a chop edge inside the hold window (3 to 4 ns). The dynamic offset bench then read high times 10.3 ns away from nominal in every sample (cmp_duty_a_ps 10274 to 10535, cmp_duty_b_ps -10530 to -10263), so a wrong state was held across chop edges, and the mixer's mean current at 125 mV fell by 18 %. The lower noise was then lost to the larger cubic term and the smaller conversion gain, and the model gained only 0.3 dB.

With 175 fF the comparator still follows the chop, and the model gains 1.5 dB. The dynamic offset sigma still rises from 0.687 to 0.867 mV, above the row's 0.8 mV, and 92 fF gave about the same (0.879 mV), so the cost is not simply in proportion to the delay. The smaller capacitor also lowers the mixer's slope by 2.8 % in the mixer bench (0.970 against 0.999). The loop's typical slope reads 0.9766 against a lower limit of 0.95, so a 2.4 % to 2.8 % fall would leave it near or below that limit. The loop bench was not run on either trial. The supply current rises by 4 uA, about 5 uW of the 4 mW active power budget (2.97 mW at tt), since the capacitor draws no DC current.

The comparator noise alone can't bring the model to 55 dB. With trial B the model reads 55.19 dB with every noise left out, and 53.90 dB with only the H-bridge noise left out, so the bridge noise and the mixer's cubic term have to fall as well.

## Fix

None is landed. Trial B (175 fF across the preamp outputs) is kept on its own commit so that it can be taken up later. It gives 88.6 uV and 49.90 dB, but it costs the comparator_dynamic_offset row (0.867 mV against 0.8) and about 3 % of the mixer's slope.

Meeting 70 uV needs the preamp near 55 MHz, so the comparator must then follow a chop edge in a longer hold window, or the first stage must be narrowed only while it samples the LO crossing and widened around the chop edge. The hold window and the chop phases are set in the mixer netlist. Before a change can land, it needs the comparator_offset, comparator_dynamic and ehmix benches at every corner, and the loop bench for the conversion slope rows and the active power. The comparator_offset, wake and reference rows were not run on either trial. Lowering the chopper's share needs lower switch resistance without more charge on the pair's gates.

The commands behind the table were:

| Figure | Command |
|---|---|
| noise breakdown | `python3 build/cmpnoise/run.py NAME` (scratch copy of the model's noise deck, comparator part only, with per-generator output) |
| model | `python3 benches/model.py --no-loop --breakdown --folder build/model_try` (trial A), `build/model_try11` (trial B) |
| dynamic offset | `signoff sim signoff/ottava.toml comparator_dynamic --corner tt --samples 20 -j 1 --out build/try_cmpdyn_tt` (trial A), the same with `-j 1 --out build/nom_cmpdyn_c11` (trial B) and `build/nom_cmpdyn_c8` (92 fF), which also ran the row's 20 samples |
| mixer | `signoff sim signoff/ottava.toml ehmix --corner tt -j 1 --out build/try11_ehmix_tt` |
