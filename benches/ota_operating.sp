OTA open loop at the macro's operating point
.include $ROOT/circuits/ehmix.sp
.include $ROOT/circuits/integrator.sp
.include $ROOT/circuits/bias_rsil.sp

* The mixer, the DAC and the OTA's input common-mode loop take the reference's settled currents at
* the corner, which the transient below measures, as in the running macro.
.param ibias_mix=10u ibias_dac=10u ibias_icm=10u

* The reference runs first, with the OTA's side unpowered, and that side's operating point follows.
.param powered=0
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vpd pd 0 0

* iref from a PMOS mirror on a bench supply
vbench vbench 0 {vdd}
iset iset_gate 0 10u
XMbench_diode iset_gate iset_gate vbench vbench sg13_lv_pmos w=20u l=2u
XMbench_ref irefsc iset_gate vbench vbench sg13_lv_pmos w=20u l=2u

* switched-capacitor reference from power-down release, as in the loop decks
vpdsc pdscsource 0 pwl(0 {vdd} 10n {vdd} 11n 0)
rpdsc pdscsource pdsc 1k
vclk clksource 0 pulse(0 {vdd} 34n 1n 1n 19n 40n)
rclk clksource clkin 1k
XMci1p clkmid clkin vdd vdd sg13_lv_pmos w=1u l=0.13u
XMci1n clkmid clkin 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMci2p clksc clkmid vdd vdd sg13_lv_pmos w=4u l=0.13u
XMci2n clksc clkmid 0 0 sg13_lv_nmos w=2u l=0.13u
cclk clksc 0 150f
Xsc irefsc pdsc pdbsc clksc vdd 0 mixsc otasc qntsc dacsc digsc ibmixsc ibotasc ibqntsc ibdacsc ibicmsc vcmsc vicmsc bias
vmetermix ibmixsc mixin 0
XMmix mixin mixin 0 0 sg13_lv_nmos w=2u l=2u
vmeterdac ibdacsc dacin 0
XMdac dacin dacin 0 0 sg13_lv_nmos w=4u l=8u
XMota ibotasc ibotasc 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMqnt ibqntsc ibqntsc 0 0 sg13_lv_nmos w=4u l=4u
vmetericm ibicmsc icmin 0
XMicm icmin icmin 0 0 sg13_lv_nmos w=4u l=1u ng=2

* operating-point variant of the bias block for the OTA's current, vcm, vicm and the block headers
* Its mixer, DAC and input common-mode lines end in diodes, and bench sources at the measured
* currents stand in. The mixer takes its supply through 5 ohm, since on the bias block's header the
* operating point does not converge at ss_cold.
vbenchop vbenchop 0 {vdd*powered}
isetop isetop_gate 0 {10u*powered}
XMbench_opdiode isetop_gate isetop_gate vbenchop vbenchop sg13_lv_pmos w=20u l=2u
XMbench_op irefop isetop_gate vbenchop vbenchop sg13_lv_pmos w=20u l=2u
vsupplyop supplyop 0 {vdd*powered}
rsupplyop supplyop vddop 0.2
Xbias irefop pd pdb clkop vddop 0 vdd_mixb vdd_ota vdd_qnt vdd_dac vdd_dig ibmixop ib_ota ib_qnt ibdacop ibicmop vcm vicm bias_rsil
vclkop clkop 0 0
XMmixop ibmixop ibmixop 0 0 sg13_lv_nmos w=2u l=2u
XMdacop ibdacop ibdacop 0 0 sg13_lv_nmos w=4u l=8u
XMqntop ib_qnt ib_qnt 0 0 sg13_lv_nmos w=4u l=4u
XMicmop ibicmop ibicmop 0 0 sg13_lv_nmos w=4u l=1u ng=2
vsmix smix 0 {vdd*powered}
rhmix smix vdd_mix 5
cdmix vdd_mix 0 2n
imix 0 ib_mix {ibias_mix*powered}
rmix ib_mix 0 10meg
idac 0 ib_dac {ibias_dac*powered}
rdac ib_dac 0 10meg
iicm 0 ib_icm {ibias_icm*powered}
ricm ib_icm 0 10meg

* mixer held between LO crossings, comparator A high and B low, clk low
vlop lop_src 0 {1.05*powered}
vlon lon_src 0 {0.55*powered}
rlop lop_src lo_p 50
rlon lon_src lo_n 50
vrfp rfp_src 0 {0.8*powered}
vrfn rfn_src 0 {0.8*powered}
rrfp rfp_src rf_p 50
rrfn rfn_src rf_n 50
vclkmix clk_src 0 0
rclkmix clk_src clk 300
xmix rf_p rf_n lo_p lo_n clk vgp vgn vsink ib_mix pd vdd_mix 0 ehmix

