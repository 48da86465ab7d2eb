* Pin sources of the macro

* supply, through package and bond wire
Vsupply vdd_src 0 {vdd}
Rsupply vdd_src vdd 0.2
Vbench vbench 0 {vdd}

* LO, 0.5 V peak differential, 50 ohm a side. It starts at its peak, where both comparators and
* the LO squarer are decided, so that the operating point has no node balanced on a crossing.
Vlop lo_p_src 0 sin(0.8 0.25 25meg 0 0 90)
Vlon lo_n_src 0 sin(0.8 -0.25 25meg 0 0 90)
Rlop lo_p_src lo_p 50
Rlon lo_n_src lo_n 50

* RF at 50 MHz in phase (peaks at the LO zero crossings), and an LO leak, in quadrature at leak_phase 180
Vrfp rf_p_tone 0 sin(0.8 {rf_mv/2000} 50meg 0 0 270)
Vrfn rf_n_tone 0 sin(0.8 {-rf_mv/2000} 50meg 0 0 270)
Vleakp rf_p_src rf_p_tone sin(0 {leak_mv/2000} 25meg 0 0 {leak_phase})
Vleakn rf_n_src rf_n_tone sin(0 {-leak_mv/2000} 25meg 0 0 {leak_phase})
Rrfp rf_p_src rf_p 50
Rrfn rf_n_src rf_n 50

* iref, 10 uA from a PMOS mirror on the bench supply
Iset iset_gate 0 10u
XMbench_diode iset_gate iset_gate vbench vbench sg13_lv_pmos w=20u l=2u
XMbench_out iref_out iset_gate vbench vbench sg13_lv_pmos w=20u l=2u
Viref iref_out iref 0

* power-down pin, 1 ns edges through 1 kohm
Vpd pd_src 0 pwl(0 {pd_level} {pd_release} {pd_level} {pd_release + 1n} 0)
Rpd pd_src pd 1k
