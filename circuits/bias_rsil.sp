* Bias, operating-point variant

* A switched capacitor carries no current at DC, so .op, .ac and .noise benches use this one. An rsil
* of 12.9 kohm, near 1 / (4 f_LO C_s) because each capacitor's voltage ramps from zero to twice V_R,
* stands in for the capacitors and their switches. It matches the settled transient at tt only: the
* switched load draws a current that follows R C, the rsil one that follows iref alone.
.subckt bias_rsil iref pd pdb clk vdd vss vdd_mix vdd_ota vdd_qnt vdd_dac vdd_dig ib_mix ib_ota ib_qnt ib_dac ib_icm vcm vicm
Xcore iref pd pdb vdd vss vdd_mix vdd_ota vdd_qnt vdd_dac vdd_dig ib_mix ib_ota ib_qnt ib_dac ib_icm vcm vicm refx refs vdd_b vdd_b bias_core
XRvar refx vss vss rsil w=0.5u l=47u b=19 ; 12.9 kohm
XRsense refx refs vss rsil w=0.5u l=50.6u b=9 ; stands in for the sense switches
cw_clk clk vss 10f ; wire estimate
.ends bias_rsil

