Quantizer gain: thresholds and code step at one corner

.param tper=40n
.param ramp=0 fine=0 toggle=0
.param coarse0=-0.133 coarse1=0 coarse2=0.133
.param found0=-0.133 found1=0 found2=0.133
.param window=6m overdrive=1m

* supply, iref from a PMOS mirror on the bench supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vhalf half 0 {vdd/2}
vbench vbench 0 {vdd}
iset iset_gate 0 10u
XMbench_diode iset_gate iset_gate vbench vbench sg13_lv_pmos w=20u l=2u
XMbench_out iref iset_gate vbench vbench sg13_lv_pmos w=20u l=2u

* bias block, whose ladder current and reference both come from iref
Xbias iref pd pdb clk vdd 0 vdd_mix vdd_ota vdd_qnt vdd_dac vdd_dig ib_mix ib_ota ib_qnt ib_dac vcmbias vicm bias
XMload_mix ib_mix ib_mix 0 0 sg13_lv_nmos w=2u l=2u

* vcm divider stand-in for the quantizer, 50 kohm source, sensed for the ladder's DC current
vdividersupply dividersupply 0 {vdd}
rdividertop dividersupply vcmsource 100k
rdividerbottom vcmsource 0 100k
vsensevcm vcmsource vcm 0

* power-down released
vpd pd 0 0

* LO through 50 ohm a side, rising zero crossings at multiples of tper
vlop losourcep 0 sin(0.8 0.25 25meg 0 0 0)
vlon losourcen 0 sin(0.8 0.25 25meg 0 0 180)
rlop losourcep lo_p 50
rlon losourcen lo_n 50

* integrator stand-in until circuits/integrator.sp lands: a source through 300 ohm with 100 fF a side
* The differential input is the sum of three stimuli, one for each run, switched by ramp, fine and toggle.
vcmint intcm 0 {vdd/2}
* coarse ramp across +-300 mV, 8 mV a cycle
vrampp rampp intcm pwl(0 {-0.15*ramp} {8*tper+20n} {-0.15*ramp} {83*tper+20n} {0.15*ramp})
vrampn rampn intcm pwl(0 {0.15*ramp} {8*tper+20n} {0.15*ramp} {83*tper+20n} {-0.15*ramp})
* fine ramps across +-6 mV around each coarse threshold, 0.5 mV a cycle
vfinep finep rampp pwl(
+ 0 {fine*(coarse0-window)/2} {4*tper+20n} {fine*(coarse0-window)/2}
+ {28*tper+19n} {fine*(coarse0+window)/2} {28*tper+20n} {fine*(coarse1-window)/2}
+ {32*tper+20n} {fine*(coarse1-window)/2}
+ {56*tper+19n} {fine*(coarse1+window)/2} {56*tper+20n} {fine*(coarse2-window)/2}
+ {60*tper+20n} {fine*(coarse2-window)/2} {84*tper+20n} {fine*(coarse2+window)/2})
vfinen finen rampn pwl(
+ 0 {-fine*(coarse0-window)/2} {4*tper+20n} {-fine*(coarse0-window)/2}
+ {28*tper+19n} {-fine*(coarse0+window)/2} {28*tper+20n} {-fine*(coarse1-window)/2}
+ {32*tper+20n} {-fine*(coarse1-window)/2}
+ {56*tper+19n} {-fine*(coarse1+window)/2} {56*tper+20n} {-fine*(coarse2-window)/2}
+ {60*tper+20n} {-fine*(coarse2-window)/2} {84*tper+20n} {-fine*(coarse2+window)/2})
* 1 mV overdrive alternating each cycle around each found threshold, eight cycles a latch
vtogglep togglep finep pwl(
+ 0 {toggle*found0/2} {8*tper+20n} {toggle*found0/2} {8*tper+21n} {toggle*found1/2}
+ {16*tper+20n} {toggle*found1/2} {16*tper+21n} {toggle*found2/2})
vtogglen togglen finen pwl(
+ 0 {-toggle*found0/2} {8*tper+20n} {-toggle*found0/2} {8*tper+21n} {-toggle*found1/2}
+ {16*tper+20n} {-toggle*found1/2} {16*tper+21n} {-toggle*found2/2})
valternatep sourcep togglep pulse({-toggle*overdrive/2} {toggle*overdrive/2} 20n 1n 1n 39n 80n)
valternaten sourcen togglen pulse({toggle*overdrive/2} {-toggle*overdrive/2} 20n 1n 1n 39n 80n)
rintp sourcep intp 300
rintn sourcen intn 300
cintp intp 0 100f
cintn intn 0 100f

