# Comparator outputs skewed by 0.8 ns

The two single-ended second-stage copies drove outp and outn 0.4 to 0.8 ns apart, because a copy's mirror output turns off much more slowly than it turns on. Any bridge driver then either left both switches of a pair open or closed for that long.

A 10 uA bleed on each mirror diode, with a matching sink on its output, keeps the diode conducting. The skew fell to 14 ps at tt. With the output inverters later set for the corners it is 50 ps at tt, 330 ps at ss_cold and 500 ps at ff_hot, which the saturated switches tolerate because they share the current evenly while both conduct.
