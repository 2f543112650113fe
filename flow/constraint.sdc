# vmc_ctrl constraints

current_design vmc_ctrl

# Create the clocks
# clk_div is timed at the fastest divider output the counter can see: the ring's fastest code
# (about 1006 MHz at ff_cold, extracted stage) over the smallest ratio in use, 6.
create_clock -name clk_ref -period 20.0 [get_ports clk_ref]
create_clock -name clk_div -period 6.0 [get_ports clk_div]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# Declare the crossings asynchronous
# Every signal between the two domains passes a two-flop synchroniser, and the count is copied
# only after the acknowledge has fallen, so no path between the clocks is timed.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks clk_div]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# Budget the register bus
# The bus master runs on clk_ref too, so it and this block share the cycle.
set bus_inputs [get_ports {rst_n reg_en reg_we reg_addr[*] reg_wdata[*]}]
set_input_delay -clock clk_ref -max 6.0 $bus_inputs
set_input_delay -clock clk_ref -min 1.0 $bus_inputs
set_output_delay -clock clk_ref -max 6.0 [get_ports {reg_rdata[*]}]
set_output_delay -clock clk_ref -min 0.0 [get_ports {reg_rdata[*]}]

# Budget the detector decision
# The detector retimes early on the falling edge of clk_ref, so it arrives half a cycle late.
set_input_delay -clock clk_ref -max 12.0 [get_ports early]
set_input_delay -clock clk_ref -min 10.0 [get_ports early]

# Budget the analog-facing outputs
# Codes and enables drive the ring's switches and the divider directly, with no capture flop.
# Leave them half the cycle to reach the blocks, well ahead of the detector's next sample.
set analog_outputs [get_ports {en_bias en_ring band[*] x[*] y[*] fine_ib[*] fine_it[*] fine_p[*] fine_k n[*] locked lost cal_fail}]
set_output_delay -clock clk_ref -max 10.0 $analog_outputs
set_output_delay -clock clk_ref -min 0.0 $analog_outputs
