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

* pointer as the kit's cells, in the power-down run only
.include $ROOT/build/flow/dwa_pointer_cells.sp
.if (pointer_cells == 1)
Xcells xdut.clk_b xdut.pdb q0 q1 q2 xdut.sel0 xdut.sel1 xdut.sel2 xdut.vdd_dig 0 dwa_pointer_cells
.endif

* output common mode, a probe that loads nothing
Bcm cm 0 v=(v(xdut.intp)+v(xdut.intn))/2

.option method=gear klu
.control
set num_threads=1

* Loosen the truncation tolerance that the co-simulation bridges cut to 1, as the loop decks do.
set xtrtol=3
save i(vsupply) i(viref) v(cm) v(xdut.intp) v(xdut.intn) @n.xdut.xdac.xunit0.xms.nsg13_lv_pmos[ids] @n.xdut.xdac.xunit0.xmk.nsg13_lv_nmos[ids]
+ @n.xdut.xbias.xcore.xmdac.nsg13_lv_pmos[ids]
tran 0.25n 2.4u

* power-down current with the co-simulated pointer, which draws nothing from vdd_dig
meas tran supply_pd avg i(vsupply) from=300n to=950n
meas tran iref_pd avg i(viref) from=300n to=950n
let pd_cosim_ua = (iref_pd - supply_pd) * 1e6
print pd_cosim_ua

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

* reference and DAC unit start-up, each averaged over LO periods
* The unit's source current is taken from its device, so the measure loads nothing. Its first period
* shows the reference starting from zero, and every period from 400 ns after release on must sit
* within the row's band of its final value.
let unit = abs(@n.xdut.xdac.xunit0.xms.nsg13_lv_pmos[ids])
let reference = abs(@n.xdut.xbias.xcore.xmdac.nsg13_lv_pmos[ids])
let unit_final = 0
let unit_first = 0
let reference_final = 0
let reference_first = 0
meas tran unit_final avg unit from=2.0u to=2.4u
meas tran unit_first avg unit from=1.0u to=1.04u
meas tran reference_final avg reference from=2.0u to=2.4u
meas tran reference_first avg reference from=1.0u to=1.04u
let sink = abs(@n.xdut.xdac.xunit0.xmk.nsg13_lv_nmos[ids])
let sink_final = -1
meas tran sink_final avg sink from=2.0u to=2.4u
let unit_final_ua = unit_final * 1e6
let sink_final_ua = sink_final * 1e6
let unit_first_ua = unit_first * 1e6
let reference_final_ua = reference_final * 1e6
let reference_first_ua = reference_first * 1e6
print unit_first_ua unit_final_ua sink_final_ua reference_first_ua reference_final_ua
let start = 1.4e-6
let worst = 1e9 * (unit_final le 0)
while start < 2.35e-6
  let stop = start + 40e-9
  let unit_period = 1e9
  meas tran unit_period avg unit from=$&start to=$&stop
  let error = abs(unit_period / unit_final - 1)
  let worst = (error gt worst) * error + (error le worst) * worst
  let start = stop
end
let unit_error_pct = 100 * worst
print unit_error_pct

* record for the datasheet's wake-up curve
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(cm) unit

* power-down current with the pointer as the kit's cells
* The routed netlist takes the co-simulated pointer's place behind the logic header, driven by the
* macro's own clk_b, pdb and q, which are all low in power-down. The whole deck with those cells
* beside the co-simulation took 636 CPU seconds at ff_hot against 342 without, so this second run
* covers power-down alone, 200 ns from the operating point. Its last two LO periods agreed with the
* 650 ns window of the full deck within 1 nA.
alterparam pointer_cells=1
reset
save i(vsupply) i(viref) v(xdut.vdd_dig) @n.xdut.xbias.xcore.xhdig.nsg13_lv_pmos[ids]
tran 0.25n 200n
let supply_cells = -1
let iref_cells = 1
let header_cells = 1
let vdd_dig_cells = -1
meas tran supply_cells avg i(vsupply) from=120n to=200n
meas tran iref_cells avg i(viref) from=120n to=200n
meas tran header_cells avg @n.xdut.xbias.xcore.xhdig.nsg13_lv_pmos[ids] from=120n to=200n
meas tran vdd_dig_cells avg v(xdut.vdd_dig) from=120n to=200n
let pd_current_ua = (iref_cells - supply_cells) * 1e6
let pointer_pd_na = abs(header_cells) * 1e9
let vdd_dig_pd_mv = vdd_dig_cells * 1e3
print pd_current_ua pointer_pd_na vdd_dig_pd_mv
.endc
.end
