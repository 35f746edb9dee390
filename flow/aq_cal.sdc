current_design aq_cal
source /opt/signoff/sdc.tcl

# CLOCK
# 32 MS/s code clock
create_clock -name clk -period 31.25 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DRIVERS AND LOADS
# The code drivers of the benches are buf_2; comp_out comes from the comparator's output inverter.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n enable code[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports comp_out]
# Each output crosses to an analog block's switch drivers, a few gates and the wire.
set_load 0.02 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# SYNCHRONOUS INPUTS
# The code stream comes from registers on this clock outside the block.
set synchronous_inputs [get_ports {code[*]}]
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 12.5 $synchronous_inputs
set_input_delay {*}$outside -min 0.5 $synchronous_inputs

# OUTPUTS
# The ladders and the analog switches settle in the second half of the period.
set_output_delay {*}$outside -max 15.6 [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# ASYNCHRONOUS RESET
# rst_n clears the registers at once and reaches the others only through aq_cal's own reset synchroniser,
# so it has no timed path; its clock serves only to leave no port unclocked.
set_input_delay 0.0 -clock clk [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# ASYNCHRONOUS COMPARATOR OUTPUT
# comp_out changes at any time and goes through the two-register synchroniser, so only its wire to the first stage is bounded.
# Its clock serves only to leave no port unclocked, and the bound and the false path replace both of its checks.
set_input_delay 0.0 -clock clk [get_ports comp_out]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports comp_out]
set_false_path -hold -from [get_ports comp_out]

# ASYNCHRONOUS ENABLE
# enable changes at any phase of clk and reaches only the first register of aq_cal's two-register enable synchroniser,
# so no timed path starts at it but its wire to that register, bounded as comp_out's is so that the pin's change reaches
# the register within a small part of the cycle and the enable-to-ready count holds at the pin within the synchroniser's
# one cycle of uncertainty. A hold check means nothing for a change at any time. Its clock serves only to leave no port unclocked.
set_input_delay 0.0 -clock clk [get_ports enable]
set_max_delay 2.0 -ignore_clock_latency -from [get_ports enable]
set_false_path -hold -from [get_ports enable]
