# ------------------------------------------------------------------------------
# model.tcl  Model bench: parameters, model and transistors at one code
# ------------------------------------------------------------------------------
package require Tcl 8.6
package require cmdline

set script_folder [file dirname [file normalize [info script]]]
foreach part {waves spice_run branch_figures branch_deck model_figures model_deck} {
    source [file join $script_folder $part.tcl]
}

# Code 5 is the search's result at tt, slow_hot and fast_hot and one below it
# at slow_cold and fast_cold, so the comparison sits where the branch runs.
set options {
    {code.arg 5 "fixed code of the comparison"}
    {params-only "extract and write the parameters, without the model and branch runs"}
}
if {[catch {array set option [cmdline::getoptions argv $options "model.tcl \[options\]"]} message]} {
    puts stderr $message
    exit 2
}
if {![string is integer -strict $option(code)] || $option(code) < 0 || $option(code) > 15} {
    puts stderr "model: code is 0 to 15"
    exit 2
}

set root [pwd]
set corner [branch_deck::corner]
set folder [dict get $corner folder]
set vdd [dict get $corner vdd]
set vpa [dict get $corner vpa]
set code $option(code)

# ---------------------------------------------------------------- block runs
set stack [model_deck::stack_parameters $root $corner]
set capacitance [model_deck::capacitance_parameters $root $corner]
set low_band [model_deck::low_voltage_parameters $root $corner [dict get $capacitance csw00_f]]

proc trim_duty {vb} {
    global root corner
    return [branch_deck::gate_duty $root $corner $vb]
}
set trim [branch_figures::trim trim_duty 0.50 0.0 $vdd 0.001 20]
set duty [dict get $trim duty]
set vb [dict get $trim vb]
set early [model_deck::early_parameters $root $corner $vb [dict get $stack ron_ohm]]

set params [file join $folder model.params]
set comments [list \
    "flume-tank model parameters at [dict get $corner corner], written by scripts/model.tcl" \
    "(make model-params) from the stack runs, qsweep's capacitance run, the" \
    "low-voltage capacitance run at code 0, the vb trim and the driver run." \
    [format "Switch-gate duty after the 50%% vb trim: %.6f (vb %.4f V); vpa %s V." $duty $vb $vpa]]
set channel [open $params w]
puts -nonewline $channel [model_figures::params_text $comments [dict merge $stack $early $low_band $capacitance]]
close $channel

foreach {name value} $stack {
    puts [format "%s = %.6g" $name $value]
}
foreach {name value} $early {
    if {$name ne "ron_window_s"} {
        puts [format "%s = %.4f" $name $value]
    }
}
puts [format "clow_pf = %.4f" [expr {1e12 * [dict get $low_band clow_f]}]]
puts [format "vlow_v = %.4f" [dict get $low_band vlow_v]]
puts [format "duty_pct = %.4f" [expr {100.0 * $duty}]]
puts [format "trim_runs = %d" [dict get $trim steps]]
foreach {name value} $capacitance {
    if {[string match csw* $name]} {
        puts [format "%s = %.6g" [string map {_f _pf} $name] [expr {$value * 1e12}]]
    } else {
        puts [format "%s = %.6g" [string map {_s _ms} $name] [expr {$value * 1e3}]]
    }
}
if {$option(params-only)} {
    exit 0
}

# ---------------------------------------------------------------- model and transistors
set model [lindex [model_deck::run_model $root $folder model $params [list [list $code $duty $vpa]]] 0]

set stop_time 24e-9
set prefix xana
set table [branch_deck::fixed_run $root $corner model_branch $vb $code $stop_time \
    [branch_figures::saved_nodes $prefix]]
set branch [branch_figures::steady $table [dict create prefix $prefix vdd $vdd vpa $vpa \
    vcas [dict get $corner vcas] vb $vb window_start 16e-9 window_stop [expr {$stop_time - 1e-9}]]]

puts [format "code = %d" $code]
foreach name {pout_dbm de_pct von_mv} {
    puts [format "model_%s = %.4f" $name [dict get $model $name]]
    puts [format "branch_%s = %.4f" $name [dict get $branch $name]]
}
puts [format "pout_error_abs_db = %.4f" \
    [model_figures::pout_error_db [dict get $model pout_dbm] [dict get $branch pout_dbm]]]
