ehmix in-phase sweep into the integrator
.include $ROOT/circuits/ehmix.sp
.include $ROOT/circuits/integrator.sp

* The LO starts at its peak so that both comparators start decided, and each ramp
* starts low enough to stay inside the integrator's swing.
.param arf=0 aleak=0 vstart={-3.6*arf}
* C_int of the integrator at the corner's MIM density
.param cint={2134.44*cap_carea + 184.8*40e-18}

* supplies behind their headers
vsmix smix 0 {vdd}
rhmix smix vdd_mix 5
cdmix vdd_mix 0 2n
vsota sota 0 {vdd}
rhota sota vdd_ota 5
cdota vdd_ota 0 2n

* integrating capacitance at the corner, in pF, read back by the control block
vcint cint_pf 0 {cint*1e12}

* bias block stand-ins, 10 uA with 10 Mohm compliance, dividers of about 50 kohm
imix 0 ib_mix 10u
rmix ib_mix 0 10meg
iicm 0 ib_icm 10u
ricm ib_icm 0 10meg
iota 0 ib_ota 10u
rota ib_ota 0 10meg
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 50k
vvicm vicm_src 0 {0.55*vdd}
rvicm vicm_src vicm 50k
vpd pd 0 0

* LO, 25 MHz, 0.5 V peak differential
vlop lop_src 0 sin(0.8 0.25 25meg 0 0 90)
vlon lon_src 0 sin(0.8 -0.25 25meg 0 0 90)
rlop lop_src lo_p 50
rlon lon_src lo_n 50

* RF, 50 MHz, peaks at every LO zero crossing, plus an LO-frequency leak in phase with the LO
vrfp rfp_src 0 sin(0.8 {arf/2} 50meg 0 0 270)
vrfn rfn_mid 0 sin(0 {-arf/2} 50meg 0 0 270)
vlkp rfp_mid rfp_src sin(0 {aleak/2} 25meg 0 0 90)
vlkn rfn_src rfn_mid sin(0.8 {-aleak/2} 25meg 0 0 90)
rrfp rfp_mid rf_p 50
rrfn rfn_src rf_n 50

* clk as the quantizer sends it, rising 5 ns after each rising LO zero crossing
vclk clk_src 0 pulse({vdd} 0 15n 100p 100p 19.9n 40n)
rclk clk_src clk 300
cclk clk 0 50f

* mixer into the integrator
xmix rf_p rf_n lo_p lo_n clk vgp vgn vsink ib_mix pd vdd_mix 0 ehmix
xint vgp vgn outp outn vcm vicm vsink ib_ota ib_icm pd vdd_ota 0 integrator

* quantizer stand-in, three latch inputs a side
cqp outp 0 30f
cqn outn 0 30f

.ic v(outp)={vdd/2+vstart/2} v(outn)={vdd/2-vstart/2} v(vgp)={0.55*vdd} v(vgn)={0.55*vdd}
.option method=gear reltol=1e-4
.save v(cint_pf) v(outp) v(outn) v(vdd_mix) v(vgp) v(vgn) v(xmix.psa) v(xmix.psb) v(xmix.nsa) v(xmix.nsb) i(vsmix)

.control
set num_threads=1
setplot const
let amps = vector(6)*0.025
let imean = vector(6)
let margin = vector(6)
let t1 = 40n
let t2 = 80n

* Vdsat of the steering source, sink and conducting switches at the operating point
op
let vds_source = @n.xmix.xmsa.nsg13_lv_pmos[vdss]
let vds_sink = @n.xmix.xmka.nsg13_lv_nmos[vdss]
let vds_pswitch = @n.xmix.xmpa1.nsg13_lv_pmos[vdss]
let vds_nswitch = @n.xmix.xmna2.nsg13_lv_nmos[vdss]
let cap_pf = v(cint_pf)
setplot const
let vdsat_source = op1.vds_source
let vdsat_sink = op1.vds_sink
let vdsat_pswitch = op1.vds_pswitch
let vdsat_nswitch = op1.vds_nswitch
let cint = op1.cap_pf*1e-12
destroy all

