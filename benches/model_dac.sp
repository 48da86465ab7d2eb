DAC unit currents into the integrator for the model
.include $ROOT/circuits/integrator.sp

* The bias current is the reference's settled DAC current at the corner, which the bench passes in.
.param ibias_ua=10
.param cint={2134.44*cap_carea + 184.8*40e-18}

* supplies behind their headers
vsdac sdac 0 {vdd}
rhdac sdac vdd_dac 5
cddac vdd_dac 0 1n
vsota sota 0 {vdd}
rhota sota vdd_ota 5
cdota vdd_ota 0 2n
vcint cint_pf 0 {cint*1e12}

* bias block stand-ins with 10 Mohm compliance, dividers of about 50 kohm
idac 0 ib_dac {ibias_ua*1e-6}
rdac ib_dac 0 10meg
iicm 0 ib_icm {ibias_ua*1e-6}
ricm ib_icm 0 10meg
iota 0 ib_ota 10u
rota ib_ota 0 10meg
vvcm vcm_src 0 {vdd/2}
rvcm vcm_src vcm 50k
vvicm vicm_src 0 {0.55*vdd}
rvicm vicm_src vicm 50k
vpd pd 0 0

* unit selects as the pointer's bridges drive them, 0.2 ns edges through 2 kohm
* Each pattern holds for two periods from 20 ns + 80 ns j, so that one whole period of each lies
* clear of the switching. The counts alternate between 1 and 2 to keep the output inside its swing.
* The six patterns run twice, and the bench takes the second round.
.param v0=0 v1={vdd}
vsel0 sel0_src 0 pwl(0 {v0} 20n {v0} 20.2n {v1} 100n {v1} 100.2n {v0} 180n {v0} 180.2n {v1} 260n {v1}
+ 260.2n {v0} 340n {v0} 340.2n {v0} 420n {v0} 420.2n {v1} 500n {v1} 500.2n {v1} 580n {v1} 580.2n {v0}
+ 660n {v0} 660.2n {v1} 740n {v1} 740.2n {v0} 820n {v0} 820.2n {v0} 900n {v0} 900.2n {v1})
vsel1 sel1_src 0 pwl(0 {v1} 20n {v1} 20.2n {v1} 100n {v1} 100.2n {v0} 180n {v0} 180.2n {v0} 260n {v0}
+ 260.2n {v1} 340n {v1} 340.2n {v1} 420n {v1} 420.2n {v0} 500n {v0} 500.2n {v1} 580n {v1} 580.2n {v0}
+ 660n {v0} 660.2n {v0} 740n {v0} 740.2n {v1} 820n {v1} 820.2n {v1} 900n {v1} 900.2n {v0})
vsel2 sel2_src 0 pwl(0 {v0} 20n {v0} 20.2n {v0} 100n {v0} 100.2n {v1} 180n {v1} 180.2n {v1} 260n {v1}
+ 260.2n {v0} 340n {v0} 340.2n {v1} 420n {v1} 420.2n {v0} 500n {v0} 500.2n {v0} 580n {v0} 580.2n {v1}
+ 660n {v1} 660.2n {v1} 740n {v1} 740.2n {v0} 820n {v0} 820.2n {v1} 900n {v1} 900.2n {v0})
rsel0 sel0_src sel0 2k
rsel1 sel1_src sel1 2k
rsel2 sel2_src sel2 2k

* DAC into the integrator, three latch inputs a side
xint vgp vgn outp outn vcm vicm vsink ib_ota ib_icm pd vdd_ota 0 integrator
xdac sel0 sel1 sel2 vgp vgn vsink ib_dac pd vdd_dac 0 dac
cqp outp 0 30f
cqn outn 0 30f

* The DAC's three small sinks are all that the input common-mode loop drives here, so it settles
* over about a microsecond from this start. The unit currents rose by 2 % over the first round.
.ic v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)={0.55*vdd} v(vgn)={0.55*vdd}
.option method=gear reltol=1e-4
.save v(cint_pf) v(outp) v(outn) v(sel0) v(sel0_src) v(xdac.xunit0.seld)

.control
set num_threads=1
echo "model_dac: six select patterns, two periods each, twice"
tran 0.2n 980n
let cint = 1e9
meas tran cint find v(cint_pf) at=1n
echo "cint_pf = $&cint"
let vdiff = v(outp) - v(outn)

* differential current into vgp over the second period of each pattern
let j = 0
while j < 12
  let ta = 60n + 80n*j
  let tb = ta + 40n
  let va = 1e9
  let vb = 1e9
  meas tran va find vdiff at=$&ta
  meas tran vb find vdiff at=$&tb
  let iua = cint*1e-12/2*(vb - va)/40e-9*1e6
  echo "pattern_ua_$&j = $&iua"
  let j = j + 1
end

* driver delay, select to switch gate, on unit 0's rising and falling select
let half = 1e9
meas tran half find v(sel0_src) at=30n
let half = half/2
let s1 = 1e9
let d1 = 1e9
let s2 = 1e9
let d2 = 1e9
meas tran s1 when v(sel0)=$&half rise=1 from=15n
meas tran d1 when v(xdac.xunit0.seld)=$&half rise=1 from=15n
meas tran s2 when v(sel0)=$&half fall=1 from=95n
meas tran d2 when v(xdac.xunit0.seld)=$&half fall=1 from=95n
let driver_ns = ((d1 - s1) + (d2 - s2))/2*1e9
echo "driver_ns = $&driver_ns"
.endc
.end
