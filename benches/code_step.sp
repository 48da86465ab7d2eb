Code step of the DAC into the integrator

.include $ROOT/circuits/integrator.sp

* supply, reference and power-down
vsupply vdd 0 {vdd}
vbench vbench 0 {vdd}
iset iset_gate 0 10u
XMbench_diode iset_gate iset_gate vbench vbench sg13_lv_pmos w=20u l=2u
XMbench_out iref iset_gate vbench vbench sg13_lv_pmos w=20u l=2u
vpd pd 0 0

Xbias iref pd pdb vdd 0 vdd_mix vdd_ota vdd_qnt vdd_dac vdd_dig ib_mix ib_ota ib_qnt ib_dac vcm vicm bias
Xint vgp vgn outp outn vcm vicm vsink ib_ota pd vdd_ota 0 integrator
Xdac sel0 sel1 sel2 vgp vgn vsink ib_dac pd vdd_dac 0 dac

* unused bias outputs into their blocks' diodes
XMload_mix ib_mix ib_mix 0 0 sg13_lv_nmos w=2u l=2u
XMload_qnt ib_qnt ib_qnt 0 0 sg13_lv_nmos w=4u l=4u

* latch inputs, three a side
cqp outp 0 40f
cqn outn 0 40f

* Unit 0 toggles every period and unit 1 stays set, so the count alternates between 2 and 1.
vsel0 sel0 0 pulse(0 {vdd} 20n 0.2n 0.2n 39.8n 80n)
vsel1 sel1 0 {vdd}
vsel2 sel2 0 0

.ic v(outp)={vdd/2} v(outn)={vdd/2} v(vgp)={0.55*vdd} v(vgn)={0.55*vdd}
.option method=gear
.control
set num_threads=1
save v(outp) v(outn)
tran 0.25n 1.02u
let vd = v(outp) - v(outn)

* count 2 from 820 to 860 ns, count 1 from 860 to 900 ns
meas tran va find vd at=820.5n
meas tran vb find vd at=860.5n
meas tran vc find vd at=900.5n
let code_step_mv = 1e3 * ((vc - vb) - (vb - va))
print code_step_mv
shell sh $ROOT/benches/cpu_time.sh
.endc
.end
