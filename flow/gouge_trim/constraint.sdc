source /opt/signoff/sdc.tcl

# cal_clk at 10 MHz
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# ports
set inputs [get_ports {rst_n cal_en load load_code[*] grant_a grant_b}]
set outputs [all_outputs]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 $outputs

set outside [at_mean_arrival clk]

# the controls come from registers on cal_clk, and rst_n is timed alike
set_input_delay {*}$outside -max 5.0 [get_ports {rst_n cal_en load load_code[*]}]
set_input_delay {*}$outside -min 0.0 [get_ports {rst_n cal_en load load_code[*]}]

# the grants settle at least 5 ns before the edge
set_input_delay {*}$outside -max 95.0 [get_ports {grant_a grant_b}]
set_input_delay {*}$outside -min 0.0 [get_ports {grant_a grant_b}]

set_output_delay {*}$outside -max 5.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs
