# Model: SNDR below 55 dB, set by the comparator and H-bridge noise

## What failed

The model bench (`signoff sim signoff/ottava.toml model --corner CORNER -j 2 --out build/sim_model_CORNER`, extracted OTA, schematic elsewhere) read these figures. Each level's figure is the worst of ten tones from 13.7 to 111 kHz, with 2 % sigma of DAC unit mismatch drawn from a fixed seed for each tone and the pointer averaging.

| Corner | -2 dBFS | -4 dBFS | -6 dBFS | sndr_db (limit 55, stretch 60) |
|---|---|---|---|---|
| tt | 48.97 | 48.60 | 47.25 | 48.97 |
| ss_cold | 51.86 | 50.07 | 48.02 | 51.86 |
| ff_hot | 47.38 | 47.76 | 46.99 | 47.76 |

## Cause

`make model` runs the model at tt with each error source left out in turn (schematic OTA). At -4 dBFS the worst tone reads:

| Case | dB |
|---|---|
| as measured | 48.90 |
| without the comparator noise | 51.02 |
| without the H-bridge noise | 51.71 |
| without any noise | 55.39 |
| without DAC mismatch | 48.45 |
| without the mixer's cubic term | 49.62 |
| quantization and the limiters alone | 61.43 |

Quantization alone gives 61.4 dB at k = 1.57, close to the plan's 61.5 dB. The noise costs the most. The comparator's noise at its summing node is 227 uV at tt (201 to 249 uV over the corners), where the plan allows 70 uV, so each of the four crossings a period moves by about 3.2 ps. The H-bridge sources put 12.7 nA into the virtual grounds over 125 kHz, flicker noise included, which is -57 dBFS against the plan's -69.3 dBFS. With both removed the mixer's cubic term (c = 0.0136 at tt from the mixer deck, 0.020 at ff_hot) still holds the figure near 55 dB.

Both noise figures are estimates from operating points: the comparator's preamp output noise integrated up to 100 GHz and divided by its gain at 1 kHz, and the bridges' .noise with the virtual grounds held. The model injects each as white noise with the same power in the band.

## Fix

None in the model. Meeting 55 dB needs the comparator noise near the plan's 70 uV, the bridge noise well below its present level, and the cubic term below about 0.005. Those belong to the mixer.
