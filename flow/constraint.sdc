# baregm_ctrl: clk at 16.368 MHz; rst_n, range_lo and range_vlo are asynchronous pins
current_design baregm_ctrl

set period 61.095
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# range_lo and range_vlo each clock their own edge catchers; as clocks of
# their own they let the crossings from the catchers into clk be bounded below
create_clock -name range_edge -period $period [get_ports range_lo]
create_clock -name range_vlo_edge -period $period [get_ports range_vlo]

# 5 % on every cell and net, early and late
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ready is read by logic on the same clk, a fifth of the period outside
set_output_delay -max [expr {0.2 * $period}] -clock clk [get_ports ready]
set_output_delay -min 0 -clock clk [get_ports ready]

# rst_n is released through the two-stage synchroniser: its own arrival is
# only bounded, and has no hold check
set_input_delay 0 -clock clk [get_ports rst_n]
set_max_delay -ignore_clock_latency -from [get_ports rst_n] 10
set_false_path -hold -from [get_ports rst_n]

# the catchers cross into clk through two stages, clk clears them, and they
# reach ready through one gate: each crossing bounded, with no hold check.
# the drop of ready is asynchronous to clk: bounded from the catchers to the
# pin, on top of the output's budget
foreach edge {range_edge range_vlo_edge} {
    set_max_delay -ignore_clock_latency -from [get_clocks $edge] -to [get_clocks clk] 10
    set_max_delay -ignore_clock_latency -from [get_clocks clk] -to [get_clocks $edge] 10
    set_false_path -hold -from [get_clocks $edge] -to [get_clocks clk]
    set_max_delay -ignore_clock_latency -from [get_clocks $edge] -to [get_ports ready] \
        [expr {0.2 * $period + 10}]
    set_false_path -hold -from [get_clocks clk] -to [get_clocks $edge]
}
