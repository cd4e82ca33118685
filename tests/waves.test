# ------------------------------------------------------------------------------
# waves.test  Tests of the waveform measurements
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts waves.tcl]
set cases [file join $here cases]

# ---------------------------------------------------------------- signals

# A square wave of the given period and duty with linear 10 ps edges.
proc square {period duty periods step} {
    set times {}
    set values {}
    set edge 10e-12
    for {set time 0.0} {$time < $periods * $period} {set time [expr {$time + $step}]} {
        set phase [expr {fmod($time, $period)}]
        set high [expr {$duty * $period}]
        if {$phase < $edge} {
            set value [expr {$phase / $edge}]
        } elseif {$phase < $high} {
            set value 1.0
        } elseif {$phase < $high + $edge} {
            set value [expr {1.0 - ($phase - $high) / $edge}]
        } else {
            set value 0.0
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

proc sine {amplitude offset frequency periods step} {
    set times {}
    set values {}
    set pi [expr {acos(-1)}]
    for {set time 0.0} {$time <= $periods / $frequency} {set time [expr {$time + $step}]} {
        lappend times $time
        lappend values [expr {$offset + $amplitude * sin(2 * $pi * $frequency * $time)}]
    }
    return [list $times $values]
}

# ---------------------------------------------------------------- table input

test read-good {a written table reads back by column name} -body {
    set table [waves::read [file join $cases small_table.txt]]
    list [waves::column $table time] [waves::column $table V(A)] [waves::column $table v(b)]
} -result {{0 1e-9 2e-9} {0 0.5 1.0} {1 1 0}}

test read-missing {a missing table fails} -body {
    waves::read [file join $cases no_such_table.txt]
} -returnCodes error -match glob -result {waves: no table at *}

test read-garbled {a field that is no number fails} -body {
    waves::read [file join $cases garbled_table.txt]
} -returnCodes error -match glob -result {*no number: oops}

test read-short-row {a row with a field missing fails} -body {
    waves::read [file join $cases short_row_table.txt]
} -returnCodes error -match glob -result {*has 2 fields, not 3}

test read-headless {a table without its header fails} -body {
    waves::read [file join $cases headless_table.txt]
} -returnCodes error -match glob -result {*no header*}

test column-absent {an absent column fails} -body {
    waves::column [waves::read [file join $cases small_table.txt]] v(c)
} -returnCodes error -result {waves: the table has no column v(c)}

# ---------------------------------------------------------------- time points

test crossings-rise {rising crossings of a 1 GHz sine lie at whole periods} -body {
    lassign [sine 1.0 0.0 1e9 3.25 1e-12] times values
    lmap time [waves::crossings $times $values 0.0 rise] {format %.3f [expr {$time * 1e9}]}
} -result {1.000 2.000 3.000}

test crossings-fall {falling crossings lie half a period later} -body {
    lassign [sine 1.0 0.0 1e9 3.25 1e-12] times values
    lmap time [waves::crossings $times $values 0.0 fall] {format %.3f [expr {$time * 1e9}]}
} -result {0.500 1.500 2.500}

test crossings-level {a crossing of 0.5 on a sine falls at a twelfth of a period} -body {
    lassign [sine 1.0 0.0 1e9 1.0 0.1e-12] times values
    format %.4f [expr {[lindex [waves::crossings $times $values 0.5 rise] 0] * 1e9}]
} -result {0.0833}

test crossings-edge-word {an unknown edge word fails} -body {
    waves::crossings {0 1} {0 1} 0.5 up
} -returnCodes error -match glob -result {*rise, fall or both*}

test value-at-interpolates {value_at interpolates between points} -body {
    waves::value_at {0 1 2} {0 10 30} 1.5
} -result 20.0

test value-at-outside {value_at outside the table fails} -body {
    waves::value_at {0 1 2} {0 10 30} 2.5
} -returnCodes error -match glob -result {*outside the table*}

# ---------------------------------------------------------------- windows

test average-sine {a sine over whole periods averages to its offset} -body {
    lassign [sine 0.8 0.3 1e9 4 1e-12] times values
    format %.4f [waves::average $times $values 1e-9 3e-9]
} -result 0.3000

test average-half-period {half a period of a sine averages to 2/pi of its amplitude} -body {
    lassign [sine 1.0 0.0 1e9 2 0.5e-12] times values
    format %.4f [waves::average $times $values 0 0.5e-9]
} -result 0.6366

test average-empty {an empty window fails} -body {
    waves::average {0 1 2} {0 1 2} 1 1
} -returnCodes error -match glob -result {*empty window*}

test peak-window {peak takes only its window} -body {
    list [waves::peak {0 1 2 3} {5 1 2 0}] [waves::peak {0 1 2 3} {5 1 2 0} 1 3]
} -result {5 2}

test peak-both-orders {the larger value wins in both orders} -body {
    list [waves::peak {0 1} {1 3}] [waves::peak {0 1} {3 1}]
} -result {3 3}

test duty-thirty {a 30% square wave reads 30%, not 70%} -body {
    lassign [square 1e-9 0.3 6 1e-12] times values
    format %.3f [waves::duty $times $values 0.5 0.5e-9 6e-9]
} -result 0.300

test duty-seventy {a 70% square wave reads 70%} -body {
    lassign [square 1e-9 0.7 6 1e-12] times values
    format %.3f [waves::duty $times $values 0.5 0.5e-9 6e-9]
} -result 0.700

test duty-static-low {a level that stays below has a duty of 0} -body {
    waves::duty {0 1e-9 2e-9} {0.2 0.4 0.1} 0.5 0 2e-9
} -result 0.0

test duty-static-high {a level that stays above has a duty of 1} -body {
    waves::duty {0 1e-9 2e-9} {0.8 0.9 0.7} 0.5 0 2e-9
} -result 1.0

test duty-high-after-an-edge {a level that rose before the window and stays high has a duty of 1} -body {
    waves::duty {0 1e-9 2e-9 3e-9 4e-9} {0 1 1 1 1} 0.5 2e-9 4e-9
} -result 1.0

test duty-one-edge {a single edge in the window is no duty} -body {
    waves::duty {0 1e-9 2e-9} {0 0 1} 0.5 0 2e-9
} -returnCodes error -match glob -result {*fewer than two rising*}

cleanupTests
