# CLOCK
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVE AND LOAD
set inputs [all_inputs -no_clocks]
set bus_outputs [get_ports {cfg_rdata[*]}]
set analog_outputs [get_ports {trim[*] dcoc_en pd hl}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# PORT DELAYS
# Budgets count from the mean clock arrival at the registers, as '-clock clk' alone until
# the tree is built. The bus master's decode and wiring take 6 ns of the cycle each way,
# its earliest change is one register's clock-to-output, and its read register needs
# 0.1 ns of hold. The trim, loop-enable, power-down and high-light pins are static levels
# at the receiver, and 2 ns is left for the wire across to it.
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 6.0 $inputs
set_input_delay {*}$outside -min 0.1 $inputs
set_output_delay {*}$outside -max 6.0 $bus_outputs
set_output_delay {*}$outside -min -0.1 $bus_outputs
set_output_delay {*}$outside -max 2.0 $analog_outputs
set_output_delay {*}$outside -min 0.0 $analog_outputs

# RESET
# rst_n may rise at any time, so its release reaches only the two synchronizer flops and is
# no timing path. The synchronized reset leaving the second flop is timed into the register
# for recovery and removal. Both flops must be found, or the exception would quietly fall away.
set synchronizer [get_pins {rst_meta*/RESET_B rst_sync_n*/RESET_B}]
if {[llength $synchronizer] != 2} {
    error "rx_ctrl.sdc: [llength $synchronizer] synchronizer reset pins found where 2 were expected"
}
set_false_path -from [get_ports rst_n] -to $synchronizer
