# ------------------------------------------------------------------------------
# sta.tcl  Routed cal_sar timed at one corner
# ------------------------------------------------------------------------------
# Each corner is timed in a session of its own, because one session with both
# mixes their latencies into the port budgets.
set corner  $::env(CAL_SAR_CORNER)
set results $::env(CAL_SAR_RESULTS)

read_db      $results/6_final.odb
read_liberty $::env(CAL_SAR_LIBERTY)
read_spef    $results/6_final.spef

set ::clock_tree_built 1
source $::env(CAL_SAR_SDC)

# ---------------------------------------------------------------- checks
check_setup -verbose

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

set setup [worst_slack -max]
set hold  [worst_slack -min]

# OpenSTA reports a huge slack when no path is constrained.
if {abs($setup) > 1e3 || abs($hold) > 1e3} {
    puts "no constrained path at $corner"
    exit 1
}

puts [format "corner %s setup_slack_ns %.3f" $corner $setup]
puts [format "corner %s hold_slack_ns %.3f"  $corner $hold]
set logic 0
foreach cell [get_cells *] {
    if {![string match sg13g2_fill* [get_property $cell ref_name]]} { incr logic }
}
puts "corner $corner cells $logic"
exit
