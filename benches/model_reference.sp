Settled bias currents for the model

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
vmetermix ib_mix mixin 0
XMmix mixin mixin 0 0 sg13_lv_nmos w=2u l=2u
cmix mixin 0 2p
XMota ib_ota ib_ota 0 0 sg13_lv_nmos w=4u l=1u ng=2
cota ib_ota 0 2p
XMicm ib_icm ib_icm 0 0 sg13_lv_nmos w=4u l=1u ng=2
vmeterqnt ib_qnt qntin 0
XMqnt qntin qntin 0 0 sg13_lv_nmos w=4u l=4u
cqnt qntin 0 1p
cvcm vcm 0 200f
cvicm vicm 0 200f

.option method=gear
.control
set num_threads=1

* start from power-down and run 14 LO periods
echo "model_reference: pd released at 10 ns, 560 ns"
save i(vmeterdac) i(vmetermix) i(vmeterqnt)
tran 1n 560n

* last LO period's average of each line, and the DAC line's drift over the two periods before
* A measure that fails leaves 1e9 behind.
let dac = 1e9
let mix = 1e9
let qnt = 1e9
let before = 1e9
meas tran dac avg i(vmeterdac) from=520n to=560n
meas tran mix avg i(vmetermix) from=520n to=560n
meas tran qnt avg i(vmeterqnt) from=520n to=560n
meas tran before avg i(vmeterdac) from=440n to=480n
let dac_ua = dac*1e6
let mix_ua = mix*1e6
let qnt_ua = qnt*1e6
let drift_pct = 100*abs(before/dac - 1)
echo "dac_ua = $&dac_ua"
echo "mix_ua = $&mix_ua"
echo "qnt_ua = $&qnt_ua"
echo "drift_pct = $&drift_pct"
.endc
.end
