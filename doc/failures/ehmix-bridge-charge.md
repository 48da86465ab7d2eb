# Mixer charge lost into the integrator

With the integrator as load, the mixer delivered 7.9 uA at 125 mV in place of the 12.3 uA it put into held virtual grounds. Every bridge edge that fell inside another bridge's current pulse met a virtual-ground difference of up to 160 mV. Full-swing gates left the switches in triode, so a source or sink split its current by drain voltage while both switches conducted, and its source node moved by the full virtual-ground difference, which dumped the node charge into the wrong side.

The switches now run in saturation. Their gates swing between vdd and a rail vpl for the PMOS pair and between ground and a rail vnh for the NMOS pair, each set by a narrow diode and held by 4 pF. The source and sink nodes then stay put whichever side takes the current. The drivers close a switch on the first comparator edge and open it on the last, so no source or sink is ever left without a path.

About 8 % of the gain is still lost with the integrator against held virtual grounds at tt. The rails bounce by about 50 mV at each edge, and the steering devices fall below their operating-point Vdsat by up to 69 mV during the edges.
