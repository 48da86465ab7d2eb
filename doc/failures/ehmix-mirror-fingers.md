# Tail currents 28 % high

The comparator tails came out at 129 uA and 47.5 uA against 100 uA and 40 uA. They were drawn with 10 um fingers while the bias diode is a single 2 um finger, and the narrow-width shift of the threshold does not cancel between them.

Every NMOS bias device is now a number of 2 um fingers of the same length as the diode, and the tails land within 2 % of their ratio.