Xquantizer intp intn lo_p lo_n q0 q1 q2 clk clk_b ib_qnt vcm pd vdd_qnt 0 quantizer

* DAC into the integrator for the code step, with three latch inputs a side as load
* Unit 0 toggles every period and unit 1 stays set, so the count alternates between 2 and 1.
Xint vgp vgn outp outn vcmbias vicm vsink ib_ota pd vdd_ota 0 integrator
Xdac sel0 sel1 sel2 vgp vgn vsink ib_dac pd vdd_dac 0 dac
cqp outp 0 40f
cqn outn 0 40f
vsel0 sel0 0 pulse(0 {vdd} 20n 0.2n 0.2n 39.8n 80n)
vsel1 sel1 0 {vdd}
vsel2 sel2 0 0

* start at the common modes with every latch holding a zero
* A latch left free is bistable in the operating point, which then converged only through the
* transient fallback.
.ic v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)={0.55*vdd} v(vgn)={0.55*vdd}
.ic v(q0)=0 v(xquantizer.q0b)={vdd} v(xquantizer.xlatch0.op)={vdd} v(xquantizer.xlatch0.on)=0
.ic v(q1)=0 v(xquantizer.q1b)={vdd} v(xquantizer.xlatch1.op)={vdd} v(xquantizer.xlatch1.on)=0
.ic v(q2)=0 v(xquantizer.q2b)={vdd} v(xquantizer.xlatch2.op)={vdd} v(xquantizer.xlatch2.on)=0

* pointer logic inputs, 10 fF each plus 10 fF of wire
cq0 q0 0 20f
cq1 q1 0 20f
cq2 q2 0 20f
* pointer clock and three DAC switch drivers
cclkb clk_b 0 40f
* clk_out pin buffer
cclk clk 0 20f

.include $ROOT/circuits/quantizer.sp
.include $ROOT/circuits/integrator.sp

.option method=gear reltol=1e-4
.save v(half) v(clk) v(q0) v(q1) v(q2) v(lo_p) v(lo_n) v(sourcep) v(sourcen) i(vsensevcm) v(vcm) v(outp) v(outn)

.control
set num_threads=1
let period = 40e-9

* run the coarse ramp
echo "quantizer: coarse ramp from -300 to +300 mV"
alterparam ramp = 1
reset
tran 0.5n 3.44u
rusage trantime
meas tran vh find v(half) at=1n
let inputdiff = v(sourcep) - v(sourcen)
let ramp_start = 8*period + 20e-9
let ramp_end = 83*period + 20e-9

* measure the sampling clock
let lodiff = v(lo_p) - v(lo_n)
meas tran tlo when lodiff=0 rise=10
meas tran tclk when v(clk)=$&vh rise=1 from=$&tlo
meas tran tclkfall when v(clk)=$&vh fall=1 from=$&tclk
let clk_delay_ns = (tclk - tlo)*1e9
let clk_high_ns = (tclkfall - tclk)*1e9

* average supply and vcm over 50 cycles
let window_end = ramp_start + 50*period
meas tran ivcm avg i(vsensevcm) from=$&ramp_start to=$&window_end
meas tran vcmmax max v(vcm) from=$&ramp_start to=$&window_end
meas tran vcmmin min v(vcm) from=$&ramp_start to=$&window_end
let vcm_ripple_mv = (vcmmax - vcmmin)*1e3
let vcm_na = ivcm*1e9

* take each threshold between the deciding edge and the one before
foreach output q0 q1 q2
  unlet tflip tedge vat vbefore
  meas tran tflip when v($output)=$&vh rise=1 from=$&ramp_start
  let tfrom = tflip - period
  meas tran tedge when v(clk)=$&vh rise=1 from=$&tfrom
  let tbefore = tedge - period
  meas tran vat find inputdiff at=$&tedge
  meas tran vbefore find inputdiff at=$&tbefore
  let coarse_$output = (vat + vbefore)/2
