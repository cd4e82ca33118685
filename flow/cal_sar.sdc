# ------------------------------------------------------------------------------
# cal_sar.sdc  Constraints of cal_sar at 87.5 MHz
# ------------------------------------------------------------------------------
source /opt/signoff/sdc.tcl

set period [expr {1000.0 / 87.5}]
set half   [expr {$period / 2.0}]

# ---------------------------------------------------------------- clock
create_clock -name clk_cal -period $period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk_cal]
set_clock_uncertainty -hold  0.05 [get_clocks clk_cal]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk_cal]
}

# ---------------------------------------------------------------- derates
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- drives and loads
set inputs  [get_ports {pol cmp valid}]
set outputs [get_ports {code[*] decide done at_limit}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {clk rst_n pol cmp valid}]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# ---------------------------------------------------------------- ports
# cmp and valid move only inside the decide window, which opens on the falling
# edge and closes on the next rising one, and are registered on the falling
# edge after that. The comparator's preset follows decide's rise, so they never
# move sooner than 0.3 ns after the falling edge. pol is a static setting and is
# given the same window.
set outside [at_mean_arrival clk_cal]
set_input_delay  {*}$outside -clock_fall -max $half $inputs
set_input_delay  {*}$outside -clock_fall -min 0.3   $inputs
set_output_delay {*}$outside -max 2.0 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# rst_n is released asynchronously, and the search waits for the two-flop
# synchroniser, so the release is bounded to one period instead of timed
# against the clock. Every register has then left reset before run rises.
set_input_delay 0.0 -clock clk_cal [get_ports rst_n]
set_max_delay $period -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
