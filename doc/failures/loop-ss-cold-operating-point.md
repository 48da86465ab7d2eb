# Loop and model decks at ss_cold: no operating point after the input CM loop change

## What failed

The clean-clone `.ci/run` of commit 6171a43, the first with the input common-mode loop's tails on the reference, lost two runs at ss_cold. The loop bench's 100 mV deck stopped at its first time point with "Too many iterations without convergence", after repeated warnings of a singular matrix at the OTA's node `turn`. The model bench's mixer deck found no operating point for its last run, RF off with clk held low, and every node of the failed solve read NaN. Every other deck of both benches ran, and the 0 and 50 mV decks at ss_cold had no such warning.

## Cause

Both are convergence failures of Newton's method, not missing solutions. The node `turn`, between the PMOS turn's current source and its cascode, has no path but through those two devices and floats while both are off in the first Newton steps; the same warning appeared and cleared at ff_hot and in one offset sample of that run. The mixer deck's first three runs start with clk high, and only the held-low run started from the other chop state. The change of the tails' gate line moved the solves at ss_cold just enough to fail. Copies of both decks under /tmp with the failing inputs converged with a starting guess for `turn` (the loop deck) and with clk starting high (the mixer deck). A guess for `turn` did not help the mixer deck, nor did `rshunt=1e12` or `itl1=1000`.

## Fix

The loop deck gives `turn` a starting guess near the tail's level (`.nodeset`, 0.55 vdd less 0.35 V), and the mixer deck's held-low clk starts high and falls at 2 ns, 18 ns before its first measurement window, so every run starts from the operating point of the same chop state.
