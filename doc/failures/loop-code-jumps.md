# Loop: codes jump two levels at k = 1.5

## What failed

The project row code_jumps counts consecutive output codes two levels or more apart in the windows of the loop bench's three tones, and allows none. `signoff sim signoff/ottava.toml loop --corner tt -j 3` (extracted OTA, schematic elsewhere) read 10 such jumps, all in the 50 mV tone, whose codes ran as `...3212331133212322222232...`. The quantizer gain measured by the quantizer bench at tt is 1.535, inside its 1.2 to 1.8 window, and the code step fitted inside the same loop run is 208 mV against thresholds 140 mV apart (k 1.49).

## Cause

The jumps belong to the loop itself, not to a fault in a block. In a first-order loop whose code step is larger than the threshold spacing (k above 1), one step can carry the integrator past two thresholds. The half-period delay of the DAC softens that only up to k of about 1.3. A difference-equation model of the loop shows it: integrator state x, thresholds at -t, 0 and +t, code c, code step s, input y in full scale, and the DAC switching half a period after the sampling edge,

    c[n] = number of thresholds below x[n]
    x[n+1] = x[n] + 1.5 s y - 0.5 s (c[n-1] - 1.5) - 0.5 s (c[n] - 1.5)

With s = 208 mV and t = 140 mV the model gives the transistor run's pattern at y = 0.4 (`2331133212322222232123...`). Over 77 inputs from -0.95 to +0.95 (600 cycles each, the first 100 dropped), the number of inputs with any two-level jump was 0 at k 1.0 and 1.2, 13 at k 1.35, 23 at k 1.5, 32 at k 1.65 and 37 at k 1.8. Shifting the thresholds by a quarter or half of a step per unit of the previous code, or moving the DAC switching to 0.1 to 0.3 of a period, left 10 to 50 inputs with jumps at k 1.5.

## Fix

None yet. The row quantizer_gain holds k between 1.2 and 1.8 at every corner, because k near 1.5 gives the best worst-tone SNDR. k now runs from 1.36 to 1.60 over the locked and crossed corners (quantizer bench), so a design that stays between 1.2 and 1.3 everywhere would need its spread held under 8 %. The row stays as it is and on the pending list with its figure. The large limit cycle that it was meant to catch (codes 3, 3, 1, 1 with the integrator swinging by more than 500 mV at k above 2) also shows in the integrator's swing, which the loop bench prints for each tone.
