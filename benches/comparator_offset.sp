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

* LO pins swept as a DC difference, RF pins at the common mode, all through 50 ohm
vlop lop_src 0 0.8
vlon lon_src 0 0.8
rlop lop_src lo_p 50
rlon lon_src lo_n 50
vrfp rfp_src 0 0.8
vrfn rfn_src 0 0.8
rrfp rfp_src rf_p 50
rrfn rfn_src rf_n 50

* integrator stand-in, virtual grounds held at vicm
vvgp vgp 0 {vicm}
vvgn vgn 0 {vicm}

* input common-mode loop stand-in, one sink unit on 10 uA
isink 0 vsink 10u
xmsink vsink vsink 0 0 sg13_lv_nmos w=2u l=2u

* the comparators sit in the mixer, loaded by their own drivers
xdut rf_p rf_n lo_p lo_n vgp vgn vsink ibias pd vdd 0 ehmix

.control
set num_threads=1

* sweep the LO difference through comparator A's trip points
let vstart = 0.8 - 0.015
let vstop = 0.8 + 0.015
dc vlop $&vstart $&vstop 25u

* The bridge switches on the first output edge and off on the last, and splits its current
* while both switches conduct, so its threshold is the mean of the two output trip points.
let vnode = v(xdut.sap) - v(xdut.san)
let vmid = v(vdd)/2
let vtop = v(xdut.ap) - vmid
let vbottom = v(xdut.an) - vmid
meas dc vtrip_p find vnode when vtop=0 cross=1
meas dc vtrip_n find vnode when vbottom=0 cross=1
let cmp_offset_mv = (vtrip_p + vtrip_n)*500
let cmp_skew_mv = (vtrip_p - vtrip_n)*1000
echo "cmp_offset_mv = $&cmp_offset_mv"
echo "cmp_skew_mv = $&cmp_skew_mv"
.endc
.end
