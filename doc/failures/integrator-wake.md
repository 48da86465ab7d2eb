# Integrator: virtual grounds pulled low during wake-up

## What failed

In the wake-up bench the outputs rise to about 0.8 V (1.03 V at ff_hot) within 3 ns of pd release, then fall. The virtual grounds follow them through the integrating capacitors down to about 0.05 V (slightly below vss at ff_hot), the input pair turns off and both outputs sit near vss for about 50 ns before the loops take over.

## Cause

The second stage has its gates at vss when the header turns on, so it charges the outputs before the first stage and the bias lines are up (the ibias line carries about 2 pF of gates, estimated from their areas, and takes about 30 ns). When the outputs come back down, the virtual grounds drop by about 0.6 times the output step, and below roughly 0.45 V the input pair can no longer pull the outputs up. Only the bridge sources can lift the virtual grounds then, and the stand-in sources, mirrored from a 10 uA reference into 5 pF of gates, need 150 to 170 ns to reach their full current. With the first input common-mode loop the sinks also came up ahead of the sources, which pulled the virtual grounds down further.

## Fix

The sink diode now takes only the sense-side current, so the sinks stay off until the virtual grounds are back near vicm. Removing the first-stage pull-downs was tried and changed nothing. The output common mode is within 10 mV of its final value 171 ns (tt), 153 ns (ss_cold) and 176 ns (ff_hot) after pd release. The time is set mostly by how fast the bridge sources start.

## Step check

The transient uses a 0.2 ns step limit. At tt a run with 0.1 ns gave the same settling time (170.955 against 170.958 ns) and the same error at 400 ns (0.043 mV), and took 38 s of analysis against 17 s.
