# ------------------------------------------------------------------------------
# sensor_reading.tcl  Comparator's reading of Von at a decision after a step
# ------------------------------------------------------------------------------
package require Tcl 8.6
package require cmdline

set script_folder [file dirname [file normalize [info script]]]
foreach part {waves spice_run branch_figures branch_deck} {
    source [file join $script_folder $part.tcl]
}

set options {
    {codes.arg 5 "codes decided, each reached by a step down from the code above"}
}
if {[info exists env(SWEEP_CODES)] && $env(SWEEP_CODES) ne ""} {
    lappend argv -codes $env(SWEEP_CODES)
}
if {[catch {array set option [cmdline::getoptions argv $options "sensor_reading.tcl \[options\]"]} message]} {
    puts stderr $message
    exit 2
}
foreach code $option(codes) {
    if {![string is integer -strict $code] || $code < 0 || $code > 14} {
        puts stderr "sensor_reading: codes are 0 to 14"
        exit 2
    }
}

set root [pwd]
set corner [branch_deck::corner]
set vdd [dict get $corner vdd]
set step_time 20e-9
set stop_time 40e-9

# ---------------------------------------------------------------- vb
# The driver's first guess of the trim is close enough here, since the
# reading is compared with Von of the same run.
proc fast_duty {vb} {
    global root corner
    return [branch_deck::gate_duty $root $corner $vb]
}
set vb [dict get [branch_figures::trim fast_duty 0.50 0.0 $vdd 0.002 20] vb]
puts [format "vb_v = %.4f" $vb]

# ---------------------------------------------------------------- decisions
# Each run holds the code above, steps down at 20 ns and decides in the second
# half of the next clock, as the search does, then settles until 40 ns.
set settings [dict create prefix xana vdd $vdd decide_start [expr {$step_time + $branch_deck::clk_period / 2}] \
    settle_start 32e-9 settle_stop [expr {$stop_time - 1e-9}] target $branch_deck::von_target ratio 0.25]
set save {v(sw) v(xana.gate) v(xana.hold) v(xana.hold_sw) v(xana.hold_ref)}
foreach code $option(codes) {
    set table [branch_deck::fixed_run $root $corner reading_$code $vb [expr {$code + 1}] $stop_time $save \
        [dict create step [list $code $step_time]]]
    foreach {name value} [branch_figures::decision_reading $table $settings] {
        puts [format "%s_c%02d = %.6g" $name $code $value]
    }
}
