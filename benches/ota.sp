* ota: open-loop and common-mode loops in integrator load

.include $ROOT/circuits/integrator.sp
.include $ROOT/circuits/strongarm.sp

* feed the block through the bias block's header, 5 ohm
.subckt header supply vdd vss
vmeter supply metered 0
rheader metered vdd 5
xdecouple vdd vss cap_cmim w=80u l=80u
.ends header

* stand in for the bias block: ibias from a PMOS mirror, vcm and vicm from 50 kohm dividers
.subckt biasref supply ibias vcm vicm vss
iref refdiode vss 10u
xrefdiode refdiode refdiode supply supply sg13_lv_pmos w=8u l=1u ng=2
xrefout ibias refdiode supply supply sg13_lv_pmos w=8u l=1u ng=2
xvcmtop supply vcm vss rsil w=0.5u l=7330u b=0
xvcmbot vcm vss vss rsil w=0.5u l=7330u b=0
xvicmtop supply vicm vss rsil w=0.5u l=6664u b=0
xvicmbot vicm vss vss rsil w=0.5u l=8144u b=0
.ends biasref

* Scale the bridge sources as the switched-capacitor reference does over corners. The input
* common-mode loop must carry 0.5 to 1.6 times the typical sink current.
.param bridge_scale = 1

* stand in for the mixer and DAC bridges: per side 320 uA of PMOS source and 32 sink units, and
* the copy of their reference that the input common-mode loop takes
.subckt bridges supply vgp vgn vsink iicm vss
iref srcdiode vss {10u * bridge_scale}
xsrcdiode srcdiode srcdiode supply supply sg13_lv_pmos w=8u l=1u ng=2
xicmout iicm srcdiode supply supply sg13_lv_pmos w=8u l=1u ng=2
xsrcp vgp srcdiode supply supply sg13_lv_pmos w=256u l=1u ng=64
xsrcn vgn srcdiode supply supply sg13_lv_pmos w=256u l=1u ng=64
xsinkp vgp vsink vss vss sg13_lv_nmos w=64u l=2u ng=32
xsinkn vgn vsink vss vss sg13_lv_nmos w=64u l=2u ng=32
.ends bridges

* load each output pair with the three latch inputs of the quantizer, held in precharge
.subckt latches outp outn supply pd vss
rsupply supply vddq 5
xdecouple vddq vss cap_cmim w=20u l=20u
vref ref vss {vdd/2}
vclk clk vss 0
xlatch0 outp outn ref ref clk q0 qb0 pd vddq vss strongarm
xlatch1 outp outn ref ref clk q1 qb1 pd vddq vss strongarm
xlatch2 outp outn ref ref clk q2 qb2 pd vddq vss strongarm
cw_outp outp vss 20f ; wire estimate
cw_outn outn vss 20f ; wire estimate
.ends latches

* hold the differential operating point at DC, open above a few hertz
.subckt servo outp outn vgp vgn
rservop outn servop 30k
lservop servop vgp 10meg
rservon outp servon 30k
lservon servon vgn 10meg
.ends servo

vsupply supply 0 {vdd}
vpd pd 0 0

* drive the inputs, integrator load returned to AC ground
* The integrator's capacitors are placed here, because its own pins tie the OTA inputs to the virtual grounds.
xhdr1 supply vdd1 0 header
xref1 supply ibias1 vcm1 vicm1 0 biasref
xota1 inp1 inn1 outp1 outn1 vcm1 vicm1 vsink1 ibias1 iicm1 pd vdd1 0 ota
xcintp1 outn1 vgp1 cap_cmim w=46.2u l=46.2u
xcintn1 outp1 vgn1 cap_cmim w=46.2u l=46.2u
xcvgp1 vgp1 0 cap_cmim w={cvg_w} l={cvg_w}
xcvgn1 vgn1 0 cap_cmim w={cvg_w} l={cvg_w}
xbr1 supply vgp1 vgn1 vsink1 iicm1 0 bridges
xlatch1 outp1 outn1 supply pd 0 latches
xservo1 outp1 outn1 vgp1 vgn1 servo
lbreakp1 inp1 vgp1 10meg
lbreakn1 inn1 vgn1 10meg
cgroundp1 vgp1 0 1
cgroundn1 vgn1 0 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac -0.5
cdrivep drivep inp1 1
cdriven driven inn1 1
iswing vgn1 vgp1 dc 0

* drive the output common-mode loop at vcm
xhdr2 supply vdd2 0 header
xref2 supply ibias2 vcmdiv2 vicm2 0 biasref
vcmdrive vcmdiv2 vcm2 dc 0 ac 1
xint2 vgp2 vgn2 outp2 outn2 vcm2 vicm2 vsink2 ibias2 iicm2 pd vdd2 0 integrator
xbr2 supply vgp2 vgn2 vsink2 iicm2 0 bridges
xlatch2 outp2 outn2 supply pd 0 latches
xservo2 outp2 outn2 vgp2 vgn2 servo
cgroundp2 vgp2 0 1
cgroundn2 vgn2 0 1

