Switched-capacitor reference against its operating-point variant

* supply and two iref sources from PMOS mirrors on the bench supply
vsupply supply 0 {vdd}
rsupply supply vdd 0.2
vbench vbench 0 {vdd}
iset iset_gate 0 10u
XMbench_diode iset_gate iset_gate vbench vbench sg13_lv_pmos w=20u l=2u
XMbench_sc irefsc iset_gate vbench vbench sg13_lv_pmos w=20u l=2u
XMbench_var irefvar iset_gate vbench vbench sg13_lv_pmos w=20u l=2u
vpd pd 0 0

.include $ROOT/circuits/bias_rsil.sp

* clk as the quantizer drives it, from a 25 MHz source through 1 kohm and two inverters
vclk clksource 0 pulse(0 {vdd} 5n 1n 1n 19n 40n)
rclk clksource clkin 1k
XMci1p clkmid clkin vdd vdd sg13_lv_pmos w=1u l=0.13u
XMci1n clkmid clkin 0 0 sg13_lv_nmos w=0.5u l=0.13u
XMci2p clk clkmid vdd vdd sg13_lv_pmos w=4u l=0.13u
XMci2n clk clkmid 0 0 sg13_lv_nmos w=2u l=0.13u
cclk clk 0 150f

* switched-capacitor reference, each output into its block's input diode
Xsc irefsc pd pdbsc clk vdd 0 mixsc otasc qntsc dacsc digsc ibmixsc ibotasc ibqntsc ibdacsc ibicmsc vcmsc vicmsc bias
vmeterdacsc ibdacsc dacinsc 0
XMdacsc dacinsc dacinsc 0 0 sg13_lv_nmos w=4u l=8u
vmetermixsc ibmixsc mixinsc 0
XMmixsc mixinsc mixinsc 0 0 sg13_lv_nmos w=2u l=2u
XMqntsc ibqntsc ibqntsc 0 0 sg13_lv_nmos w=4u l=4u
XMotasc ibotasc ibotasc 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMicmsc ibicmsc ibicmsc 0 0 sg13_lv_nmos w=4u l=1u ng=2

* operating-point variant, loaded alike
Xvar irefvar pd pdbvar clk vdd 0 mixvar otavar qntvar dacvar digvar ibmixvar ibotavar ibqntvar ibdacvar ibicmvar vcmvar vicmvar bias_rsil
vmeterdacvar ibdacvar dacinvar 0
XMdacvar dacinvar dacinvar 0 0 sg13_lv_nmos w=4u l=8u
vmetermixvar ibmixvar mixinvar 0
XMmixvar mixinvar mixinvar 0 0 sg13_lv_nmos w=2u l=2u
XMqntvar ibqntvar ibqntvar 0 0 sg13_lv_nmos w=4u l=4u
XMotavar ibotavar ibotavar 0 0 sg13_lv_nmos w=4u l=1u ng=2
XMicmvar ibicmvar ibicmvar 0 0 sg13_lv_nmos w=4u l=1u ng=2

* switched load from its wake-up estimate, so it settles within 500 ns at every corner
.ic v(xsc.count)=0

.option method=gear
.control
set num_threads=1

* variant at its operating point
echo "reference: operating point of the variant"
op
let variant_dac_ua = i(vmeterdacvar) * 1e6
let variant_mix_ua = i(vmetermixvar) * 1e6
let variant_gate_v = v(xvar.xcore.vctl)
print variant_dac_ua variant_mix_ua variant_gate_v
set variant = "$&variant_dac_ua"

* switched load settled from its operating point
echo "reference: switched load, 1.2 us"
save i(vmeterdacsc) i(vmetermixsc) v(xsc.xcore.vctl) v(xsc.refx) v(xsc.refs) v(xsc.xcore.vr) @n.xsc.xcore.xhb.nsg13_lv_pmos[ids]
tran 0.2n 1.2u
meas tran dac avg i(vmeterdacsc) from=0.8u to=1.2u
meas tran mix avg i(vmetermixsc) from=0.8u to=1.2u
meas tran dachigh max i(vmeterdacsc) from=0.8u to=1.2u
meas tran daclow min i(vmeterdacsc) from=0.8u to=1.2u
meas tran gate avg v(xsc.xcore.vctl) from=0.8u to=1.2u
meas tran node avg v(xsc.refx) from=0.8u to=1.2u
meas tran sense avg v(xsc.refs) from=0.8u to=1.2u
meas tran reference avg v(xsc.xcore.vr) from=0.8u to=1.2u
meas tran header avg @n.xsc.xcore.xhb.nsg13_lv_pmos[ids] from=0.8u to=1.2u
let settled_dac_ua = dac * 1e6
let settled_mix_ua = mix * 1e6
let ripple_pct = 50 * (dachigh - daclow) / dac
let variant_error_pct = 100 * ($variant / settled_dac_ua - 1)
let settled_gate_v = gate
let settled_refx_v = node
let settled_refs_v = sense
let sense_offset_pct = 100 * (sense / reference - 1)
let bias_supply_ua = abs(header) * 1e6
print settled_dac_ua settled_mix_ua ripple_pct variant_error_pct
print settled_gate_v settled_refx_v settled_refs_v sense_offset_pct bias_supply_ua
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
