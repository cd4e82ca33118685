# ------------------------------------------------------------------------------
# code_sweep.tcl  Von, power and efficiency against code and duty
# ------------------------------------------------------------------------------
package require Tcl 8.6
package require cmdline

set script_folder [file dirname [file normalize [info script]]]
foreach part {waves spice_run branch_figures branch_deck} {
    source [file join $script_folder $part.tcl]
}

set options {
    {duties.arg {49.5 50 50.5} "duty settings in percent"}
    {codes.arg  {}             "codes to run (default 0 to 15)"}
}
if {[catch {array set option [cmdline::getoptions argv $options "code_sweep.tcl \[options\]"]} message]} {
    puts stderr $message
    exit 2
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
set target 0.040
set dip 0.080
set stop_time 24e-9
set prefix xana

proc trim_duty {vb} {
    global root corner
    return [branch_deck::gate_duty $root $corner $vb]
}

set save [concat {v(sw) v(out)} [lmap net {gate samp_n strobe} {branch_figures::node $prefix $net}] \
    {i(vpa) i(vdd) i(vcas) i(vvb) i(vrf) v(rf_in)} [branch_figures::stress_nodes $prefix]]

# ---------------------------------------------------------------- sweep
foreach duty $option(duties) {
    set trim [branch_figures::trim trim_duty [expr {$duty / 100.0}] 0.0 $vdd 0.001 10]
    set vb [dict get $trim vb]
    set tag [format d%03d [expr {round($duty * 10)}]]
    puts [format "duty_%s_pct = %.4f" $tag [expr {100 * [dict get $trim duty]}]]
    set von_by_code {}
    foreach code $codes {
        set table [branch_deck::fixed_run $root $corner sweep_${tag}_$code $vb $code $stop_time $save]
        set figures [branch_figures::steady $table [dict create prefix $prefix vdd $vdd \
            vpa [dict get $corner vpa] vcas [dict get $corner vcas] vb $vb \
            window_start 16e-9 window_stop $stop_time]]
        foreach name {von_mv pout_dbm de_pct sw_peak_v vds_hv_peak_v vds_sw_peak_v} {
            puts [format "%s_%s_c%02d = %.6g" $name $tag $code [dict get $figures $name]]
        }
        lappend von_by_code $code [expr {[dict get $figures von_mv] / 1000.0}]
    }
    set crossing [branch_figures::crossing $von_by_code $target $dip]
    foreach {name value} $crossing {
        puts [format "%s_%s = %g" $name $tag $value]
    }
}
