Reference start deck: settled state of the switched-capacitor reference for the loop decks

* supply, and iref from a PMOS mirror on the bench supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vbench vbench 0 {vdd}
iset iset_gate 0 10u
XMbench_diode iset_gate iset_gate vbench vbench sg13_lv_pmos w=20u l=2u
XMbench_out iref iset_gate vbench vbench sg13_lv_pmos w=20u l=2u

* power-down released at 10 ns, 1 ns edge through 1 kohm
vpd pdsource 0 pwl(0 {vdd} 10n {vdd} 11n 0)
rpd pdsource pd 1k

* clk as the quantizer drives it, rising 5 ns after each LO rising zero crossing of the loop decks
* (at 30 ns and every 40 ns after), through 1 kohm and two inverters
vclk clksource 0 pulse(0 {vdd} 34n 1n 1n 19n 40n)
rclk clksource clkin 1k
XMci1p clkmid clkin vdd vdd sg13_lv_pmos w=1u l=0.13u
XMci1n clkmid clkin 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMci2p clk clkmid vdd vdd sg13_lv_pmos w=4u l=0.13u
XMci2n clk clkmid 0 0 sg13_lv_nmos w=2u l=0.13u
cclk clk 0 150f

* bias block as the macro instance names it, each output into its block's input diode
* The capacitors stand for the gates on each line: the comparators' tails and the mixer's mirrors
* on ib_mix, the OTA's mirrors on ib_ota, the ladder and clock mirrors on ib_qnt.
Xdut iref pd pdb clk vdd 0 vdd_mix vdd_ota vdd_qnt vdd_dac vdd_dig ib_mix ib_ota ib_qnt ib_dac ib_icm vcm vicm ottava_bias
.subckt ottava_bias iref pd pdb clk vdd vss vdd_mix vdd_ota vdd_qnt vdd_dac vdd_dig ib_mix ib_ota ib_qnt ib_dac ib_icm vcm vicm
Xbias iref pd pdb clk vdd vss vdd_mix vdd_ota vdd_qnt vdd_dac vdd_dig ib_mix ib_ota ib_qnt ib_dac ib_icm vcm vicm bias
.ends ottava_bias
vmeterdac ib_dac dacin 0
XMdac dacin dacin 0 0 sg13_lv_nmos w=4u l=8u
cdac dacin 0 150f
XMmix ib_mix ib_mix 0 0 sg13_lv_nmos w=2u l=2u
cmix ib_mix 0 2p
XMota ib_ota ib_ota 0 0 sg13_lv_nmos w=4u l=1u ng=2
cota ib_ota 0 2p
XMicm ib_icm ib_icm 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMqnt ib_qnt ib_qnt 0 0 sg13_lv_nmos w=4u l=4u
cqnt ib_qnt 0 1p
cvcm vcm 0 200f
cvicm vicm 0 200f

.option method=gear
.control
set num_threads=1

* start from power-down and run 14 LO periods
echo "reference start: pd released at 10 ns, 560 ns"
save i(vmeterdac) v(xdut.xbias.xcore.vctl) v(xdut.xbias.xcore.vgsf) v(xdut.xbias.refx) v(xdut.xbias.refs)
+ v(xdut.xbias.xload.capa) v(xdut.xbias.xload.capb) v(xdut.xbias.count) v(xdut.xbias.xload.pump)
tran 1n 560n

* period averages of the DAC reference over the last three LO periods
* The reference has settled when each lies within 0.5 % of the last. The loop's error falls by more than
* half each period, so less than that is left to go. A measure that fails leaves 1e9 behind.
let final = 1e9
meas tran final avg i(vmeterdac) from=520n to=560n
let worst = 0
let start = 440e-9
while start < 519e-9
  let stop = start + 40e-9
  let current = 1e9
  meas tran current avg i(vmeterdac) from=$&start to=$&stop
  let error = abs(current / final - 1)
  let worst = (error gt worst) * error + (error le worst) * worst
  let start = stop
end
let drift_pct = 100 * worst
let reference_ua = final * 1e6
echo "reference_ua = $&reference_ua"
echo "drift_pct = $&drift_pct"

* node voltages at 560 ns, 5 ns after a clk rise, the loop decks' instant zero
if drift_pct < 0.5
  foreach node xdut.xbias.xcore.vctl xdut.xbias.xcore.vgsf xdut.xbias.refx xdut.xbias.refs xdut.xbias.xload.capa xdut.xbias.xload.capb xdut.xbias.count xdut.xbias.xload.pump
    let value = 1e9
    meas tran value find v($node) at=560n
    echo "ic_$node = $&value"
  end
else
  echo "error: the reference has not settled, drift $&drift_pct % over the last three periods"
end
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
