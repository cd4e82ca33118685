# ------------------------------------------------------------------------------
# cal_trace.test  Tests of the calibration trace
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts cal_trace.tcl]

# Gate pulses cross mid-supply at 0.995, 2.995 and 4.995 ns, sw falls 20 mV/ns
# from 0.5 V, the code steps from 1111 to 0110 at 2 ns and done rises at 4 ns.
proc trace_table {} {
    set table [dict create]
    foreach name {time v(gate) v(sw) v(done) v(code3) v(code2) v(code1) v(code0)} {
        dict set table $name {}
    }
    for {set step 0} {$step <= 600} {incr step} {
        set time [expr {$step * 1e-11}]
        set phase [expr {fmod($time, 2e-9)}]
        dict lappend table time $time
        dict lappend table v(gate) [expr {$phase >= 0.995e-9 ? 1.2 : 0.0}]
        dict lappend table v(sw) [expr {0.5 - 2e7 * $time}]
        dict lappend table v(done) [expr {$time >= 4e-9 ? 1.2 : 0.0}]
        foreach bit {3 2 1 0} late {0 1 1 0} {
            dict lappend table v(code$bit) [expr {$time < 2e-9 || $late ? 1.2 : 0.0}]
        }
    }
    return $table
}

test rows-known {each turn-on gives its time, Von, code and done} -body {
    lmap row [cal_trace::rows [trace_table] 1.2 v(gate)] {lrange $row 0 3}
} -result {{0.9950 480.1 15 0} {2.9950 440.1 6 0} {4.9950 400.1 6 1}}

test rows-no-gate {a run whose gate never rises fails} -body {
    set table [trace_table]
    dict set table v(gate) [lrepeat [llength [dict get $table time]] 0.0]
    cal_trace::rows $table 1.2 v(gate)
} -returnCodes error -result {cal_trace: the gate never turns on}

test rows-missing-column {a table without done fails} -body {
    cal_trace::rows [dict remove [trace_table] v(done)] 1.2 v(gate)
} -returnCodes error -result {waves: the table has no column v(done)}

cleanupTests
