# ------------------------------------------------------------------------------
# code_sweep.tcl  Von, power and efficiency against code and duty
# ------------------------------------------------------------------------------
package require Tcl 8.6
package require cmdline

set script_folder [file dirname [file normalize [info script]]]
foreach part {waves spice_run branch_figures branch_deck} {
    source [file join $script_folder $part.tcl]
}

# Settings come as options or, through make and signoff, from the environment.
set options {
    {duties.arg  {49.5 50 50.5} "duty settings in percent"}
    {codes.arg   {}             "codes to run (default 0 to 15)"}
    {lfeed.arg   {}             "feed coil, such as 2.4n (default: the board model's)"}
    {xexcess.arg {}             "excess reactance in ohm (default: the board model's)"}
}
foreach {name variable} {duties SWEEP_DUTIES codes SWEEP_CODES lfeed SWEEP_LFEED xexcess SWEEP_XEXCESS} {
    if {[info exists env($variable)] && $env($variable) ne ""} {
        lappend argv -$name $env($variable)
    }
}
if {[catch {array set option [cmdline::getoptions argv $options "code_sweep.tcl \[options\]"]} message]} {
    puts stderr $message
    exit 2
}
set board {}
foreach name {lfeed xexcess} {
    if {$option($name) ne ""} {
        dict set board $name $option($name)
    }
}
set codes $option(codes)
if {$codes eq ""} {
    for {set code 0} {$code < 16} {incr code} {
        lappend codes $code
    }
}

set root [pwd]
set corner [branch_deck::corner]
set vdd [dict get $corner vdd]
set target $branch_deck::von_target
set stop_time 24e-9
set prefix xana

proc trim_duty {vb} {
    global root corner board
    return [branch_deck::gate_duty $root $corner $vb $board]
}

set save [branch_figures::saved_nodes $prefix]

# ---------------------------------------------------------------- sweep
foreach duty $option(duties) {
    set trim [branch_figures::trim trim_duty [expr {$duty / 100.0}] 0.0 $vdd 0.001 20]
    set vb [dict get $trim vb]
    set tag [format d%03d [expr {round($duty * 10)}]]
    puts [format "duty_%s_pct = %.4f" $tag [expr {100 * [dict get $trim duty]}]]
    set von_by_code {}
    set steady_hv {}
    foreach code $codes {
        set table [branch_deck::fixed_run $root $corner sweep_${tag}_$code $vb $code $stop_time $save \
            [dict create board $board]]
        set figures [branch_figures::steady $table [dict create prefix $prefix vdd $vdd \
            vpa [dict get $corner vpa] vcas [dict get $corner vcas] vb $vb \
            window_start 16e-9 window_stop [expr {$stop_time - 1e-9}]]]
        foreach {name value} [branch_figures::stress $table $prefix 16e-9] {
            dict set figures [string map {peak steady} $name] $value
        }
        foreach name {von_mv pout_dbm de_pct sw_peak_v vds_hv_peak_v vds_hv_steady_v vds_sw_peak_v} {
            puts [format "%s_%s_c%02d = %.6g" $name $tag $code [dict get $figures $name]]
        }
        lappend von_by_code $code [expr {[dict get $figures von_mv] / 1000.0}]
        dict set steady_hv $code [dict get $figures vds_hv_steady_v]
    }

    # The search also holds the code below its result for one clock.
    set result [branch_figures::search_result $von_by_code $target]
    set code [dict get $result result_code]
    foreach {name value} $result {
        puts [format "%s_%s = %g" $name $tag $value]
    }
    foreach visited [list $code [expr {$code - 1}]] name {vds_hv_steady_result_v vds_hv_steady_below_v} {
        if {[dict exists $steady_hv $visited]} {
            puts [format "%s_%s = %.6g" $name $tag [dict get $steady_hv $visited]]
        }
    }
}
