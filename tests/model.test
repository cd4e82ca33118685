# ------------------------------------------------------------------------------
# model.test  Tests of the real-number model in Icarus
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root scripts waves.tcl]
source [file join $root scripts model_figures.tcl]
source [file join $root scripts model_deck.tcl]
set cases [file join $here cases]
set folder [file join [temporaryDirectory] model_test]
file mkdir $folder

proc model_at {params points} {
    model_deck::run_model $::root $::folder test [file join $::cases $params] $points
}

# The same run, keeping the bench's raw output.
proc raw_model {params points} {
    catch {model_at $params $points}
    set channel [open [file join $::folder test.model.log] r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- known answers

# Choke feed, lossless switch and a filter of Q 88: the textbook class E design
# at 50% with X = 1.1525 R and C = 0.1836 / (w R) gives 0.5768 V^2 / R, so
# 28.84 mW from 1 V into 20 ohm, at full efficiency and with Von at zero. The
# filter's finite Q adds about 1%.
test ideal-class-e {the textbook design reads 28.8 mW within 2%, near 100%, Von near 0} -body {
    set row [lindex [model_at model_ideal.params {{0 0.5 1.0}}] 0]
    set pout_mw [expr {10 ** ([dict get $row pout_dbm] / 10.0)}]
    list [expr {abs($pout_mw / 28.84 - 1.0) < 0.02}] [expr {[dict get $row de_pct] > 99.0}] \
        [expr {abs([dict get $row von_mv]) < 10.0}]
} -result {1 1 1}

test ideal-supply {power grows with the square of vpa} -body {
    set rows [model_at model_ideal.params {{0 0.5 1.0} {0 0.5 0.5}}]
    format %.2f [expr {[dict get [lindex $rows 0] pout_dbm] - [dict get [lindex $rows 1] pout_dbm]}]
} -result 6.02

test windows-neutral {early windows at the settled resistance change nothing} -body {
    set plain [lindex [model_at model_ideal.params {{0 0.5 1.0}}] 0]
    set windows [lindex [model_at model_ideal_windows.params {{0 0.5 1.0}}] 0]
    format %.4f [expr {[dict get $windows pout_dbm] - [dict get $plain pout_dbm]}]
} -result 0.0000

test always-on {a switch held on draws vpa^2 / (rfeed + ron) and gives no RF} -body {
    set text [raw_model model_ideal.params {{0 1.0 1.0}}]
    lassign [lrange [lindex [split [string trim $text] \n] 0] 6 8] pout pdc von
    set rfeed [expr {2 * acos(-1) * 1.4e9 * 1e-6 / 1e9}]
    list [expr {$pout < 1e-9}] [format %.3f [expr {$pdc * (1e-3 + $rfeed)}]] \
        [format %.3f [expr {$von / (1e-3 * $pdc)}]]
} -result {1 1.000 1.000}

# ---------------------------------------------------------------- replay deck

# A gate and cas_drive square wave of 1 ns period rising at 0.5, 1.5 ... ns
proc drive_table {periods} {
    set times {}
    set gate {}
    for {set step 0} {$step <= $periods * 100} {incr step} {
        set time [expr {$step * 10e-12}]
        lappend times $time
        lappend gate [expr {fmod($time, 1e-9) >= 0.5e-9 ? 1.2 : 0.0}]
    }
    return [dict create time $times v(gate) $gate v(cas_drive) $gate]
}

test replay-period {the replay repeats one measured period and turns on 0.2 periods in} -body {
    set corner [dict create corner tt header h.spice netlist n.spice vdd 1.2]
    set replay [model_deck::replay $root $corner [drive_table 9]]
    list [format %.3g [dict get $replay period]] [format %.3g [dict get $replay turn_on]] \
        [regexp {pwl\(0 0 .* r=0} [dict get $replay deck]]
} -result {1e-09 4.2e-09 1}

test replay-short {a driver run with two turn-ons fails} -body {
    model_deck::replay $root [dict create corner tt header h netlist n vdd 1.2] [drive_table 2]
} -returnCodes error -match glob -result {*fewer than three turn-ons}

# ---------------------------------------------------------------- parameter file

test missing-ron {a parameter file without ron_ohm stops the model} -body {
    model_at model_no_ron.params {{5 0.5 1.0}}
} -returnCodes error -match glob -result {*has no ron_ohm*}

test garbled-value {a value with its unit attached stops the model} -body {
    model_at model_garbled.params {{5 0.5 1.0}}
} -returnCodes error -match glob -result {*no number*}

test missing-file {a parameter file that is not there stops the model} -body {
    model_at no_such.params {{5 0.5 1.0}}
} -returnCodes error -match glob -result {*cannot open*}

file delete -force $folder
cleanupTests
