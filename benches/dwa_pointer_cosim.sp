* Pointer logic by co-simulation

* The wake deck's power-down run sets pointer_cells to 1, which leaves the bridges and the
* co-simulation out, because the co-simulation can't be started twice in one ngspice session.
.param pointer_cells=0

.subckt dwa_pointer clk rst_n therm0 therm1 therm2 sel0 sel1 sel2 vdd vss

* bridges
* The logic's output delay of 1 ns stands for the slow corner's clock-to-output of the cells.
* The input bridge adds none. With 1 ns there, loop runs stopped with a time step of 1e-22 s.
.model dwa_bits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-15 fall_delay=1e-15
.model dwa_levels dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model dwa_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dwa_cosim"] delay=1n
.if (pointer_cells == 0)
Ain [clk rst_n therm2 therm1 therm0] [dclk drst dthm2 dthm1 dthm0] dwa_bits
Alogic [dclk drst dthm2 dthm1 dthm0] [dsel2 dsel1 dsel0] dwa_logic
Aout [dsel2 dsel1 dsel0] [drive2 drive1 drive0] dwa_levels
.endif

* cell drive and input loads
Rdrive0 drive0 sel0 2k
Rdrive1 drive1 sel1 2k
Rdrive2 drive2 sel2 2k
Cclk clk vss 5f
Crst rst_n vss 3f
Cthm0 therm0 vss 3f
Cthm1 therm1 vss 3f
Cthm2 therm2 vss 3f

.ends dwa_pointer