* DAC held at code 2, as the pointer's bridges drive it
vsel0 sel0_src 0 {vdd*powered}
vsel1 sel1_src 0 {vdd*powered}
vsel2 sel2_src 0 0
rsel0 sel0_src sel0 2k
rsel1 sel1_src sel1 2k
rsel2 sel2_src sel2 2k
xdac sel0 sel1 sel2 vgp vgn vsink ib_dac pd vdd_dac 0 dac

* OTA in its integrator load, inputs driven through the break, virtual grounds AC-grounded
* The integrator's capacitors are placed here, because its own pins tie the OTA inputs to the virtual grounds.
xota inp inn outp outn vcm vicm vsink ib_ota ib_icm pd vdd_ota 0 ota
xcintp outn vgp cap_cmim w=46.2u l=46.2u
xcintn outp vgn cap_cmim w=46.2u l=46.2u
xcvgp vgp 0 cap_cmim w={cvg_w} l={cvg_w}
xcvgn vgn 0 cap_cmim w={cvg_w} l={cvg_w}
xmpdvgp vgp pd 0 0 sg13_lv_nmos w=0.3u l=2u
xmpdvgn vgn pd 0 0 sg13_lv_nmos w=0.3u l=2u
cw_vgp vgp 0 20f
cw_vgn vgn 0 20f
lbreakp inp vgp 10meg
lbreakn inn vgn 10meg
cgroundp vgp 0 1
cgroundn vgn 0 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac -0.5
cdrivep drivep inp 1
cdriven driven inn 1

* Hold the differential operating point with a purely differential servo, so the virtual grounds'
* common mode is left to the input common-mode loop. At AC its current goes into the 1 F grounds.
gservo vgp vgn outp outn 1m

* quantizer latches on the outputs, held in precharge
rqsupply vdd_qnt vddq 5
vlref lref 0 {vdd/2*powered}
vlclk lclk 0 0
xlatch0 outp outn lref lref lclk q0 qb0 pd vddq 0 strongarm
xlatch1 outp outn lref lref lclk q1 qb1 pd vddq 0 strongarm
xlatch2 outp outn lref lref lclk q2 qb2 pd vddq 0 strongarm
cw_outp outp 0 10f
cw_outn outn 0 10f

* Gear for the reference's transient. The operating point converges at ss_cold only by source
* stepping, and at the default reltol.
.option method=gear itl1=1000 rshunt=1e12

.control
set num_threads=1

* settled reference currents, last LO period of 14
echo "ota_operating: reference from power-down release, 560 ns"
tran 1n 560n
let mix = 1e9
let dac = 1e9
let icm = 1e9
let before = 1e9
meas tran mix avg i(vmetermix) from=520n to=560n
meas tran dac avg i(vmeterdac) from=520n to=560n
meas tran icm avg i(vmetericm) from=520n to=560n
meas tran before avg i(vmeterdac) from=440n to=480n
let mix_ua = mix*1e6
let dac_ua = dac*1e6
let icm_ua = icm*1e6
let drift_pct = 100*abs(before/dac - 1)
echo "mix_ua = $&mix_ua"
echo "dac_ua = $&dac_ua"
echo "icm_ua = $&icm_ua"
echo "drift_pct = $&drift_pct"

* An unsettled reference would give the bridges the wrong currents, so stop before any figure.
if drift_pct > 0.5
  echo "error: the reference has not settled, drift $&drift_pct % over two periods"
  quit 1
end

* operating point at those currents
alterparam ibias_mix = $&mix
alterparam ibias_dac = $&dac
alterparam ibias_icm = $&icm
alterparam powered = 1
reset
echo "ota_operating: operating point and open loop"
op
let vg_cm_v = (v(vgp) + v(vgn))/2
let vicm_v = v(vicm)
let vg_cm_error_mv = (vg_cm_v - vicm_v)*1e3
let vsink_v = v(vsink)
let out_cm_v = (v(outp) + v(outn))/2
let cascode_vds_mv = (v(xota.firstp) - v(xota.casp) + v(xota.firstn) - v(xota.casn))/2*1e3
let pair_vds_mv = (v(xota.casp) + v(xota.casn))/2*1e3 - v(xota.tail)*1e3
echo "vg_cm_v = $&vg_cm_v"
echo "vicm_v = $&vicm_v"
echo "vg_cm_error_mv = $&vg_cm_error_mv"
echo "vsink_v = $&vsink_v"
echo "out_cm_v = $&out_cm_v"
echo "cascode_vds_mv = $&cascode_vds_mv"
echo "pair_vds_mv = $&pair_vds_mv"

ac dec 40 100 10g
let adiff = (v(outp) - v(outn))/(v(inp) - v(inn))
let adiff_db = db(adiff)
let adiff_ph = cph(adiff)*180/pi
meas ac gain_db find adiff_db at=1e3
meas ac ugb_hz when adiff_db=0 fall=1
meas ac ugb_phase find adiff_ph at=ugb_hz
let ugb_mhz = ugb_hz/1e6
let pm_deg = 180 + ugb_phase
echo "gain_db = $&gain_db"
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"

rusage time
.endc
.end
