# Comparator second stage in triode

The offset bench found no trip point in a 30 mV sweep. The second-stage mirror diodes (4u/1.5u) needed 0.82 V of Vsg at 25 uA, which put their drains 40 mV above the pair's sources. The pair ran in triode and the stage had a DC gain of 0.5, although it still switched on the large LO swing in transient runs.

The mirror devices are now 10u/1u, which brings the diode node near 0.6 V at tt. The offset bench then finds both output trip points within 1.1 mV of zero at every corner.