* sweep the in-phase amplitude
let k = 0
while k < 6
  let a = amps[k]
  alterparam arf = $&a
  alterparam aleak = 0
  reset
  tran 0.1n 80n
  let vdiff = v(outp) - v(outn)
  meas tran vd1 find vdiff at=$&t1
  meas tran vd2 find vdiff at=$&t2
  let iua = const.cint/2*(vd2 - vd1)/(t2 - t1)*1e6
  let mv = a*1000
  echo "i_mean_ua_$&mv = $&iua"

  * drain-source voltage above the operating point's Vdsat, both bridges, through the edges
  * A switch is held to the higher (PMOS) or lower (NMOS) virtual ground, whichever it drives.
  let psmax = (v(xmix.psa) + v(xmix.psb) + abs(v(xmix.psa) - v(xmix.psb)))/2
  let psmin = (v(xmix.psa) + v(xmix.psb) - abs(v(xmix.psa) - v(xmix.psb)))/2
  let nsmax = (v(xmix.nsa) + v(xmix.nsb) + abs(v(xmix.nsa) - v(xmix.nsb)))/2
  let nsmin = (v(xmix.nsa) + v(xmix.nsb) - abs(v(xmix.nsa) - v(xmix.nsb)))/2
  let vgmax = (v(vgp) + v(vgn) + abs(v(vgp) - v(vgn)))/2
  let vgmin = (v(vgp) + v(vgn) - abs(v(vgp) - v(vgn)))/2
  let headsrc = v(vdd_mix) - psmax - const.vdsat_source
  let headsnk = nsmin - const.vdsat_sink
  let headpsw = psmin - vgmax - const.vdsat_pswitch
  let headnsw = vgmin - nsmax - const.vdsat_nswitch
  meas tran msrc min headsrc from=$&t1 to=$&t2
  meas tran msnk min headsnk from=$&t1 to=$&t2
  meas tran mpsw min headpsw from=$&t1 to=$&t2
  meas tran mnsw min headnsw from=$&t1 to=$&t2
  let imean[k] = iua
  let msteer = (msrc + msnk - abs(msrc - msnk))/2
  let mswitch = (mpsw + mnsw - abs(mpsw - mnsw))/2
  let margin[k] = (msteer + mswitch - abs(msteer - mswitch))/2*1000
  destroy all
  let k = k + 1
end

* slope between 50 and 100 mV against 12 uA per 125 mV
let slope = (imean[4] - imean[2])/0.05
let mix_slope_ratio = slope/(12/0.125)
echo "mix_slope_ratio = $&mix_slope_ratio"

* fit i = c1*A + c3*A^3 by least squares, with means in place of sums
let s2 = mean(amps^2)
let s4 = mean(amps^4)
let s6 = mean(amps^6)
let b1 = mean(imean*amps)
let b3 = mean(imean*amps^3)
let c1 = (b1*s6 - b3*s4)/(s2*s6 - s4*s4)
let c3 = (s2*b3 - s4*b1)/(s2*s6 - s4*s4)
let mix_cubic = c3/c1
echo "mix_cubic = $&mix_cubic"

* worst saturation margin over the sweep, sources, sinks and switches
let sat_margin_mv = vecmin(margin)
echo "sat_margin_mv = $&sat_margin_mv"

* RF off, 20 mV of LO on the RF port
alterparam arf = 0
alterparam aleak = 0.02
reset
tran 0.1n 80n
let vdiff = v(outp) - v(outn)
meas tran vl1 find vdiff at=$&t1
meas tran vl2 find vdiff at=$&t2
let leak_ua = const.cint/2*(vl2 - vl1)/(t2 - t1)*1e6
echo "leak_ua = $&leak_ua"
meas tran isup avg i(vsmix) from=$&t1 to=$&t2
let supply_ua = -isup*1e6
echo "supply_ua = $&supply_ua"
.endc
.end
