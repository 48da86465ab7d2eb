Quantizer thresholds and sampling clock for the model
.include $ROOT/circuits/quantizer.sp

.param tper=40n
.param ladder0=-0.14 ladder1=0 ladder2=0.14
.param window=3m rampstep=1m iqnt_ua=10

* supply behind its header, and the bias block's copy of iref, settled at the corner, with 10 Mohm compliance
vsupply supply 0 {vdd}
rsupply supply vdd 5
cdq vdd 0 1n
iqnt 0 ib_qnt {iqnt_ua*1e-6}
rqnt ib_qnt 0 10meg
vpd pd 0 0
vhalf half 0 {vdd/2}

* vcm from the bias block's string, 12 kohm from each rail
rvcmtop vdd vcm 12k
rvcmbot vcm 0 12k
cvcm vcm 0 1p

* LO through 50 ohm a side, rising zero crossings at multiples of tper
vlop losourcep 0 sin(0.8 0.25 25meg 0 0 0)
vlon losourcen 0 sin(0.8 0.25 25meg 0 0 180)
rlop losourcep lo_p 50
rlon losourcen lo_n 50

* integrator outputs as a source through 300 ohm with 100 fF a side
* ramps of 1 mV a cycle across 6 mV around each ladder voltage, one cycle of hold before each
vcmint intcm 0 {vdd/2}
vfinep sourcep intcm pwl(
+ 0 {(ladder0-window)/2} {2*tper+20n} {(ladder0-window)/2}
+ {(2+2*window/rampstep)*tper+20n} {(ladder0+window)/2}
+ {(2+2*window/rampstep)*tper+21n} {(ladder1-window)/2}
+ {(3+2*window/rampstep)*tper+20n} {(ladder1-window)/2}
+ {(3+4*window/rampstep)*tper+20n} {(ladder1+window)/2}
+ {(3+4*window/rampstep)*tper+21n} {(ladder2-window)/2}
+ {(4+4*window/rampstep)*tper+20n} {(ladder2-window)/2}
+ {(4+6*window/rampstep)*tper+20n} {(ladder2+window)/2})
vfinen sourcen intcm pwl(
+ 0 {-(ladder0-window)/2} {2*tper+20n} {-(ladder0-window)/2}
+ {(2+2*window/rampstep)*tper+20n} {-(ladder0+window)/2}
+ {(2+2*window/rampstep)*tper+21n} {-(ladder1-window)/2}
+ {(3+2*window/rampstep)*tper+20n} {-(ladder1-window)/2}
+ {(3+4*window/rampstep)*tper+20n} {-(ladder1+window)/2}
+ {(3+4*window/rampstep)*tper+21n} {-(ladder2-window)/2}
+ {(4+4*window/rampstep)*tper+20n} {-(ladder2-window)/2}
+ {(4+6*window/rampstep)*tper+20n} {-(ladder2+window)/2})
rintp sourcep intp 300
rintn sourcen intn 300
cintp intp 0 100f
cintn intn 0 100f

Xquantizer intp intn lo_p lo_n q0 q1 q2 clk clk_b ib_qnt vcm pd vdd 0 quantizer

* start with every latch holding a zero
.ic v(q0)=0 v(xquantizer.q0b)={vdd} v(xquantizer.xlatch0.op)={vdd} v(xquantizer.xlatch0.on)=0
.ic v(q1)=0 v(xquantizer.q1b)={vdd} v(xquantizer.xlatch1.op)={vdd} v(xquantizer.xlatch1.on)=0
.ic v(q2)=0 v(xquantizer.q2b)={vdd} v(xquantizer.xlatch2.op)={vdd} v(xquantizer.xlatch2.on)=0

* pointer logic inputs, pointer clock and DAC drivers, clk_out buffer
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
cclkb clk_b 0 40f
cclk clk 0 20f

.option method=gear reltol=1e-4 rshunt=1e12
.save v(half) v(clk) v(clk_b) v(q0) v(q1) v(q2) v(lo_p) v(lo_n) v(sourcep) v(sourcen)
.save v(xquantizer.top) v(xquantizer.bottom)

.control
set num_threads=1
let period = 40e-9

* read the ladder at the operating point, which sets where each ramp goes
tran 1n 1n
let ladder_mv = (v(xquantizer.top)[0] - v(xquantizer.bottom)[0]) * 1e3
echo "ladder_mv = $&ladder_mv"
let ladder = ladder_mv / 1e3
set plus = "$&ladder"
let minus = -ladder
set minus = "$&minus"

echo "model_quantizer: ramps of 1 mV a cycle across each threshold"
alterparam ladder0 = $minus
alterparam ladder2 = $plus
reset
tran 0.2n 920n
let vh = 1e9
meas tran vh find v(half) at=1n
let inputdiff = v(sourcep) - v(sourcen)

* sampling clock after the rising LO zero crossing, and its high time
let lodiff = v(lo_p) - v(lo_n)
let tlo = 1e9
let tclk = 1e9
let tclkfall = 1e9
meas tran tlo when lodiff=0 rise=10
meas tran tclk when v(clk)=$&vh rise=1 from=$&tlo
meas tran tclkfall when v(clk)=$&vh fall=1 from=$&tclk
let clk_delay_ns = (tclk - tlo)*1e9
let clk_high_ns = (tclkfall - tclk)*1e9

* each threshold midway between the input at the deciding edge and at the edge before
* A latch that reads one before its ramp, or never flips in it, leaves its threshold at 1e9.
let index = 0
let decide_ns = 0
foreach output q0 q1 q2
  let ramp_start = (2 + 7*index)*period + 20e-9
  let ramp_end = ramp_start + 7*period
  let tcheck = ramp_start + period
  let qfirst = 1e9
  let tflip = 1e9
  let tedge = 1e9
  let vat = 1e9
  let vbefore = 1e9
  meas tran qfirst find v($output) at=$&tcheck
  meas tran tflip when v($output)=$&vh rise=1 from=$&ramp_start to=$&ramp_end
  let tfrom = tflip - period
  meas tran tedge when v(clk)=$&vh rise=1 from=$&tfrom
  let tbefore = tedge - period
  meas tran vat find inputdiff at=$&tedge
  meas tran vbefore find inputdiff at=$&tbefore
  let found = (vat + vbefore)/2*1e3 + 1e9*(qfirst gt vh)
  if index = 0
    echo "thr0_mv = $&found"
  end
  if index = 1
    echo "thr1_mv = $&found"
  end
  if index = 2
    echo "thr2_mv = $&found"
  end
  let delay = (tflip - tedge)*1e9
  let decide_ns = (delay gt decide_ns)*delay + (delay le decide_ns)*decide_ns
  let index = index + 1
end
echo "clk_delay_ns = $&clk_delay_ns"
echo "clk_high_ns = $&clk_high_ns"
echo "decide_ns = $&decide_ns"
.endc
.end
