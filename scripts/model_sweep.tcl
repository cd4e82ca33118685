# ------------------------------------------------------------------------------
# model_sweep.tcl  Model code sweep and load contours at one corner
# ------------------------------------------------------------------------------
package require Tcl 8.6
package require cmdline

set script_folder [file dirname [file normalize [info script]]]
foreach part {waves spice_run model_figures model_deck} {
    source [file join $script_folder $part.tcl]
}

set usage "model_sweep.tcl code-sweep|contours \[options\]"
set options {
    {params.arg      tests/cases/model_tt.params "model parameter file"}
    {vpa.arg         1.0                          "PA supply in V"}
    {transistors.arg {}                           "log of the transistors' code sweep (code-sweep)"}
    {out.arg         build/model                  "folder for the results"}
}
set mode [lindex $argv 0]
set argv [lrange $argv 1 end]
if {$mode ni {code-sweep contours} || [catch {array set option [cmdline::getoptions argv $options $usage]} message]} {
    puts stderr [expr {[info exists message] ? $message : $usage}]
    exit 2
}

set root [pwd]
set folder [file normalize $option(out)]
file mkdir $folder
set params [file normalize $option(params)]
model_figures::read_params $params
set vpa $option(vpa)
set target 0.075

proc write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ---------------------------------------------------------------- code sweep
# The model runs at the duties that the transistors' trim reached, where their
# log gives them, so that both sides see the same switch-gate duty.
proc code_sweep {} {
    global root folder params vpa target option
    set transistors [dict create]
    set duties [dict create d500 0.50 d350 0.35]
    if {$option(transistors) ne ""} {
        if {![file readable $option(transistors)]} {
            error "model_sweep: no transistor sweep at $option(transistors)"
        }
        set figures [model_figures::log_figures [spice_run::read_text $option(transistors)]]
        foreach tag {d500 d350} {
            set rows [model_figures::sweep_figures $figures $tag]
            if {[dict size $rows] > 0} {
                dict set transistors $tag $rows
            }
            if {[dict exists $figures duty_${tag}_pct]} {
                dict set duties $tag [expr {[dict get $figures duty_${tag}_pct] / 100.0}]
            }
        }
    }

    set points {}
    dict for {tag duty} $duties {
        for {set code 0} {$code < 16} {incr code} {
            lappend points [list $code $duty $vpa]
        }
    }
    set rows [model_deck::run_model $root $folder code_sweep $params $points]

    set lines [list [format "# %-4s %-5s %9s %8s %9s %9s %8s %9s %8s" tag code pout_dbm de_pct von_mv \
        tr_pout tr_de tr_von error_db]]
    set summary {}
    foreach tag {d500 d350} {
        set model_von {}
        set transistor_von {}
        set worst 0.0
        foreach row $rows {
            if {abs([dict get $row duty] - [dict get $duties $tag]) > 1e-9} continue
            set code [dict get $row code]
            lappend model_von $code [expr {[dict get $row von_mv] / 1000.0}]
            set line [format "  %-4s %-5d %9.3f %8.2f %9.1f" $tag $code [dict get $row pout_dbm] \
                [dict get $row de_pct] [dict get $row von_mv]]
            if {[dict exists $transistors $tag $code]} {
                set measured [dict get $transistors $tag $code]
                set error [model_figures::pout_error_db [dict get $row pout_dbm] [dict get $measured pout_dbm]]
                set worst [expr {max($worst, $error)}]
                lappend transistor_von $code [expr {[dict get $measured von_mv] / 1000.0}]
                append line [format " %9.3f %8.2f %9.1f %8.3f" [dict get $measured pout_dbm] \
                    [dict get $measured de_pct] [dict get $measured von_mv] $error]
            }
            lappend lines $line
        }
        set pol [expr {$tag eq "d350"}]
        lappend summary [format "model_search_code_%s = %d" $tag [model_figures::search_code $model_von $target $pol]]
        if {[llength $transistor_von] > 0} {
            lappend summary [format "branch_search_code_%s = %d" $tag \
                [model_figures::search_code $transistor_von $target $pol]]
            lappend summary [format "pout_error_max_db_%s = %.3f" $tag $worst]
        } else {
            lappend summary "# no transistor figures at $tag"
        }
        lappend lines ""
    }
    write_file [file join $folder code_sweep_tt.txt] "[join $lines \n]\n[join $summary \n]\n"
    puts [join $lines \n]
    puts [join $summary \n]
}

# ---------------------------------------------------------------- contours
# Pout and efficiency over load resistance and excess reactance, one file per
# duty and code, in gnuplot's grid layout (a blank line after each resistance).
proc contours {} {
    global root folder params vpa
    set resistances {}
    for {set step 0} {$step <= 10} {incr step} {
        lappend resistances [expr {10.0 + 5.0 * $step}]
    }
    set reactances {}
    for {set step 0} {$step <= 16} {incr step} {
        lappend reactances [expr {-30.0 + 5.0 * $step}]
    }
    foreach duty {0.50 0.35} {
        foreach code {0 8 15} {
            set points {}
            foreach resistance $resistances {
                foreach reactance $reactances {
                    lappend points [list $code $duty $vpa $resistance $reactance]
                }
            }
            set tag [format d%03d_c%02d [expr {round($duty * 1000)}] $code]
            set rows [model_deck::run_model $root $folder contours_$tag $params $points]
            set lines [list "# rload_ohm xexcess_ohm pout_dbm de_pct von_mv"]
            set last ""
            foreach row $rows {
                if {$last ne "" && [dict get $row rload_ohm] != $last} {
                    lappend lines ""
                }
                set last [dict get $row rload_ohm]
                lappend lines [format "%.2f %.2f %.4f %.3f %.2f" [dict get $row rload_ohm] \
                    [dict get $row xexcess_ohm] [dict get $row pout_dbm] [dict get $row de_pct] \
                    [dict get $row von_mv]]
            }
            write_file [file join $folder contours_$tag.dat] "[join $lines \n]\n"

            # The best point of each map shows how q turns the contours.
            set best_pout [model_figures::best $rows pout_dbm]
            set best_de [model_figures::best $rows de_pct]
            puts [format "%s: Pout peak %.2f dBm at %.1f + j%.1f ohm; DE peak %.1f%% at %.1f + j%.1f ohm" \
                $tag [dict get $best_pout pout_dbm] [dict get $best_pout rload_ohm] \
                [dict get $best_pout xexcess_ohm] [dict get $best_de de_pct] \
                [dict get $best_de rload_ohm] [dict get $best_de xexcess_ohm]]
        }
    }
}

if {$mode eq "code-sweep"} {
    code_sweep
} else {
    contours
}
