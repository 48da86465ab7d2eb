comparator offset at the summing node
.include $ROOT/circuits/ehmix.sp

.param vicm={0.55*vdd}

* supply behind the header resistance
vsup sup 0 {vdd}
rheader sup vdd 5
cdecouple vdd 0 2n

* bias block stand-in, 10 uA with 10 Mohm compliance
ibias 0 ibias 10u
rbias ibias 0 10meg
vpd pd 0 0

* LO pins ramped up and back down through the trip points in each chop state, RF pins at the
* common mode, all through 50 ohm
* The run starts from a wide LO difference, where the operating point converges in most samples
* without ngspice's transient fallback, and reaches the ramps' start 20 ns before the first ramp.
vlop lop_src 0 pwl(0 1.05 10n 1.05 20n 0.788 40n 0.788 340n 0.812 640n 0.788 700n 0.788 1000n 0.812 1300n 0.788)
vlon lon_src 0 pwl(0 0.55 10n 0.55 20n 0.8)
rlop lop_src lo_p 50
rlon lon_src lo_n 50
vrfp rfp_src 0 0.8
vrfn rfn_src 0 0.8
rrfp rfp_src rf_p 50
rrfn rfn_src rf_n 50

* clk low for the first pair of ramps and high for the second, through the quantizer driver's
* impedance
vclk clk_src 0 pwl(0 0 650n 0 650.1n {vdd})
rclk clk_src clk 300

* integrator stand-in, virtual grounds held at vicm
vvgp vgp 0 {vicm}
vvgn vgn 0 {vicm}

* input common-mode loop stand-in, one sink unit on 10 uA
isink 0 vsink 10u
xmsink vsink vsink 0 0 sg13_lv_nmos w=2u l=2u

* the comparators sit in the mixer, loaded by their own drivers
xdut rf_p rf_n lo_p lo_n clk vgp vgn vsink ibias pd vdd 0 ehmix

.option method=gear reltol=1e-4
.save v(xdut.sap) v(xdut.san) v(xdut.ap) v(xdut.an) v(vdd)

.control
set num_threads=1
let trip = vector(2)

* ramp the LO difference through comparator A's trip points in each chop state
* A DC sweep stops at the trip point in some mismatch samples, so the sweep is a transient ramp
* of 80 uV a ns over +-10.7 mV at the summing node. The comparator lags the ramp by about 8 ns,
* and the mean of the rising and the falling ramp removes the lag.
* The bridge switches on the first output edge and off on the last, and splits its current
* while both switches conduct, so its threshold is the mean of the two output trip points.
tran 1n 1300n
let vnode = v(xdut.sap) - v(xdut.san)
let vmid = v(vdd)/2
let vtop = v(xdut.ap) - vmid
let vbottom = v(xdut.an) - vmid
let k = 0
while k < 2
  let start = (k*660 + 30)*1e-9
  let stop = (k*650 + 650)*1e-9
  let up_p = 1e9
  let up_n = 1e9
  let down_p = 1e9
  let down_n = 1e9
  meas tran up_p find vnode when vtop=0 cross=1 from=$&start to=$&stop
  meas tran up_n find vnode when vbottom=0 cross=1 from=$&start to=$&stop
  meas tran down_p find vnode when vtop=0 cross=2 from=$&start to=$&stop
  meas tran down_n find vnode when vbottom=0 cross=2 from=$&start to=$&stop
  let trip[k] = (up_p + up_n + down_p + down_n)/4
  let k = k + 1
end

* A trip point outside its own ramp leaves its measure at 1e9, so the figure can never pass.
* The chop moves the decision by the static offset in opposite directions in the two states,
* so their mean is what reaches the duty cycle and their half difference is the raw offset.
let cmp_offset_mv = (trip[0] + trip[1])*500
let cmp_static_mv = (trip[0] - trip[1])*500
echo "cmp_offset_mv = $&cmp_offset_mv"
echo "cmp_static_mv = $&cmp_static_mv"
.endc
.end
