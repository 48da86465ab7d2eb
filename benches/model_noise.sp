Noise estimate for the model: H-bridges and comparator
.include $ROOT/circuits/ehmix.sp

* Both bridges sit in the mixer and share its bias, so the figure covers the pair,
* one bridge pushing into each virtual ground as between LO crossings.
.param state=1 vicm={0.55*vdd}

* supply behind the header resistance
vsup sup 0 {vdd}
rheader sup vdd 5
cdecouple vdd 0 2n

* bias block stand-in, 10 uA with 10 Mohm compliance
ibias 0 ibias 10u
rbias ibias 0 10meg
vpd pd 0 0 ac 1

* LO held at its peak, which sets comparator A high in state 1 and low in state 0
vlop lop_src 0 dc {0.8 + 0.25*(2*state - 1)} ac 1
vlon lon_src 0 {0.8 - 0.25*(2*state - 1)}
rlop lop_src lo_p 50
rlon lon_src lo_n 50
vrfp rfp_src 0 0.8
vrfn rfn_src 0 0.8
rrfp rfp_src rf_p 50
rrfn rfn_src rf_n 50

* clk held low, through the quantizer driver's impedance
vclk clk_src 0 0
rclk clk_src clk 300

* integrator stand-in, virtual grounds held at vicm
vvgp vgp 0 {vicm}
vvgn vgn 0 {vicm}

* input common-mode loop stand-in, one sink unit on 10 uA
isink 0 vsink 10u
xmsink vsink vsink 0 0 sg13_lv_nmos w=2u l=2u

xdut rf_p rf_n lo_p lo_n clk vgp vgn vsink ibias pd vdd 0 ehmix

* differential current into vgp as a voltage, 1 V per A
hout iout 0 poly(2) vvgp vvgn 0 0.5 -0.5
rout iout 0 1g

* more iterations for the operating point of the clock and latch logic
.option itl1=1000 rshunt=1e12

.control
set num_threads=1

* integrate 10 Hz to 125 kHz with comparator A high, one bridge pushing into each virtual ground
* The two states gave the same figure to five digits in the H-bridge noise bench.
alterparam state = 1
reset
op
noise v(iout) vpd dec 10 10 125k
setplot noise2
let rms = onoise_total*1e9
echo "noise_na = $&rms"
destroy all

* comparator A at its crossing, preamp output noise referred to the summing node
* The noise is integrated over the whole preamp response and divided by its gain at 1 kHz,
* which is the noise each LO zero crossing samples. The comparator is a clocked circuit and
* ngspice has no periodic noise, so this is an estimate from its operating point.
alterparam state = 0.5
reset
op
noise v(xdut.xcmpa.o1p, xdut.xcmpa.o1n) vlop dec 10 1k 100g
setplot noise2
let outrms = onoise_total
setplot const
let cmp_out = noise2.outrms
ac lin 1 1k 1k
let gain = abs(v(xdut.xcmpa.o1p) - v(xdut.xcmpa.o1n))/abs(v(xdut.sap) - v(xdut.san))
let cmp_noise_uv = const.cmp_out/gain*1e6
let cmp_gain = gain
echo "cmp_gain = $&cmp_gain"
echo "cmp_noise_uv = $&cmp_noise_uv"
.endc
.end
