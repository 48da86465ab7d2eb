* ottava wake-up from power-down

.include $ROOT/circuits/ehmix.sp
.include $ROOT/circuits/integrator.sp
.include $ROOT/circuits/quantizer.sp
.include $ROOT/circuits/ottava.sp
.include $ROOT/benches/dwa_pointer_cosim.sp

* RF off, LO running, pd released at 1 us
.param rf_mv=0 leak_mv=0 pd_level={vdd} pd_release=1u
.include $ROOT/benches/pins.sp
Xdut vdd 0 rf_p rf_n lo_p lo_n iref pd q0 q1 q2 clk_out ottava
Cpin0 q0 0 50f
Cpin1 q1 0 50f
Cpin2 q2 0 50f
Cpinclk clk_out 0 500f

* output common mode, a probe that loads nothing
Bcm cm 0 v=(v(xdut.intp)+v(xdut.intn))/2

.option method=gear reltol=1e-4
.control
set num_threads=1
save i(vsupply) i(viref) v(cm) v(xdut.intp) v(xdut.intn)
tran 0.2n 2.4u

* power-down current, vdd and iref together
meas tran supply_pd avg i(vsupply) from=300n to=950n
meas tran iref_pd avg i(viref) from=300n to=950n
let pd_current_ua = (iref_pd - supply_pd) * 1e6
print pd_current_ua

* common mode from 400 ns after release
meas tran cm_final avg v(cm) from=2.0u to=2.4u
meas tran cm_high max v(cm) from=1.401u to=2.4u
meas tran cm_low min v(cm) from=1.401u to=2.4u
let above = cm_high - cm_final
let below = cm_final - cm_low
let cm_error_mv = 1e3 * ((above gt below) * above + (above le below) * below)
print cm_error_mv
let cm_final_mv = cm_final * 1e3
print cm_final_mv
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
