current_design bit_recovery

source /opt/signoff/sdc.tcl

# CLOCK
create_clock -name clk -period 10000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# PORT BUDGETS
# Each comparator latch fires on its own clock edge and holds its decision for a whole clock,
# so qr is launched by the rising edge and qf by the falling edge. Each settles 0.5 to 2 us
# after its edge. qf is read on the falling edge that fires latch f again, so its hold check
# rests on that 0.5 us.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 2000 [get_ports qr]
set_input_delay {*}$outside -min 500 [get_ports qr]
set_input_delay {*}$outside -clock_fall -max 2000 [get_ports qf]
set_input_delay {*}$outside -clock_fall -min 500 [get_ports qf]
set_output_delay {*}$outside -max 2000 [get_ports {data valid locked hold_r hold_f}]
set_output_delay {*}$outside -min 0 [get_ports {data valid locked hold_r hold_f}]

# ASYNCHRONOUS RESET
# rst_n clears the reset synchroniser at any time and its release is resynchronised inside,
# so its path keeps a 1 us bound and no hold check.
set_max_delay -ignore_clock_latency 1000 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