end
echo "quantizer: coarse thresholds $&coarse_q0 $&coarse_q1 $&coarse_q2 V"
echo "clk_delay_ns = $&clk_delay_ns"
echo "clk_high_ns = $&clk_high_ns"
echo "vcm_na = $&vcm_na"
echo "vcm_ripple_mv = $&vcm_ripple_mv"

* run the fine ramps around the coarse thresholds
echo "quantizer: fine ramps"
set c0 = "$&coarse_q0"
set c1 = "$&coarse_q1"
set c2 = "$&coarse_q2"
alterparam ramp = 0
alterparam fine = 1
alterparam coarse0 = $c0
alterparam coarse1 = $c1
alterparam coarse2 = $c2
reset
tran 0.5n 3.4u
rusage trantime
meas tran vh find v(half) at=1n
let inputdiff = v(sourcep) - v(sourcen)

* find each threshold again
let index = 0
foreach output q0 q1 q2
  let tstart = (4 + 28*index)*period + 20e-9
  unlet tflip tedge vat vbefore
  meas tran tflip when v($output)=$&vh rise=1 from=$&tstart
  let tfrom = tflip - period
  meas tran tedge when v(clk)=$&vh rise=1 from=$&tfrom
  let tbefore = tedge - period
  meas tran vat find inputdiff at=$&tedge
  meas tran vbefore find inputdiff at=$&tbefore
  let found_$output = (vat + vbefore)/2
  let index = index + 1
end
let thr0_mv = found_q0*1e3
let thr1_mv = found_q1*1e3
let thr2_mv = found_q2*1e3
let thr_spacing_mv = (thr2_mv - thr0_mv)/2
echo "thr0_mv = $&thr0_mv"
echo "thr1_mv = $&thr1_mv"
echo "thr2_mv = $&thr2_mv"
echo "thr_spacing_mv = $&thr_spacing_mv"
set spacing = "$&thr_spacing_mv"

* alternate 1 mV of overdrive around each threshold
echo "quantizer: decisions at 1 mV overdrive"
set f0 = "$&found_q0"
set f1 = "$&found_q1"
set f2 = "$&found_q2"
alterparam fine = 0
alterparam toggle = 1
alterparam found0 = $f0
alterparam found1 = $f1
alterparam found2 = $f2
reset
tran 0.5n 1.02u
rusage trantime
meas tran vh find v(half) at=1n

* time every decision from its clk edge
* Odd edges see the input above threshold, so q rises after them and falls after even ones.
let decide_ns = 0
let index = 0
foreach output q0 q1 q2
  foreach offset 4 5 6 7
    unlet tedge tdecide
    let tfrom = (8*index + $offset)*period
    meas tran tedge when v(clk)=$&vh rise=1 from=$&tfrom
    let tlimit = tedge + period
    let parity = $offset - 2*floor($offset/2)
    if parity > 0
      meas tran tdecide when v($output)=$&vh rise=1 from=$&tedge to=$&tlimit
    else
      meas tran tdecide when v($output)=$&vh fall=1 from=$&tedge to=$&tlimit
    end
    let delay_ns = (tdecide - tedge)*1e9
    if delay_ns > decide_ns
      let decide_ns = delay_ns
    end
  end
  let index = index + 1
end
echo "decide_ns = $&decide_ns"

* code step, count 2 from 820 to 860 ns and count 1 from 860 to 900 ns
* The reference has settled from its operating point by then, and each interval spans one LO period,
* so its ripple at twice the LO drops out.
let vd = v(outp) - v(outn)
unlet va vb vc
meas tran va find vd at=820.5n
meas tran vb find vd at=860.5n
meas tran vc find vd at=900.5n
let code_step_mv = 1e3 * ((vc - vb) - (vb - va))
let k_ratio = code_step_mv/$spacing
echo "code_step_mv = $&code_step_mv"
echo "k_ratio = $&k_ratio"
shell sh $ROOT/benches/cpu_time.sh

.endc
.end
