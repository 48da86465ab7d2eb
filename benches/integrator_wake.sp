* integrator: wake-up from power-down

.include $ROOT/circuits/integrator.sp

* stand in for the bias block: header, ibias mirror and dividers, all cut by pd
.subckt biasgate supply pd vdd ibias vcm vicm vss
xheader vdd pd supply supply sg13_lv_pmos w=1000u l=0.5u ng=100
xdecouple vdd vss cap_cmim w=58u l=58u
iref refdiode vss pwl(0 0 100n 0 110n 10u)
xrefdiode refdiode refdiode vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xrefout ibias refdiode vdd vdd sg13_lv_pmos w=8u l=1u ng=2
xvcmtop vdd vcm vss rsil w=0.5u l=7330u b=0
xvcmbot vcm vss vss rsil w=0.5u l=7330u b=0
xvicmtop vdd vicm vss rsil w=0.5u l=6664u b=0
xvicmbot vicm vss vss rsil w=0.5u l=8144u b=0
.ends biasgate

* stand in for the mixer and DAC bridges behind their own header: per side 320 uA of PMOS source and 32 sink units
* and the copy of their reference that the input common-mode loop takes
.subckt bridges supply pd vgp vgn vsink iicm vss
xheader vbridge pd supply supply sg13_lv_pmos w=1000u l=0.5u ng=100
xdecouple vbridge vss cap_cmim w=58u l=58u
iref srcdiode vss pwl(0 0 100n 0 110n 10u)
xsrcdiode srcdiode srcdiode vbridge vbridge sg13_lv_pmos w=8u l=1u ng=2
xicmout iicm srcdiode vbridge vbridge sg13_lv_pmos w=8u l=1u ng=2
xsrcp vgp srcdiode vbridge vbridge sg13_lv_pmos w=256u l=1u ng=64
xsrcn vgn srcdiode vbridge vbridge sg13_lv_pmos w=256u l=1u ng=64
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

* release pd at 100 ns, ibias and the bridge reference ramp up over the next 10 ns
vsupply supply 0 {vdd}
vpd pdpin 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pdpin pd 50

xbias supply pd vdd ibias vcm vicm 0 biasgate
xint vgp vgn outp outn vcm vicm vsink ibias iicm pd vdd 0 integrator
xbridges supply pd vgp vgn vsink iicm 0 bridges
xlatch outp outn supply pd 0 latches

.option method=gear reltol=1e-4

.control
set num_threads=1
tran 0.2n 800n

* compare the common modes with their final values
let out_cm = (v(outp) + v(outn)) / 2
let vg_cm = (v(vgp) + v(vgn)) / 2
meas tran out_cm_final avg out_cm from=750n to=800n
meas tran vg_cm_final avg vg_cm from=750n to=800n
let out_cm_error = abs(out_cm - out_cm_final)
let vg_cm_error = abs(vg_cm - vg_cm_final)

* find the last 10 mV crossing after release
meas tran out_cm_last when out_cm_error=0.01 cross=last
meas tran vg_cm_last when vg_cm_error=0.01 cross=last
meas tran out_cm_error_400 find out_cm_error at=501n
let cm_settle_ns = (out_cm_last - 101n) * 1e9
let vg_settle_ns = (vg_cm_last - 101n) * 1e9
let cm_error_400_mv = out_cm_error_400 * 1e3
echo "cm_settle_ns = $&cm_settle_ns"
echo "vg_settle_ns = $&vg_settle_ns"
echo "cm_error_400_mv = $&cm_error_400_mv"
wrdata wake.txt out_cm vg_cm v(vsink) v(vdd) v(ibias)

rusage time
.endc
.end
