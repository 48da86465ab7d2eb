Quantizer gain: thresholds and code step at one corner

.param tper=40n
.param fine=0 toggle=0 stepping=1 estimate=1
.param ladder0=-0.139 ladder1=0 ladder2=0.139
.param found0=-0.139 found1=0 found2=0.139
.param window=3m rampstep=1m overdrive=1m

* supply, iref from a PMOS mirror on the bench supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vhalf half 0 {vdd/2}
vbench vbench 0 {vdd}
iset iset_gate 0 10u
XMbench_diode iset_gate iset_gate vbench vbench sg13_lv_pmos w=20u l=2u
XMbench_out iref iset_gate vbench vbench sg13_lv_pmos w=20u l=2u

* bias block, whose ladder current and reference both come from iref
Xbias iref pd pdb clk vdd 0 vdd_mix vdd_ota vdd_qnt vdd_dac vdd_dig ib_mix ib_ota ib_qnt ib_dac ib_icm vcmbias vicm bias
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

* integrator outputs as a source through 300 ohm with 100 fF a side
* The differential input is the sum of two stimuli, one for each run, switched by fine and toggle.
vcmint intcm 0 {vdd/2}
* ramps of 1 mV a cycle across 6 mV around each ladder voltage, one cycle of hold before each
vfinep finep intcm pwl(
+ 0 {fine*(ladder0-window)/2} {3*tper+20n} {fine*(ladder0-window)/2}
+ {(3+2*window/rampstep)*tper+20n} {fine*(ladder0+window)/2}
+ {(3+2*window/rampstep)*tper+21n} {fine*(ladder1-window)/2}
+ {(4+2*window/rampstep)*tper+20n} {fine*(ladder1-window)/2}
+ {(4+4*window/rampstep)*tper+20n} {fine*(ladder1+window)/2}
+ {(4+4*window/rampstep)*tper+21n} {fine*(ladder2-window)/2}
+ {(5+4*window/rampstep)*tper+20n} {fine*(ladder2-window)/2}
+ {(5+6*window/rampstep)*tper+20n} {fine*(ladder2+window)/2})
vfinen finen intcm pwl(
+ 0 {-fine*(ladder0-window)/2} {3*tper+20n} {-fine*(ladder0-window)/2}
+ {(3+2*window/rampstep)*tper+20n} {-fine*(ladder0+window)/2}
+ {(3+2*window/rampstep)*tper+21n} {-fine*(ladder1-window)/2}
+ {(4+2*window/rampstep)*tper+20n} {-fine*(ladder1-window)/2}
+ {(4+4*window/rampstep)*tper+20n} {-fine*(ladder1+window)/2}
+ {(4+4*window/rampstep)*tper+21n} {-fine*(ladder2-window)/2}
+ {(5+4*window/rampstep)*tper+20n} {-fine*(ladder2-window)/2}
+ {(5+6*window/rampstep)*tper+20n} {-fine*(ladder2+window)/2})
* 1 mV overdrive alternating each cycle around each found threshold, five cycles a latch after the
* first latch's eight
vtogglep togglep finep pwl(
+ 0 {toggle*found0/2} {7*tper+20n} {toggle*found0/2} {7*tper+21n} {toggle*found1/2}
+ {12*tper+20n} {toggle*found1/2} {12*tper+21n} {toggle*found2/2})
vtogglen togglen finen pwl(
+ 0 {-toggle*found0/2} {7*tper+20n} {-toggle*found0/2} {7*tper+21n} {-toggle*found1/2}
+ {12*tper+20n} {-toggle*found1/2} {12*tper+21n} {-toggle*found2/2})
valternatep sourcep togglep pulse({-toggle*overdrive/2} {toggle*overdrive/2} 20n 1n 1n 39n 80n)
valternaten sourcen togglen pulse({toggle*overdrive/2} {-toggle*overdrive/2} 20n 1n 1n 39n 80n)
rintp sourcep intp 300
rintn sourcen intn 300
cintp intp 0 100f
cintn intn 0 100f

Xquantizer intp intn lo_p lo_n q0 q1 q2 clk clk_b ib_qnt vcm pd vdd_qnt 0 quantizer

* DAC into the integrator for the code step, with three latch inputs a side as load
* Unit 0 toggles every period and unit 1 stays set, so the count alternates between 2 and 1.
Xint vgp vgn outp outn vcmbias vicm vsink ib_ota ib_icm pd vdd_ota 0 integrator
Xdac sel0 sel1 sel2 vgp vgn vsink ib_dac pd vdd_dac 0 dac
cqp outp 0 40f
cqn outn 0 40f
vsel0 sel0 0 pulse(0 {stepping*vdd} 20n 0.2n 0.2n 39.8n 80n)
vsel1 sel1 0 {vdd}
vsel2 sel2 0 0

* start at the common modes with every latch holding a zero
* A latch left free is bistable in the operating point, which then converged only through the
* transient fallback. The first run starts the reference from its wake-up estimate, because from zero
* current its code step still rose by 2 % between 0.9 and 1.9 us. The second run, which needs no
* DAC, keeps the estimate off, so nothing hands over during its decisions.
.ic v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)={0.55*vdd} v(vgn)={0.55*vdd} v(xbias.count)={vdd*(1-estimate)}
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

