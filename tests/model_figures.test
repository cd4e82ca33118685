# ------------------------------------------------------------------------------
# model_figures.test  Tests of the model's parameters and figures
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts waves.tcl]
source [file join $here .. scripts model_figures.tcl]
set cases [file join $here cases]

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# ---------------------------------------------------------------- on-resistance

# The drain sits at 0.131 V while 0.1 A flows in, outside a 1 ns window that
# holds other values.
proc switch_run {volts amps} {
    set times {}
    set drain {}
    set current {}
    for {set step 0} {$step <= 300} {incr step} {
        set time [expr {$step * 10e-12}]
        set inside [expr {$time >= 1e-9 && $time <= 2e-9}]
        lappend times $time
        lappend drain [expr {$inside ? $volts : 0.9}]
        lappend current [expr {$inside ? $amps : 0.0}]
    }
    return [list $times $drain $current]
}

test ron-known {0.131 V at 0.1 A is 1.31 ohm} -body {
    lassign [switch_run 0.131 0.1] times drain current
    format %.3f [model_figures::on_resistance $times $drain $current 1.2e-9 1.8e-9]
} -result 1.310

test ron-reversed-current {a current of the wrong sign fails} -body {
    lassign [switch_run 0.131 -0.1] times drain current
    model_figures::on_resistance $times $drain $current 1.2e-9 1.8e-9
} -returnCodes error -match glob -result {*no current into its drain*}

test ron-missing-window {a window outside the run fails} -body {
    lassign [switch_run 0.131 0.1] times drain current
    model_figures::on_resistance $times $drain $current 4e-9 5e-9
} -returnCodes error -match glob -result {*outside the table*}

# ---------------------------------------------------------------- resistance after turn-on

# 0.2 S for the first 50 ps after turn-on at 1 ns, then the settled 0.7 S.
proc settling_stack {} {
    set times {}
    set conductance {}
    for {set step 0} {$step <= 8000} {incr step} {
        set time [expr {$step * 0.25e-12}]
        lappend times $time
        lappend conductance [expr {$time < 1e-9 ? 0.0 : $time < 1.05e-9 ? 0.2 : 0.7}]
    }
    return [list $times $conductance]
}

test early-known {two windows at 0.2 S against 0.7 S settled read 3.5 ron} -body {
    lassign [settling_stack] times conductance
    set early [model_figures::early_resistance $times $conductance 1e-9 25e-12 4 {1.3e-9 1.4e-9} 1.3]
    lmap name {ron_early0_ohm ron_early1_ohm ron_early2_ohm ron_early3_ohm} {
        format %.2f [dict get $early $name]
    }
} -result {4.55 4.55 1.30 1.30}

test early-floor {a window with no conduction is taken at fifty times ron} -body {
    lassign [settling_stack] times conductance
    set early [model_figures::early_resistance $times $conductance 0.95e-9 25e-12 2 {1.3e-9 1.4e-9} 1.3]
    format %.1f [dict get $early ron_early0_ohm]
} -result 65.0

test early-swapped-sign {a conductance of the wrong sign fails} -body {
    lassign [settling_stack] times conductance
    model_figures::early_resistance $times [lmap value $conductance {expr {-$value}}] 1e-9 25e-12 2 \
        {1.3e-9 1.4e-9} 1.3
} -returnCodes error -match glob -result {*does not conduct once settled*}

test early-outside {windows past the end of the run fail} -body {
    lassign [settling_stack] times conductance
    model_figures::early_resistance $times $conductance 1.95e-9 25e-12 4 {1.3e-9 1.4e-9} 1.3
} -returnCodes error -match glob -result {*outside the table*}

# ---------------------------------------------------------------- reverse knee

# Nothing flows down to -0.374 V, then 1/3.86 S.
proc knee_sweep {knee resistance bottom} {
    set volts {}
    set amps {}
    for {set step 0} {$step <= 200} {incr step} {
        set voltage [expr {$bottom * $step / 200.0}]
        lappend volts $voltage
        lappend amps [expr {max(0.0, (-$voltage - $knee) / $resistance)}]
    }
    return [list $volts $amps]
}

test knee-known {a knee of 0.374 V and 3.86 ohm reads back} -body {
    set knee [model_figures::reverse_knee {*}[knee_sweep 0.374 3.86 -0.8]]
    list [format %.3f [dict get $knee vrev_v]] [format %.2f [dict get $knee rrev_ohm]]
} -result {0.374 3.86}

