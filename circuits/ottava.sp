* ottava top level

.subckt ottava vdd vss rf_p rf_n lo_p lo_n iref pd q0 q1 q2 clk_out

Xbias iref pd pdb clk vdd vss vdd_mix vdd_ota vdd_qnt vdd_dac vdd_dig ib_mix ib_ota ib_qnt ib_dac ib_icm vcm vicm bias
Xmix rf_p rf_n lo_p lo_n clk vgp vgn vsink ib_mix pd vdd_mix vss ehmix
Xint vgp vgn intp intn vcm vicm vsink ib_ota ib_icm pd vdd_ota vss integrator
Xqnt intp intn lo_p lo_n q0 q1 q2 clk clk_b ib_qnt vcm pd vdd_qnt vss quantizer
Xptr clk_b pdb q0 q1 q2 sel0 sel1 sel2 vdd_dig vss dwa_pointer
Xdac sel0 sel1 sel2 vgp vgn vsink ib_dac pd vdd_dac vss dac

* clk_out pin driver
XMOP1 clk_mid clk vdd_qnt vdd_qnt sg13_lv_pmos w=2u l=0.13u      ; light load on clk
XMON1 clk_mid clk vss vss sg13_lv_nmos w=1u l=0.13u
XMOP2 clk_out clk_mid vdd_qnt vdd_qnt sg13_lv_pmos w=8u l=0.13u  ; pin load of about 0.5 pF
XMON2 clk_out clk_mid vss vss sg13_lv_nmos w=4u l=0.13u

* wire estimates
cw_vgp vgp vss 30f
cw_vgn vgn vss 30f
cw_intp intp vss 30f
cw_intn intn vss 30f
cw_vsink vsink vss 60f
cw_clk clk vss 20f
cw_clk_b clk_b vss 30f
cw_sel0 sel0 vss 15f
cw_sel1 sel1 vss 15f
cw_sel2 sel2 vss 15f
cw_q0 q0 vss 15f
cw_q1 q1 vss 15f
cw_q2 q2 vss 15f

.ends ottava
