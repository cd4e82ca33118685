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
    {rf.arg   normal "rf_in start: normal (20 ns before reset release), mid (between the first two decisions) or late (150 ns after release)"}
    {offset.arg 0    "comparator offset in mV at SW, applied as a shift of vref"}
}
if {[catch {array set option [cmdline::getoptions argv $options "branch.tcl \[options\]"]} message]} {
    puts stderr $message
    exit 2
}
if {$option(duty) ni {50 35} || $option(rf) ni {normal mid late} || ![string is double -strict $option(offset)]} {
    puts stderr "branch: duty is 50 or 35, rf is normal, mid or late, and offset is a number"
    exit 2
}

set root [pwd]
set corner [branch_deck::corner]
set folder [dict get $corner folder]
set vdd [dict get $corner vdd]
branch_deck::link_logic $root $folder

# ---------------------------------------------------------------- timing
set release      $branch_deck::reset_release
# rf_in starts 20 ns before reset release, or after it, which moves the end
# of the search and everything after it.
lassign [dict get {normal {-20e-9 0} mid {37e-9 40e-9} late {150e-9 150e-9}} $option(rf)] rf_offset delay
set window_start [expr {235e-9 + $delay}]
set window_stop  [expr {250e-9 + $delay}]
set stop_time    [expr {260e-9 + $delay}]
# After the window rf_in stops high, runs again, then stops low, so that the
# driver's hold-off and its last on-time count in the peak voltages.
set rf_stops [list $window_stop rise [expr {$window_stop + 3e-9}] both [expr {$window_stop + 6e-9}] fall]
set rf_start [expr {$release + $rf_offset}]

# ---------------------------------------------------------------- vb trim
# A short run of the driver on the core gives the first guess. The duty keeps
# moving for tens of ns, so vb is then trimmed on the settled duty of the
# analog branch, whose runs are kept by vb.
proc fast_duty {vb} {
    global root corner
    return [branch_deck::gate_duty $root $corner $vb]
}

set settled_runs {}
proc settled_duty {vb} {
    global root corner settled_runs
    if {![dict exists $settled_runs $vb]} {
        dict set settled_runs $vb [branch_deck::settled_duty $root $corner $vb]
    }
    return [dict get $settled_runs $vb]
}

set target [expr {$option(duty) / 100.0}]
set guess [branch_figures::trim fast_duty $target 0.0 $vdd 0.002 20]
lassign [branch_figures::bracket settled_duty $target [dict get $guess vb] 0.015 0.0 $vdd] low high
set trim [branch_figures::trim settled_duty $target $low $high 0.001 12]
set vb [dict get $trim vb]

# ---------------------------------------------------------------- whole run
set prefix xdut.xana
set save [concat {v(done) v(at_limit) v(code3) v(code2) v(code1) v(code0)} \
    [branch_figures::saved_nodes $prefix]]
set options [dict create vb $vb polarity [expr {$option(duty) == 35}] stop $stop_time \
    save $save rf [branch_deck::rf_source $vdd $rf_start $stop_time $rf_stops] \
    offset [expr {$option(offset) / 1000.0}]]
set table [spice_run::run $folder branch [branch_deck::deck $root $corner whole $options]]

set settings [dict create prefix $prefix vdd $vdd vpa [dict get $corner vpa] \
    vcas [dict get $corner vcas] vb $vb reset_release $release \
    window_start $window_start window_stop $window_stop]
set figures [branch_figures::measure $table $settings]
dict set figures duty_pct [expr {100.0 * [waves::duty [waves::column $table time] \
    [waves::column $table [branch_figures::node $prefix gate]] [expr {$vdd / 2.0}] $window_start $window_stop]}]
dict set figures trim_duty_pct    [expr {100.0 * [dict get $trim duty]}]
dict set figures vb_trim_v        $vb
dict set figures guess_runs       [dict get $guess steps]
dict set figures settled_runs     [dict size $settled_runs]

foreach {name value} $figures {
    puts [format "%s = %.6g" $name $value]
}
