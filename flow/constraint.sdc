# dwa_pointer constraints

current_design dwa_pointer

# clk_b from the quantizer, 25 MHz LO
set period 40.0
create_clock -name clk_b -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk_b]
set_clock_transition 0.2 [get_clocks clk_b]

# on-chip variation
set derate_pct 5
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]

# therm from the quantizer's SR latches
# The latches decide on clk rising, which is clk_b falling, so therm moves between 0.5 and 5 ns
# after clk_b falls and is captured half a period later.
set_input_delay -clock clk_b -clock_fall -max 5.0 [get_ports {therm[*]}]
set_input_delay -clock clk_b -clock_fall -min 0.5 [get_ports {therm[*]}]
set_input_transition 0.3 [get_ports {therm[*]}]

# sel to the DAC switch drivers
# The DAC must switch, and its units settle, before the quantizer samples again on clk rising,
# half a period after clk_b rises. The other half period is left to the drivers and the units, so
# sel must settle within 20 ns of clk_b rising.
set_output_delay -clock clk_b -max [expr {$period / 2.0}] [get_ports {sel[*]}]
set_output_delay -clock clk_b -min 0.0 [get_ports {sel[*]}]
set_load 0.02 [get_ports {sel[*]}]

# asynchronous reset
# rst_n follows the pd pin, which has no timing to clk_b. Every pointer state, the unused state 3
# included, selects units legally, so a release that lands near a clock edge only shifts the
# rotation.
set_input_delay -clock clk_b 0.0 [get_ports rst_n]
set_input_transition 0.3 [get_ports rst_n]
set_false_path -from [get_ports rst_n]
