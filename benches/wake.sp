* ottava wake-up from power-down

.include $ROOT/circuits/ehmix.sp
.include $ROOT/circuits/integrator.sp
.include $ROOT/circuits/quantizer.sp
.include $ROOT/circuits/ottava.sp
.include $ROOT/benches/dwa_pointer_cosim.sp

* RF off, LO running, pd released at 1 us
.param rf_mv=0 leak_mv=0 leak_phase=180 pd_level={vdd} pd_release=1u
.include $ROOT/benches/pins.sp
Xdut vdd 0 rf_p rf_n lo_p lo_n iref pd q0 q1 q2 clk_out ottava
Cpin0 q0 0 50f
Cpin1 q1 0 50f
Cpin2 q2 0 50f
Cpinclk clk_out 0 500f

* output common mode, a probe that loads nothing
Bcm cm 0 v=(v(xdut.intp)+v(xdut.intn))/2

.option method=gear klu
.control
set num_threads=1

* Loosen the truncation tolerance that the co-simulation bridges cut to 1, as the loop decks do.
set xtrtol=3
save i(vsupply) i(viref) v(cm) v(xdut.intp) v(xdut.intn)
tran 0.25n 2.4u

* power-down current, vdd and iref together
meas tran supply_pd avg i(vsupply) from=300n to=950n
meas tran iref_pd avg i(viref) from=300n to=950n
let pd_current_ua = (iref_pd - supply_pd) * 1e6
print pd_current_ua

* common mode from 400 ns after release, averaged over each LO period
* The average removes the mixer's edge bumps, which recur at every LO zero crossing. A measure
* that fails leaves 1e9 V behind, so it can never pass.
meas tran cm_final avg v(cm) from=2.0u to=2.4u
let start = 1.4e-6
let worst = 0
while start < 2.35e-6
  let stop = start + 40e-9
  let cm_period = 1e9
  meas tran cm_period avg v(cm) from=$&start to=$&stop
  let error = abs(cm_period - cm_final)
  let worst = (error gt worst) * error + (error le worst) * worst
  let start = stop
end
let cm_error_mv = 1e3 * worst
print cm_error_mv
let cm_final_mv = cm_final * 1e3
print cm_final_mv
meas tran cm_high max v(cm) from=2.0u to=2.4u
meas tran cm_low min v(cm) from=2.0u to=2.4u
let cm_ripple_mv = 1e3 * (cm_high - cm_low)
print cm_ripple_mv
.endc
.end
