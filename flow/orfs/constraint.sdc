set period 76.92
set port_share 0.2
set comparator_decision 20.0

# CLOCKS
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# comp_clk leaves through a gate with clk and rises at each falling edge of
# clk. It is a forwarded clock, so the comparator's decision counts from it.
# Its late latency runs through deciding_late, which starts the first decision.
create_generated_clock -name comp_clk -source [get_ports clk] -divide_by 1 -invert [get_ports comp_clk]

# PORT ELECTRICAL
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORT BUDGETS
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set control_inputs [get_ports {en rst_n}]
set phase_outputs [get_ports {track top_rst drive dac[*] data[*] valid}]

set_input_delay {*}$outside -max [expr {$port_share * $period}] $control_inputs
set_input_delay {*}$outside -min 0.0 $control_inputs
set_output_delay {*}$outside -max [expr {$port_share * $period}] $phase_outputs
set_output_delay {*}$outside -min 0.0 $phase_outputs

set_input_delay -clock comp_clk -max $comparator_decision [get_ports comp]
set_input_delay -clock comp_clk -min 0.0 [get_ports comp]
