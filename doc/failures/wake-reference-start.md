# Wake-up: unit current and common mode late behind the reference

## What failed

With the switched-capacitor reference in place, `signoff sim signoff/ottava.toml wake --corner tt` read a DAC unit current 1.40 % from its final value in some LO period after 400 ns (row reference_wake, at most 1 %) and a common-mode error of 7.95 mV, against 1.08 mV before. At ss_cold the same deck read 95.3 % and 35.6 mV, so both rows missed there. The figures come from the schematic.

## Cause

A copy of the wake deck under `build/` wrote the reference's nodes, clk, the virtual grounds, vsink and the mixer's bias lines for each LO period. At ss_cold clk first rose 160 ns after pd fell: the quantizer's ibias line and the starved stages' references carried 0.5 pF capacitors each and charged from 10 uA. Until clk ran, the switched load drew nothing and the reference sat at zero current, and its gate line then took another 100 ns to come down from the rail. The mixer takes its comparators' bias, its source line vbp and its switch rails from ib_mix, so it started 250 ns after release. Its sources then drove vgp and vgn to 1.07 V, because the NMOS switch rail vnh is charged by a copy of vbp and rose only after the sources were on. With the virtual grounds at the supply from 240 to 440 ns the DAC unit's source had no headroom, which gave the 95 % figure.

A second copy with ib_mix taken straight from pbias, as iref's mirrors did before, still read 16.8 mV and 5.5 % at ss_cold. The mixer's own start-up therefore needs its bias within about 50 ns of release at that corner.

## Fix

Until clk has run about three periods, replicas fed from iref hold the reference at the current of tt: four PMOS units beside the reference diode take 55 uA from the iref diode, vctl sits on an NMOS replica of its transistor, and the amplifier senses vr on both sides. A small capacitor pumped by the two clk phases counts the periods through a Schmitt trigger. The quantizer's three bias capacitors went from 18 um to 6 um a side, so clk starts within about 70 ns at ss_cold. ib_mix is now within 10 % of final 60 ns after release at ss_cold, and the loop trims the rest by about 300 ns. The DAC unit's source also needed headroom (see dac-unit-headroom.md).

With the DAC's final sizing, `signoff sim signoff/ottava.toml wake` then read a common-mode error of 0.87, 6.02 and 0.44 mV and a unit error of 0.048, 0.105 and 0.047 % at tt, ss_cold and ff_hot, with 0.60 uA of power-down current at ff_hot. `signoff sim benches/crossed.toml wake` read 3.77 mV and 0.39 % at ss_cold_bcs, 1.07 mV and 0.17 % at ff_slow_hot_wcs, 3.21 mV and 0.93 % at ss_slow_hot, 1.31 mV and 0.05 % at sf, and 0.62 mV and 0.03 % at fs.
