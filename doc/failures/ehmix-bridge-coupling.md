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

Holding the virtual grounds did not remove the kink, so neither the integrator nor the edge bump caused it. With ideal voltages on the shared bias lines the transfer was straight. At small amplitude both bridges switch within a few tens of ps of each other. Every edge kicks the shared switch rails (vpl and vnh) and, through the switch nodes, the sink gate line vsink, and the kick moves the other bridge's current for several ns. Whether a kick lands before or after the other bridge's edge depends on the sign of the RF, which gives a step in the transfer at zero that reads as compression. The comparator outputs' duty cycle itself was straight within 0.1 % from 5 to 60 mV.

Chopping added a second source. Comparator A sees +LO and B sees -LO, so with the same chop phase they decide at each crossing on opposite internal edges, whose delays differ by about 0.5 ns. Their bridges then switched that far apart at every crossing, the edge bump grew to 190 mV at 100 mV, and the steering devices left saturation by 150 mV.

## Fix

Each bridge has its own switch rails, and comparator B takes the chop phases the other way round, so both decide on the same internal edge. The mixer bench (`signoff sim signoff/ottava.toml ehmix --corner tt -j 2`) then gave mix_cubic of -0.19 at tt and 50 to 100 mV gains within 0.3 % of each other, c near 0.005.

What is left varies with the corner. The final design gives, with the same bench and `benches/crossed.toml` for the crossed corners (c from the 0, 50 and 100 mV means of the mixer bench, in full scale of 12 uA):

| Corner | mix_cubic, per V^2 | c |
|---|---|---|
| tt | -0.76 | 0.020 |
| ss_cold | +0.07 | -0.013 |
| ff_hot | -1.20 | 0.027 |
| ff_slow_hot_wcs | -1.05 | 0.018 |
| ss_cold_bcs | +0.06 | -0.014 |
| ss_slow_hot | +1.09 | -0.037 |
| sf | -1.40 | 0.033 |
| fs | -0.30 | 0.002 |

This misses the design aim (mix_cubic near 0.3 and c of 0.005). With held virtual grounds, a copy with an ideal comparator core (a tanh of the pair's gate voltages) and one with clk held both still compress the comparator outputs' duty cycle by about 2 % from 25 to 125 mV at tt, against 0.2 % for an ideal limiter on the same summing network. Ideal supply, bias lines, sink gate, source impedance and linear resistors in place of rsil each left it in place, and so did a faster preamp or second stage. The remainder therefore sits in the input chopper or the latch path, and it is not found yet. Under mismatch the cubic term also spreads (1.64 per V^2 sigma over 20 samples at tt), because a sample's offset moves the kink.

## Replica rails

The rails that track the switches (see the steering headroom note) raised the mixer bench's cubic term. With `signoff sim signoff/ottava.toml ehmix --corner C -j 1` and `benches/crossed.toml` (schematic), c from the 0, 50 and 100 mV means is:

| Corner | mix_cubic, per V^2 | c | c before |
|---|---|---|---|
| tt | -1.22 | 0.031 | 0.020 |
| ss_cold | -0.25 | -0.011 | -0.013 |
| ff_hot | -1.58 | 0.037 | 0.027 |
| ff_slow_hot_wcs | -0.85 | 0.019 | 0.018 |
| ss_cold_bcs | -0.15 | -0.014 | -0.014 |
| ss_slow_hot | +0.69 | -0.026 | -0.037 |
| sf | -1.64 | 0.032 | 0.033 |
| fs | -0.58 | 0.012 | 0.002 |

Every row is from the final design, with 2 pF on each NMOS rail. The scratch copies and the loop run below had 4 pF there, which moved c by at most 0.005 at the locked corners. Scratch copies of the mixer and its bench under `build/` (not kept), each run once at tt with the same bench, split the change:

| Copy | Steering saturation, mV | c |
|---|---|---|
| the design before, narrow-diode rails | -14.2 | 0.020 |
| narrow-diode PMOS rails, replica NMOS rails | -10.4 | 0.019 |
| replica PMOS rails, narrow-diode NMOS rails | 26.8 | 0.029 |
| replica rails, PMOS drop 15 um, NMOS drop 1 um by 2 um | -18.7 | 0.027 |
| replica rails, PMOS drop 12.5 um, NMOS drop 0.78 um by 2 um | 32.2 | 0.035 |
| replica rails as built (PMOS drop 11.4 um) | 27.3 | 0.031 |
| as built, 8 pF in place of 4 pF on each vpl | 23.9 | 0.032 |

The PMOS rails carry the change. It does not follow the source node's level, since the three PMOS drops moved that node by about 50 mV without a trend in c, and it does not come from the rail's ripple, since twice the capacitance left c in place. What is left between the two rails is their impedance at low frequency. The narrow diode carried only a few uA once the switch gates' pumped charge was taken off, so vpl moved with the pumped current, and the replica, at 33 uA, holds it. If the pumped charge changes with the RF amplitude, the old rail shifted the source nodes with it, and that may have cancelled part of the compression that the mixer has without it. This was not tested.

The loop confirms it. The loop bench at tt was run in two parts from a configuration under `build/` that includes the project's, `python3 benches/loop.py --tones 0` and `--tones 50 100`, so that no more than two ngspice processes ran at once. Its corrected means were +0.00015, 0.41405 and 0.80848 of full scale, which give c = 0.051 (`compression` of the loop's measurement code), against 0.045 from 0.00005, 0.4122 and 0.80722 in the last CI run with the narrow-diode rails. The mixer bench's c rose by 0.011 and the loop's by 0.006, so the part the loop adds fell from 0.025 to 0.020, which is what more saturation margin on the switches should give. The 50 and 100 mV decks both stopped once on a time step too small, at 2.2 and 2.6 us, and ran through at 0.24 ns. Their repeats took 1,167 and 1,237 CPU seconds for 161 cycles, 7.2 and 7.7 s a cycle, against 6.9 s a cycle for the 50 mV deck of that CI run at 0.25 ns.

One more copy, with the PMOS rails at 20 uA (replica 6.4 um, drop 4.5 um), set the source nodes 11 mV lower than the design and gave c = 0.026 with 4.8 mV left on the PMOS switches. Leaving out the copy whose sinks were in triode, c follows the sources' worst drain margin at tt:

| Sources' margin, mV | 73 | 72 | 63 | 55 | 52 | 38 |
|---|---|---|---|---|---|---|
| c | 0.019 | 0.020 | 0.026 | 0.029 | 0.031 | 0.035 |

So the sources' output conductance at the edge of saturation carries much of the mixer's compression, through the source nodes' bumps at the edges, which depend on how far apart the two bridges switch. The narrow-diode rails left the most margin on the sources and put the PMOS switches in triode instead. The next step is a source that keeps its current with less drain voltage, or a source node held against the edge bumps, rather than another split of the PMOS budget, which is about 80 mV in all at tt.

A copy with 2 pF from each source node to vdd, to hold the node against the edge bumps, did the opposite: saturation margin 53 mV at tt, but c = 0.066 and 11.88 uA at 125 mV. More charge on the source node at each edge compresses more. A last copy halved the source node's own capacitance instead, with sources (and their mirror) of half the width at 1 um length: c = 0.044, with 45 mV on the sources. The shorter source conducts more at its drain, which outweighed the smaller node. Both the node's charge and the source's output conductance take part, so the lever is a source with a high output resistance whose node carries less capacitance, for example a cascoded source. That was not tried.

Not fixed: the mixer bench's c stays at 0.031 at tt and the loop's at 0.051, against 0.01.