* Every node gets 1e12 ohm to ground. At ss_cold the operating point did not converge with the
* extracted OTA, whose rsil bodies and dummy poly bars are 45 nodes held by capacitance alone and
* tied to ground through 1e15 ohm by the extraction.
.option method=gear reltol=1e-4 rshunt=1e12
.save v(half) v(clk) v(q0) v(q1) v(q2) v(lo_p) v(lo_n) v(sourcep) v(sourcen) i(vsensevcm) v(vcm) v(outp) v(outn)
.save v(xquantizer.top) v(xquantizer.bottom)

.control
set num_threads=1
let period = 40e-9

* read the ladder at the operating point, which sets where each fine ramp goes
echo "quantizer: ladder at the operating point"
tran 1n 1n
let ladder_mv = (v(xquantizer.top)[0] - v(xquantizer.bottom)[0]) * 1e3
echo "ladder_mv = $&ladder_mv"
let ladder = ladder_mv / 1e3
set plus = "$&ladder"
let minus = -ladder
set minus = "$&minus"

* ramp across each expected threshold, with the DAC toggling for the code step
echo "quantizer: ramps of 1 mV a cycle across each threshold"
alterparam fine = 1
alterparam ladder0 = $minus
alterparam ladder2 = $plus
reset
tran 1n 1u
rusage trantime
meas tran vh find v(half) at=1n
let inputdiff = v(sourcep) - v(sourcen)

* measure the sampling clock
let lodiff = v(lo_p) - v(lo_n)
meas tran tlo when lodiff=0 rise=10
meas tran tclk when v(clk)=$&vh rise=1 from=$&tlo
meas tran tclkfall when v(clk)=$&vh fall=1 from=$&tclk
let clk_delay_ns = (tclk - tlo)*1e9
let clk_high_ns = (tclkfall - tclk)*1e9

* average vcm over 15 cycles
meas tran ivcm avg i(vsensevcm) from=400n to=1u
meas tran vcmmax max v(vcm) from=400n to=1u
meas tran vcmmin min v(vcm) from=400n to=1u
let vcm_ripple_mv = (vcmmax - vcmmin)*1e3
let vcm_na = ivcm*1e9

* take each threshold between the deciding edge and the one before
* Each latch must still read zero at the start of its ramp and flip before its end; a threshold
* outside the window leaves its measure undefined, which stops the run.
let index = 0
foreach output q0 q1 q2
  let ramp_start = (3 + 7*index)*period + 20e-9
  let ramp_end = ramp_start + 6*period
  unlet qfirst tflip tedge vat vbefore
  let tcheck = ramp_start + period
  meas tran qfirst find v($output) at=$&tcheck
  if qfirst > vh
    echo "quantizer: $output reads one before its ramp"
    let found_$output = missing_threshold
  end
  meas tran tflip when v($output)=$&vh rise=1 from=$&ramp_start to=$&ramp_end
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
echo "clk_delay_ns = $&clk_delay_ns"
echo "clk_high_ns = $&clk_high_ns"
echo "vcm_na = $&vcm_na"
echo "vcm_ripple_mv = $&vcm_ripple_mv"
echo "thr0_mv = $&thr0_mv"
echo "thr1_mv = $&thr1_mv"
echo "thr2_mv = $&thr2_mv"
echo "thr_spacing_mv = $&thr_spacing_mv"
set spacing = "$&thr_spacing_mv"

* code step, count 2 from 900 to 940 ns and count 1 from 940 to 980 ns
* Each interval spans one LO period, so the reference's ripple at twice the LO drops out.
let vd = v(outp) - v(outn)
unlet va vb vc
meas tran va find vd at=900.5n
meas tran vb find vd at=940.5n
meas tran vc find vd at=980.5n
let code_step_mv = 1e3 * ((vc - vb) - (vb - va))
let k_ratio = code_step_mv/$spacing
echo "code_step_mv = $&code_step_mv"
echo "k_ratio = $&k_ratio"

* alternate 1 mV of overdrive around each threshold, with the DAC still
echo "quantizer: decisions at 1 mV overdrive"
set f0 = "$&found_q0"
set f1 = "$&found_q1"
set f2 = "$&found_q2"
alterparam fine = 0
alterparam stepping = 0
alterparam estimate = 0
alterparam toggle = 1
alterparam found0 = $f0
alterparam found1 = $f1
alterparam found2 = $f2
reset
tran 1n 720n
rusage trantime
meas tran vh find v(half) at=1n

* time every decision from its clk edge
* Odd edges see the input above threshold, so q rises after them and falls after even ones.
let decide_ns = 0
let index = 0
foreach output q0 q1 q2
  foreach offset 4 5 6 7
    unlet tedge tdecide
    let tfrom = (5*index + $offset)*period
    meas tran tedge when v(clk)=$&vh rise=1 from=$&tfrom
    let tlimit = tedge + period
    let parity = (5*index + $offset) - 2*floor((5*index + $offset)/2)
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
shell sh $ROOT/benches/cpu_time.sh

.endc
.end
