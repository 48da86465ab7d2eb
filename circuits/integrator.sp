* integrator: active-RC around the ota

* side of each square virtual-ground capacitor, 36.5u for 2 pF and 44.7u for 3 pF
.param cvg_w = 36.5u

.subckt integrator vgp vgn outp outn vcm vicm vsink ibias iicm pd vdd vss
xota vgp vgn outp outn vcm vicm vsink ibias iicm pd vdd vss ota

* integrating capacitors
xcintp outn vgp cap_cmim w=46.2u l=46.2u ; 3.2 pF, 100 mV a side for one code step
xcintn outp vgn cap_cmim w=46.2u l=46.2u

* virtual-ground capacitors
xcvgp vgp vss cap_cmim w={cvg_w} l={cvg_w} ; 2.0 pF holds the mixer's edge bump near 80 mV
xcvgn vgn vss cap_cmim w={cvg_w} l={cvg_w}

* power-down pull-downs
xmpdvgp vgp pd vss vss sg13_lv_nmos w=0.3u l=2u ; long and narrow, a few nA of leak at ff_hot
xmpdvgn vgn pd vss vss sg13_lv_nmos w=0.3u l=2u

* wire estimates
cw_vgp vgp vss 20f ; wire estimate
cw_vgn vgn vss 20f ; wire estimate
.ends integrator
