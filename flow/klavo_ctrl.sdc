# klavo_ctrl at 10 MHz, the fastest clock that the register is specified for
set clk_period 100.0

create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drivers and loads
# The host drives every input through a buffer of its own. settle fans out
# to the switches of all 48 floating gates, band and code to the DAC's switches.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.1 [get_ports settle]
set_load 0.02 [get_ports {band code[*]}]

# Port budgets
# The delays count from the mean clock arrival at the registers once the
# tree is built, so the tree's latency does not eat the host's hold margin.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set host_inputs [all_inputs -no_clocks]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $host_inputs
set_input_delay {*}$outside -min 0.0 $host_inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
