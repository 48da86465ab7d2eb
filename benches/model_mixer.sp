Mixer transfer and comparator delays for the model
.include $ROOT/circuits/ehmix.sp
.include $ROOT/circuits/integrator.sp

* The LO starts at its peak so that both comparators start decided, and each ramp
* starts low enough to stay inside the integrator's swing. The bias current is the
* reference's settled DAC current at the corner, which the bench passes in.
.param arf=0 running=1 vstart={-3.6*arf} ibias_ua=10
* C_int of the integrator at the corner's MIM density
.param cint={2134.44*cap_carea + 184.8*40e-18}

* supplies behind their headers
vsmix smix 0 {vdd}
rhmix smix vdd_mix 5
cdmix vdd_mix 0 2n
vsota sota 0 {vdd}
rhota sota vdd_ota 5
cdota vdd_ota 0 2n

* integrating capacitance at the corner, in pF
vcint cint_pf 0 {cint*1e12}

* bias block stand-ins with 10 Mohm compliance, dividers of about 50 kohm
imix 0 ib_mix {ibias_ua*1e-6}
rmix ib_mix 0 10meg
iicm 0 ib_icm {ibias_ua*1e-6}
ricm ib_icm 0 10meg
iota 0 ib_ota 10u
rota ib_ota 0 10meg
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 50k
vvicm vicm_src 0 {0.55*vdd}
rvicm vicm_src vicm 50k
vpd pd 0 0

* LO, 25 MHz, 0.5 V peak differential, falling zero crossings at 10 ns and rising at 30 ns
vlop lop_src 0 sin(0.8 0.25 25meg 0 0 90)
vlon lon_src 0 sin(0.8 -0.25 25meg 0 0 90)
rlop lop_src lo_p 50
rlon lon_src lo_n 50

* RF, 50 MHz, peaks at every LO zero crossing
vrfp rfp_src 0 sin(0.8 {arf/2} 50meg 0 0 270)
vrfn rfn_src 0 sin(0.8 {-arf/2} 50meg 0 0 270)
rrfp rfp_src rf_p 50
rrfn rfn_src rf_n 50

* clk as the quantizer sends it, rising 5 ns after each rising LO zero crossing, or held low
* Held low, it starts high and falls at 2 ns, so that every run starts from the operating point of
* the same chop state. Started low, the operating point did not converge at ss_cold.
vclk clk_mid 0 pulse({vdd*running} 0 15n 100p 100p 19.9n 40n)
vclkhold clk_src clk_mid pwl(0 {vdd*(1-running)} 2n {vdd*(1-running)} 2.1n 0)
rclk clk_src clk 300
cclk clk 0 50f

* mixer into the integrator, three latch inputs a side
xmix rf_p rf_n lo_p lo_n clk vgp vgn vsink ib_mix pd vdd_mix 0 ehmix
xint vgp vgn outp outn vcm vicm vsink ib_ota ib_icm pd vdd_ota 0 integrator
cqp outp 0 30f
cqn outn 0 30f

.ic v(outp)={vdd/2+vstart/2} v(outn)={vdd/2-vstart/2} v(vgp)={0.55*vdd} v(vgn)={0.55*vdd}
.option method=gear reltol=1e-4
.save v(cint_pf) v(outp) v(outn) v(xmix.sap) v(xmix.san) v(xmix.sbp) v(xmix.sbn)
.save v(xmix.ap) v(xmix.an) v(xmix.bp) v(xmix.bn)

.control
set num_threads=1
let t1 = 20n
let t2 = 60n

* in-phase sweep with the chop running, then RF off with clk held low
* Each window is one LO period from 5 ns after a clk edge, away from the mixer's edges.
let k = 0
while k < 4
  let arf = 0.0625*k
  let mode = 1
  if k = 3
    let arf = 0
    let mode = 0
  end
  alterparam arf = $&arf
  alterparam running = $&mode
  reset
  echo "model_mixer: $&arf V in phase, chop $&mode"
  tran 0.1n 60n
  let cint = 1e9
  meas tran cint find v(cint_pf) at=1n
  let vdiff = v(outp) - v(outn)
  let vd1 = 1e9
  let vd2 = 1e9
  meas tran vd1 find vdiff at=$&t1
  meas tran vd2 find vdiff at=$&t2
  let iua = cint*1e-12/2*(vd2 - vd1)/(t2 - t1)*1e6

  * each comparator's delay from its summing node's crossing to its hold latch's crossing
  * A's input rises through 30 ns and falls through 50 ns; B's falls through 30 ns and rises through 50 ns.
  let sa = v(xmix.sap) - v(xmix.san)
  let sb = v(xmix.sbp) - v(xmix.sbn)
  let oa = v(xmix.ap) - v(xmix.an)
  let ob = v(xmix.bp) - v(xmix.bn)
  let sar = 1e9
  let oar = 1e9
  let saf = 1e9
  let oaf = 1e9
  let sbf = 1e9
  let obf = 1e9
  let sbr = 1e9
  let obr = 1e9
  meas tran sar when sa=0 rise=1 from=25n
  meas tran oar when oa=0 rise=1 from=25n
  meas tran saf when sa=0 fall=1 from=45n
  meas tran oaf when oa=0 fall=1 from=45n
  meas tran sbf when sb=0 fall=1 from=25n
  meas tran obf when ob=0 fall=1 from=25n
  meas tran sbr when sb=0 rise=1 from=45n
  meas tran obr when ob=0 rise=1 from=45n
  if mode = 1
    if k = 0
      echo "i_mean_ua_0 = $&iua"
    end
    if k = 1
      echo "i_mean_ua_62p5 = $&iua"
    end
    if k = 2
      echo "i_mean_ua_125 = $&iua"
    end
    if k = 0
      echo "cint_pf = $&cint"

      * slope of A's summing node through its rising crossing, which sets how far noise moves it
      let ta = sar - 0.5n
      let tb = sar + 0.5n
      let sa1 = 1e9
      let sa2 = 1e9
      meas tran sa1 find sa at=$&ta
      meas tran sa2 find sa at=$&tb
      let lo_slope_v_ns = sa2 - sa1
      echo "lo_slope_v_ns = $&lo_slope_v_ns"
      let da_rise = (oar - sar)*1e9
      let da_fall = (oaf - saf)*1e9
      let db_rise = (obr - sbr)*1e9
      let db_fall = (obf - sbf)*1e9
      echo "chopped_rise_a_ns = $&da_rise"
      echo "chopped_fall_a_ns = $&da_fall"
      echo "chopped_rise_b_ns = $&db_rise"
      echo "chopped_fall_b_ns = $&db_fall"
    end
  else
    let da_rise = (oar - sar)*1e9
    let da_fall = (oaf - saf)*1e9
    let db_rise = (obr - sbr)*1e9
    let db_fall = (obf - sbf)*1e9
    echo "unchopped_rise_a_ns = $&da_rise"
    echo "unchopped_fall_a_ns = $&da_fall"
    echo "unchopped_rise_b_ns = $&db_rise"
    echo "unchopped_fall_b_ns = $&db_fall"
  end
  destroy all
  let k = k + 1
end
.endc
.end
