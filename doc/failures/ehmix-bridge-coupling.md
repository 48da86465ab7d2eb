# Mixer compression from coupled bridges

## What failed

The loop compressed by c = 0.066 at tt in y = g u - c u^3, and the mixer bench's cubic term (mix_cubic) was -2.43 per V^2 at tt (schematic). Finer sweeps of the same bench showed that the conversion gain fell from 114.6 uA/V at 5 mV to 104 uA/V at 125 mV, and most of the fall happened below 40 mV, so the curve had a kink at small amplitude rather than a cubic shape.

## Cause

The runs below were scratch copies of the mixer bench under `build/`, each with one part made ideal, swept from 5 to 125 mV at tt.

| Copy | Gain at 5 mV, uA/V | at 125 mV |
|---|---|---|
| first cut, integrator as load | 114.6 | 104.0 |
| virtual grounds held by ideal sources | 118.2 | 106.9 |
| held, switch gate rails ideal | 112.3 | 109.5 |
| held, rails, source gate, sink gate and supply ideal | 109.3 | 109.9 |
| held, one rail set a bridge, sink gate ideal | 110.0 | 109.4 |

Holding the virtual grounds did not remove the kink, so neither the integrator nor the edge bump caused it. With ideal voltages on the shared bias lines the transfer was straight. At small amplitude both bridges switch within a few tens of ps of each other. Every edge kicks the shared switch rails (vpl and vnh) and, through the switch nodes, the sink gate line vsink, and the kick moves the other bridge's current for several ns. Whether a kick lands before or after the other bridge's edge depends on the sign of the RF, which gives a step in the transfer at zero that reads as compression. The comparator outputs' duty cycle itself was straight within 0.1 % over the same sweep.

Chopping added a second source. Comparator A sees +LO and B sees -LO, so with the same chop phase they decide at each crossing on opposite internal edges, whose delays differ by about 0.5 ns. Their bridges then switched that far apart at every crossing, the edge bump grew to 190 mV at 100 mV, and the steering devices left saturation by 150 mV.

## Fix

Each bridge has its own switch rails, and comparator B takes the chop phases the other way round, so both decide on the same internal edge. The mixer bench (`signoff sim signoff/ottava.toml ehmix --corner tt -j 2`) then gave mix_cubic of -0.19 at tt and 50 to 100 mV gains within 0.3 % of each other, c near 0.005.

What is left varies with the corner and with the front end: the final design gives the mix_cubic figures in the mixer's corner table of the report. A copy with an ideal comparator core (a tanh of the pair's gate voltages) and one with clk held still show a duty-cycle compression of about 2 % at the comparator outputs at tt, so the remainder sits in the input network or the latch path and is not the comparators' speed. A stiffer sink gate line (its own low-pass in each bridge) was not tried, because it adds a pole to the input common-mode loop.
