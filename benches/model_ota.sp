OTA gain and input noise in integrator load for the model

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

.option method=gear reltol=1e-4

.control
set num_threads=1

* open-loop differential gain at 1 kHz
echo "model_ota: gain at 1 kHz and input noise over the band"
op
ac lin 1 1k 1k
let gain = abs(v(outp1) - v(outn1)) / abs(v(inp1) - v(inn1))
let ota_gain_db = db(gain)
echo "ota_gain_db = $&ota_gain_db"
setplot const
let gain_1k = ac1.gain

* differential output noise over the band, referred to the input by the gain at 1 kHz
* The gain is flat to within a few percent over the band, so this is an estimate.
noise v(outp1, outn1) vdrivep dec 20 10 125k
setplot noise2
let ota_noise_uv = onoise_total/const.gain_1k*1e6
echo "ota_noise_uv = $&ota_noise_uv"
.endc
.end
