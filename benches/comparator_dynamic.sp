comparator duty cycle at the LO crossings
.include $ROOT/circuits/ehmix.sp

.param vicm={0.55*vdd} running=1

* supply behind the header resistance
vsup sup 0 {vdd}
rheader sup vdd 5
cdecouple vdd 0 2n

* bias block stand-in, 10 uA with 10 Mohm compliance
ibias 0 ibias 10u
rbias ibias 0 10meg
vpd pd 0 0

* LO, 25 MHz, 0.5 V peak differential, RF pins at the common mode, all through 50 ohm
vlop lop_src 0 sin(0.8 0.25 25meg 0 0 90)
vlon lon_src 0 sin(0.8 -0.25 25meg 0 0 90)
rlop lop_src lo_p 50
rlon lon_src lo_n 50
vrfp rfp_src 0 0.8
vrfn rfn_src 0 0.8
rrfp rfp_src rf_p 50
rrfn rfn_src rf_n 50

* clk as the quantizer sends it, or held low for the unchopped comparator
vclk clk_src 0 pulse({vdd*running} 0 15n 100p 100p 19.9n 40n)
rclk clk_src clk 300
cclk clk 0 50f

* integrator stand-in, virtual grounds held at vicm
vvgp vgp 0 {vicm}
vvgn vgn 0 {vicm}

* input common-mode loop stand-in, one sink unit on 10 uA
isink 0 vsink 10u
xmsink vsink vsink 0 0 sg13_lv_nmos w=2u l=2u

xdut rf_p rf_n lo_p lo_n clk vgp vgn vsink ibias pd vdd 0 ehmix

.option method=gear reltol=1e-4
.save v(xdut.ap) v(xdut.an) v(xdut.bp) v(xdut.bn)

.control
set num_threads=1
let duty = vector(4)

* high time of each latch pair over two LO periods, chopped and then with clk held
* The chopped run takes 0.1 ns steps at reltol 1e-4, which moved no sample's high time by more
* than 0.3 ps against 0.05 ns steps, while 0.2 ns steps or reltol 1e-3 moved it by up to
* 0.9 ps. The unchopped figure spreads by 19 mV, so its run takes the coarse settings.
let k = 0
while k < 2
  let mode = 1 - k
  alterparam running = $&mode
  reset
  if k = 0
    option reltol=1e-4
    tran 0.1n 116n
  else
    option reltol=1e-3
    tran 0.2n 116n
  end
  let da = v(xdut.ap) - v(xdut.an)
  let db = v(xdut.bp) - v(xdut.bn)
  let ra1 = 1e9
  let fa1 = 1e9
  let ra2 = 1e9
  let fa2 = 1e9
  let rb1 = 1e9
  let fb1 = 1e9
  let rb2 = 1e9
  let fb2 = 1e9
  meas tran ra1 when da=0 rise=2
  meas tran fa1 when da=0 fall=2
  meas tran ra2 when da=0 rise=3
  meas tran fa2 when da=0 fall=3
  meas tran rb1 when db=0 rise=2
  meas tran fb1 when db=0 fall=2
  meas tran rb2 when db=0 rise=3
  meas tran fb2 when db=0 fall=3
  * An edge that is missing leaves its measure at 1e9, which the wrap below would hide, so
  * such a run reads 1e9 ps and can never pass.
  let missing = (ra1 + fa1 + ra2 + fa2 + rb1 + fb1 + rb2 + fb2) gt 1
  let highs_a = ((fa2 - ra2) + (fa1 - ra1))/2
  let highs_b = ((fb2 - rb2) + (fb1 - rb1))/2
  let ha = (highs_a - 40e-9*floor(highs_a/40e-9) - 20e-9)*1e12
  let hb = (highs_b - 40e-9*floor(highs_b/40e-9) - 20e-9)*1e12
  let duty[2*k] = ha + 1e9*missing
  let duty[2*k+1] = hb + 1e9*missing
  destroy all
  let k = k + 1
end

* Each picosecond of high time moves the mean bridge current by 2 I_mix / T, which the loop
* balances at the design slope of 3 I_u per 125 mV, with I_mix = 78.5 I_u.
let mv_per_ps = 2*78.5*0.125/3/40e-9*1e-12*1000
let cmp_duty_a_ps = duty[0]
let cmp_duty_b_ps = duty[1]
let cmp_dynamic_mv = (duty[0] + duty[1])*mv_per_ps
let cmp_unchopped_mv = (duty[2] + duty[3])*mv_per_ps
echo "cmp_duty_a_ps = $&cmp_duty_a_ps"
echo "cmp_duty_b_ps = $&cmp_duty_b_ps"
echo "cmp_dynamic_mv = $&cmp_dynamic_mv"
echo "cmp_unchopped_mv = $&cmp_unchopped_mv"
.endc
.end