* break the input common-mode loop at vsink
xhdr3 supply vdd3 0 header
xref3 supply ibias3 vcm3 vicm3 0 biasref
xint3 vgp3 vgn3 outp3 outn3 vcm3 vicm3 vsinkota3 ibias3 iicm3 pd vdd3 0 integrator
xbr3 supply vgp3 vgn3 vsinkload3 iicm3 0 bridges
xlatch3 outp3 outn3 supply pd 0 latches
xservo3 outp3 outn3 vgp3 vgn3 servo
lbreak3 vsinkota3 vsinkload3 10meg
vsinkdrive sinkdrive 0 dc 0 ac 1
cbreak3 sinkdrive vsinkload3 1
* Replica sink gates keep the 2 pF load on the OTA side of the break.
vreplica replica 0 {0.55*vdd}
xreplica replica vsinkota3 0 0 sg13_lv_nmos w=128u l=2u ng=64

.option method=gear reltol=1e-4

.control
set num_threads=1

* operating point
op
let ota_ua = i(v.xhdr1.vmeter) * 1e6
let vsink_v = v(vsink1)
let vg_cm_v = (v(vgp1) + v(vgn1)) / 2
let vicm_v = v(vicm1)
let out_cm_v = (v(outp1) + v(outn1)) / 2
let vcm_v = v(vcm1)
let vg_cm_error_mv = (vg_cm_v - vicm_v) * 1e3
echo "ota_ua = $&ota_ua"
echo "vsink_v = $&vsink_v"
echo "vg_cm_v = $&vg_cm_v"
echo "vicm_v = $&vicm_v"
echo "out_cm_v = $&out_cm_v"
echo "vcm_v = $&vcm_v"
echo "vg_cm_error_mv = $&vg_cm_error_mv"

* sweep the three responses
ac dec 40 100 10g
let adiff = (v(outp1) - v(outn1)) / (v(inp1) - v(inn1))
let adiff_db = db(adiff)
let adiff_ph = cph(adiff) * 180 / pi
* Read the output common-mode loop gain as cmsense over (vcm - cmsense), since vcm and the sensed
* common mode drive the two sides of one pair.
let tcm = v(xint2.xota.cmsense) / (v(vcm2) - v(xint2.xota.cmsense))
let tcm_db = db(tcm)
let tcm_ph = cph(tcm) * 180 / pi
let ticm = -v(vsinkota3) / v(vsinkload3)
let ticm_db = db(ticm)
let ticm_ph = cph(ticm) * 180 / pi
wrdata ota_ac.txt adiff_db adiff_ph tcm_db tcm_ph ticm_db ticm_ph

* read gain, crossings and margins
meas ac gain_db find adiff_db at=1e3
meas ac ugb_hz when adiff_db=0 fall=1
meas ac ugb_phase find adiff_ph at=ugb_hz
meas ac cm_ugb_hz when tcm_db=0 fall=1
meas ac cm_phase find tcm_ph at=cm_ugb_hz
meas ac icm_ugb_hz when ticm_db=0 fall=1
meas ac icm_phase find ticm_ph at=icm_ugb_hz
let ugb_mhz = ugb_hz / 1e6
let pm_deg = 180 + ugb_phase
let cm_ugb_mhz = cm_ugb_hz / 1e6
let cm_pm_deg = 180 + cm_phase
let icm_ugb_mhz = icm_ugb_hz / 1e6
let icm_pm_deg = 180 + icm_phase
echo "ugb_mhz = $&ugb_mhz"
echo "pm_deg = $&pm_deg"
echo "cm_ugb_mhz = $&cm_ugb_mhz"
echo "cm_pm_deg = $&cm_pm_deg"
echo "icm_ugb_mhz = $&icm_ugb_mhz"
echo "icm_pm_deg = $&icm_pm_deg"

* sweep a differential current into the virtual grounds for the output swing
option vntol=1e-12 abstol=1e-15
dc iswing -24u 24u 2u
let vout = v(outp1) - v(outn1)
let vin = v(inp1) - v(inn1)
let swing_out = vout[1,23]
let swing_gain = (vout[2,24] - vout[0,22]) / (vin[2,24] - vin[0,22])

* find the range around zero that keeps 90 % of the gain at zero
let limit = 0.9 * swing_gain[11]
let k = 11
let low = swing_out[0]
while k > 0
  if swing_gain[k - 1] < limit
    let low = swing_out[k] + (swing_out[k - 1] - swing_out[k]) * (swing_gain[k] - limit) / (swing_gain[k] - swing_gain[k - 1])
    break
  end
  let k = k - 1
end
let k = 11
let high = swing_out[22]
while k < 22
  if swing_gain[k + 1] < limit
    let high = swing_out[k] + (swing_out[k + 1] - swing_out[k]) * (swing_gain[k] - limit) / (swing_gain[k] - swing_gain[k + 1])
    break
  end
  let k = k + 1
end
let swing_low_mv = low * 1e3
let swing_high_mv = high * 1e3
echo "swing_low_mv = $&swing_low_mv"
echo "swing_high_mv = $&swing_high_mv"
print swing_out swing_gain

rusage time
.endc
.end
