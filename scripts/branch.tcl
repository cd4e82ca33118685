# ------------------------------------------------------------------------------
# branch.tcl  Whole-branch bench: vb trim, calibration, steady state
# ------------------------------------------------------------------------------
package require Tcl 8.6
package require cmdline

set script_folder [file dirname [file normalize [info script]]]
foreach part {waves spice_run branch_figures branch_deck} {
    source [file join $script_folder $part.tcl]
}

# ---------------------------------------------------------------- options
set options {
    {duty.arg 50     "duty setting in percent (50 or 35)"}
    {rf.arg   normal "rf_in pattern: normal, or late (150 ns after reset release)"}
}
if {[catch {array set option [cmdline::getoptions argv $options "branch.tcl \[options\]"]} message]} {
    puts stderr $message
    exit 2
}
if {$option(duty) ni {50 35} || $option(rf) ni {normal late}} {
    puts stderr "branch: duty is 50 or 35 and rf is normal or late"
    exit 2
}

set root [pwd]
set corner [branch_deck::corner]
set folder [dict get $corner folder]
set vdd [dict get $corner vdd]
branch_deck::link_logic $root $folder

# ---------------------------------------------------------------- timing
set release      $branch_deck::reset_release
set window_start 262e-9
set window_stop  282e-9
set stop_time    292e-9
# After the window rf_in stops high, runs again, then stops low, so that the
# driver's hold-off and its last on-time count in the peak voltages.
set rf_stops {282e-9 rise 285e-9 both 288e-9 fall}
set rf_start [expr {$option(rf) eq "late" ? $release + 150e-9 : 20e-9}]

# ---------------------------------------------------------------- vb trim
proc trim_duty {vb} {
    global root corner
    return [branch_deck::gate_duty $root $corner $vb]
}

set trim [branch_figures::trim trim_duty [expr {$option(duty) / 100.0}] 0.0 $vdd 0.001 10]
set vb [dict get $trim vb]

# ---------------------------------------------------------------- whole run
set prefix xdut.xana
set save [concat {v(sw) v(out) v(done) v(at_limit) v(code3) v(code2) v(code1) v(code0)} \
    [lmap net {gate samp_n strobe} {branch_figures::node $prefix $net}] \
    {i(vpa) i(vdd) i(vcas) i(vvb) i(vrf) v(rf_in)} \
    [branch_figures::stress_nodes $prefix]]
set options [dict create vb $vb polarity [expr {$option(duty) == 35}] stop $stop_time \
    save $save rf [branch_deck::rf_source $vdd $rf_start $stop_time $rf_stops]]
set table [spice_run::run $folder branch [branch_deck::deck $root $corner whole $options]]

set settings [dict create prefix $prefix vdd $vdd vpa [dict get $corner vpa] \
    vcas [dict get $corner vcas] vb $vb reset_release $release \
    window_start $window_start window_stop $window_stop]
set figures [branch_figures::measure $table $settings]
dict set figures duty_pct   [expr {100.0 * [dict get $trim duty]}]
dict set figures vb_trim_v  $vb
dict set figures trim_runs  [dict get $trim steps]

foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
