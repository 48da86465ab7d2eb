# Model: SNDR below 55 dB, set by the comparator and H-bridge noise

## What failed

The model bench (`signoff sim signoff/ottava.toml model --corner CORNER -j 2 --out build/sim_model_CORNER`, extracted OTA, schematic elsewhere) read these figures. Each level's figure is the worst of ten tones from 13.7 to 111 kHz, with 2 % sigma of DAC unit mismatch drawn from a fixed seed for each tone and the pointer averaging.

| Corner | -2 dBFS | -4 dBFS | -6 dBFS | sndr_db (limit 55, stretch 60) |
|---|---|---|---|---|
| tt | 48.84 | 48.22 | 46.65 | 48.84 |
| ss_cold | 51.19 | 49.47 | 47.40 | 51.19 |
| ff_hot | 47.16 | 47.46 | 46.31 | 47.46 |

## Cause

`make model` runs the model at tt with each error source left out in turn (schematic OTA, sndr_db 48.40 in that run). At -2 dBFS, the best level, the worst tone reads:

| Case | dB |
|---|---|
| as measured | 48.40 |
| without the comparator noise | 50.03 |
| without the H-bridge noise | 50.04 |
| without any noise | 51.60 |
| without DAC mismatch | 48.36 |
| without the mixer's cubic term | 51.14 |
| quantization and the limiters alone | 60.11 |

Quantization and the limiters' own third harmonic give 60.1 dB at k = 1.57, close to the plan's figure. The rest is shared by three sources of about equal weight. The comparator's noise at its summing node is 227 uV at tt (201 to 249 uV over the corners), where the plan allows 70 uV, and the LO crosses the summing node at 59 mV a ns, 0.85 of the source's slope because the pins divide it, so each of the four crossings a period moves by about 3.8 ps. The H-bridge sources put 12.7 nA into the virtual grounds over 125 kHz, flicker noise included, which is -57 dBFS against the plan's -69.3 dBFS. The mixer's cubic term is c = 0.0136 at tt and 0.020 at ff_hot (from the mixer deck), against the plan's 0.005.

Both noise figures are estimates from operating points: the comparator's preamp output noise integrated up to 100 GHz and divided by its gain at 1 kHz, and the bridges' .noise with the virtual grounds held. The model injects each as white noise with the same power in the band.

## Fix

None in the model. Meeting 55 dB needs the comparator noise near the plan's 70 uV, the bridge noise well below its present level, and the cubic term near 0.005. Those belong to the mixer.