test knee-short-sweep {a sweep that stops before 50 mA fails} -body {
    model_figures::reverse_knee {*}[knee_sweep 0.374 3.86 -0.5]
} -returnCodes error -match glob -result {*never reaches 0.050 A}

test knee-wrong-sign {a current flowing the other way fails} -body {
    lassign [knee_sweep 0.374 3.86 -0.8] volts amps
    model_figures::reverse_knee $volts [lmap current $amps {expr {-$current}}]
} -returnCodes error -match glob -result {*never reaches 0.010 A}

# ---------------------------------------------------------------- capacitance

test log-figures {name = number lines are read, other lines left} -body {
    model_figures::log_figures "Circuit: x\ncsw_pf_code0 = 2.59609\n  q_code0 = 1.4402\nnote = see log"
} -result {csw_pf_code0 2.59609 q_code0 1.4402}

test log-figures-garbled {a figure with its unit attached fails} -body {
    model_figures::log_figures "csw_pf_code0 = 2.59609\ncsw_pf_code1 = 2.78pF"
} -returnCodes error -match glob -result {*csw_pf_code1 is no number: 2.78pF}

test capacitance-known {2.596 pF at code 0 and 5.182 pF at code 15, in farads} -body {
    set figures {}
    for {set code 0} {$code < 16} {incr code} {
        dict set figures csw_pf_code$code [expr {2.596 + $code * (5.182 - 2.596) / 15.0}]
    }
    set farads [model_figures::switch_capacitance $figures]
    list [format %.4g [dict get $farads 0]] [format %.4g [dict get $farads 15]]
} -result {2.596e-12 5.182e-12}

test capacitance-missing-code {a run without code 7 fails} -body {
    set figures {}
    for {set code 0} {$code < 16} {incr code} {
        if {$code != 7} {
            dict set figures csw_pf_code$code 3.0
        }
    }
    model_figures::switch_capacitance $figures
} -returnCodes error -match glob -result {*no csw_pf_code7}

test loss-known {3.478 pF with a Q of 27.34 at 1.4 GHz is 1.119 mS} -body {
    set figures {}
    for {set code 0} {$code < 16} {incr code} {
        dict set figures csw_pf_code$code 3.478
        dict set figures sw_q_code$code 27.34
    }
    format %.3f [expr {1e3 * [dict get [model_figures::switch_loss $figures] 5]}]
} -result 1.119

test loss-missing-q {a run without the Q of code 3 fails} -body {
    set figures {}
    for {set code 0} {$code < 16} {incr code} {
        dict set figures csw_pf_code$code 3.478
        if {$code != 3} {
            dict set figures sw_q_code$code 27.34
        }
    }
    model_figures::switch_loss $figures
} -returnCodes error -match glob -result {*no sw_q_code3}

# 8.4 pF up to 0.25 V over a reference of 2.6 pF: 5.8 pF wide 0.25 V.
proc step_capacitance {edge} {
    set biases {0.0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.5 0.8}
    return [list $biases [lmap bias $biases {expr {$bias <= $edge ? 8.4e-12 : 2.6e-12}}]]
}

test low-band-step {a step of 5.8 pF at 0.25 V gives an equal-charge band} -body {
    set band [model_figures::low_band {*}[step_capacitance 0.25] 2.6e-12]
    list [format %.3g [dict get $band clow_f]] [format %.3f [dict get $band vlow_v]]
} -result {5.8e-12 0.275}

test low-band-wider {a step at 0.35 V widens the band by 0.1 V} -body {
    format %.3f [dict get [model_figures::low_band {*}[step_capacitance 0.35] 2.6e-12] vlow_v]
} -result 0.375

test low-band-flat {no excess below the knee leaves no band} -body {
    model_figures::low_band {0.0 0.2 0.4} {2.6e-12 2.6e-12 2.6e-12} 2.6e-12
} -result {clow_f 0.0 vlow_v 0.0}

test low-band-order {biases out of order fail} -body {
    model_figures::low_band {0.0 0.4 0.2} {8.4e-12 2.6e-12 2.6e-12} 2.6e-12
} -returnCodes error -match glob -result {*do not rise*}

# ---------------------------------------------------------------- parameter file

