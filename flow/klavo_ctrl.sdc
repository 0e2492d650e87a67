# klavo_ctrl at 10 MHz, the fastest clock that the register is specified for
set clk_period 100.0

create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drivers and loads
# The host drives every input through a buffer of its own, and the
# comparator's latch drives comp_out through a small one. settle fans out to
# the switches of all 48 floating gates and the master's, band and code to the
# DAC's switches, m_reset and m_step to the master's input and plate switches.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports comp_out]
set_load 0.1 [get_ports settle]
set_load 0.05 [get_ports {m_reset m_step}]
set_load 0.02 [get_ports {band code[*] m_centre comp_clk busy range_flag}]

# Port budgets
# The delays count from the mean clock arrival at the registers once the
# tree is built, so the tree's latency does not eat the host's hold margin.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set host_inputs [get_ports {rst_n load band_in code_in[*] tune target_p[*]}]
set_input_delay {*}$outside -max [expr {0.2 * $clk_period}] $host_inputs
set_input_delay {*}$outside -min 0.0 $host_inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0 [all_outputs]

# The comparator's latch settles half a period after comp_clk rises, and
# comp_out is taken one period after that edge.
set_input_delay {*}$outside -max [expr {0.5 * $clk_period}] [get_ports comp_out]
set_input_delay {*}$outside -min 0.0 [get_ports comp_out]

# m_reset's fall and m_step's fall bound the master's integration, so each
# must reach its pin within 3 ns of the clock. That keeps the window within
# 0.3 % of p periods at 8 MHz and p = 8.
set_output_delay {*}$outside -max [expr {$clk_period - 3.0}] [get_ports {m_reset m_step}]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
