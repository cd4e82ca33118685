# ------------------------------------------------------------------------------
# sweep_table.test  Tests of the code sweep plot table
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts sweep_table.tcl]

proc sweep_log {entries} {
    set lines {}
    foreach {tag code von pout de hv} $entries {
        lappend lines "von_mv_d${tag}_c$code = $von" "pout_dbm_d${tag}_c$code = $pout" \
            "de_pct_d${tag}_c$code = $de" "vds_hv_steady_v_d${tag}_c$code = $hv"
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------- reading
test read-values {each figure lands under its duty and code} -body {
    set figures [sweep_table::read_figures [sweep_log {500 05 53.5 12.4 43.3 2.9  350 12 -20 9.1 38.0 3.1}]]
    list [dict get $figures 50.0 5 von_mv] [dict get $figures 35.0 12 pout_dbm] \
        [dict get $figures 50.0 5 vds_hv_steady_v]
} -result {53.5 9.1 2.9}

test read-skips-other-lines {other figures and text are left out} -body {
    set text "duty_d500_pct = 50.01\nresult_code_d500 = 5\nvon_mv_d500_c05_extra = 1\n[sweep_log {500 05 1 2 3 4}]"
    dict keys [dict get [sweep_table::read_figures $text] 50.0 5]
} -result {von_mv pout_dbm de_pct vds_hv_steady_v}

test read-empty {a log without sweep figures fails} -body {
    sweep_table::read_figures "pout_dbm = 12.4\n"
} -returnCodes error -result {sweep_table: no code sweep figures}

test read-garbled {a figure that is not a number fails} -body {
    sweep_table::read_figures [string map {12.4 nan?} [sweep_log {500 05 53.5 12.4 43.3 2.9}]]
} -returnCodes error -match glob -result {*pout_dbm at duty 500 code 05 is not a number*}

test read-missing-column {a code without one of its figures fails} -body {
    set text [sweep_log {500 05 53.5 12.4 43.3 2.9}]
    sweep_table::read_figures [regsub -line {^de_pct.*$} $text {}]
} -returnCodes error -result {sweep_table: de_pct missing at duty 50.0 code 5}

# ---------------------------------------------------------------- table
test format-order {duties rise and codes rise whatever the log order} -body {
    set figures [sweep_table::read_figures [sweep_log {500 07 3 3 3 3  350 02 2 2 2 2  500 01 1 1 1 1}]]
    set rows {}
    foreach line [split [sweep_table::format $figures run] \n] {
        if {[string match {# duty*} $line] || [regexp {^\d} $line]} {
            lappend rows [lindex $line 0][lindex $line 2]
        }
    }
    join $rows ,
} -result {#35.0,22,#50.0,11,73}

cleanupTests