test params-round-trip {a written file reads back with its values} -body {
    set parameters [dict create ron_ohm 1.31]
    for {set code 0} {$code < 16} {incr code} {
        dict set parameters [format csw%02d_f $code] [expr {(2.6 + 0.17 * $code) * 1e-12}]
    }
    set path [makeFile [model_figures::params_text {"written by a test"} $parameters] round_trip.params]
    set back [model_figures::read_params $path]
    list [dict get $back ron_ohm] [format %.3g [dict get $back csw15_f]]
} -result {1.31 5.15e-12}

test params-without-ron {a file without ron_ohm fails} -body {
    model_figures::read_params [file join $cases model_no_ron.params]
} -returnCodes error -match glob -result {*has no ron_ohm}

test params-garbled {a value with its unit attached fails} -body {
    model_figures::read_params [file join $cases model_garbled.params]
} -returnCodes error -match glob -result {*line 10 is no "name value" pair*}

test params-missing-file {a missing file fails} -body {
    model_figures::read_params [file join $cases no_such.params]
} -returnCodes error -match glob -result {*no parameter file*}

test params-text-incomplete {a set without csw15_f cannot be written} -body {
    model_figures::params_text {} {ron_ohm 1.31 csw00_f 2.6e-12}
} -returnCodes error -match glob -result {*no csw01_f*}

# ---------------------------------------------------------------- model points

test points-known {20 mW out of 40 mW is 13.010 dBm at 50%, Von in mV} -body {
    set row [lindex [model_figures::points [read_case model_points.log]] 0]
    list [format %.3f [dict get $row pout_dbm]] [format %.1f [dict get $row de_pct]] \
        [format %.1f [dict get $row von_mv]]
} -result {13.010 50.0 62.0}

test points-negative-von {a Von below zero keeps its sign} -body {
    set row [lindex [model_figures::points [read_case model_points.log]] 1]
    list [dict get $row code] [format %.1f [dict get $row von_mv]] [format %.1f [dict get $row de_pct]]
} -result {8 -100.0 40.0}

test points-garbled {a field that is no number fails} -body {
    model_figures::points [read_case model_points_garbled.log]
} -returnCodes error -match glob -result {*no number*}

test points-none {output without a point fails} -body {
    model_figures::points "FATAL: flume_tank_model: no +model_params=<file>"
} -returnCodes error -match glob -result {*printed no point}

test points-no-power {a point without output power fails} -body {
    model_figures::points "point 5 0.5 1.0 20 20 0 0.04 0.062"
} -returnCodes error -match glob -result {*gave no power*}

test error-both-orders {the error is the magnitude in both orders} -body {
    list [format %.2f [model_figures::pout_error_db 12.95 12.49]] \
        [format %.2f [model_figures::pout_error_db 12.49 12.95]]
} -result {0.46 0.46}

test best-both-orders {the higher of two values wins in either order} -body {
    set low {code 0 pout_dbm 11.5}
    set high {code 15 pout_dbm 12.5}
    list [dict get [model_figures::best [list $low $high] pout_dbm] code] \
        [dict get [model_figures::best [list $high $low] pout_dbm] code]
} -result {15 15}

test best-none {no rows fail} -body {
    model_figures::best {} pout_dbm
} -returnCodes error -match glob -result {*no rows*}

# ---------------------------------------------------------------- transistor sweep

test sweep-figures {the 50% rows come by code, other duties and figures left} -body {
    set rows [model_figures::sweep_figures [model_figures::log_figures [read_case model_sweep.log]] d500]
    list [dict keys $rows] [dict get $rows 5 pout_dbm] [dict get $rows 4 von_mv]
} -result {{4 5} 12.49 -40.5}

test sweep-figures-short {a code without its efficiency fails} -body {
    model_figures::sweep_figures [model_figures::log_figures [read_case model_sweep_short.log]] d500
} -returnCodes error -match glob -result {*no de_pct_d500_c04}

test search-rising {Von rising with code stops the 50% search at 8} -body {
    model_figures::search_code {15 0.6 9 0.10 8 -0.03 0 -0.3} 0.075 0
} -result 8

test search-falling {Von falling with code stops the 35% search at the first code above target} -body {
    model_figures::search_code {0 1.8 10 0.099 11 0.086 12 0.070 15 0.05} 0.075 1
} -result 11

test search-none {no code meeting the decision leaves code 0} -body {
    model_figures::search_code {0 0.3 1 0.4 2 0.5} 0.075 0
} -result 0

cleanupTests
