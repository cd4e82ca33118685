# ------------------------------------------------------------------------------
# branch_figures.tcl  Figures of the whole-branch run and the vb trim
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval branch_figures {
    # Drain and source of every sg13_hv device that sees the switch node's swing,
    # and the drain of the sg13_lv switch, as nets of pa_analog; sw is the top's.
    variable hv_devices {
        cascode     sw                      xcore.xstack.inner
        bank3_upper xcore.xbank.bank_top3   xcore.xbank.bank_mid3
        bank3_lower xcore.xbank.bank_mid3   0
        bank2_upper xcore.xbank.bank_top2   xcore.xbank.bank_mid2
        bank2_lower xcore.xbank.bank_mid2   0
        bank1_upper xcore.xbank.bank_top1   xcore.xbank.bank_mid1
        bank1_lower xcore.xbank.bank_mid1   0
        bank0_upper xcore.xbank.bank_top0   xcore.xbank.bank_mid0
        bank0_lower xcore.xbank.bank_mid0   0
    }
    variable switch_drain xcore.xstack.inner
    variable load_ohm 20.0
    # Von counts as settled once every later turn-on lies this close to the final mean.
    variable settle_band 0.02
}

# The saved name of a net of pa_analog, whose instance is prefix.
proc branch_figures::node {prefix net} {
    if {$net in {0 sw out}} {
        return [expr {$net eq "0" ? 0 : "v($net)"}]
    }
    return "v($prefix.$net)"
}

# Nets that every branch and sweep run saves.
proc branch_figures::saved_nodes {prefix} {
    return [concat {v(sw) v(out) v(vcas) v(rf_in) i(vpa) i(vdd) i(vcas) i(vvb) i(vrf)} \
        [lmap net {gate samp_n strobe xcore.xstack.casg} {node $prefix $net}] \
        [stress_nodes $prefix]]
}

proc branch_figures::stress_nodes {prefix} {
    variable hv_devices
    variable switch_drain
    set nodes [list [node $prefix $switch_drain]]
    foreach {name drain source} $hv_devices {
        foreach net [list $drain $source] {
            set node [node $prefix $net]
            if {$node ne "0" && $node ni $nodes} {
                lappend nodes $node
            }
        }
    }
    return $nodes
}

# ---------------------------------------------------------------- vb trim

# Bracketed search of vb for a target duty, regula falsi with the Illinois
# step; the count of simulations is bounded by max_steps. Where the duty
# flattens at the driver's ceiling the secant crawls along the knee, so a
# bisection is taken whenever two steps have not halved the bracket.
proc branch_figures::trim {duty_of target low high tolerance max_steps} {
    set duty_low [uplevel #0 [list $duty_of $low]]
    set duty_high [uplevel #0 [list $duty_of $high]]
    set steps 2
    set error_low [expr {$duty_low - $target}]
    set error_high [expr {$duty_high - $target}]
    if {$error_low * $error_high > 0} {
        error "trim: duty runs from $duty_low to $duty_high over vb $low to $high and never reaches $target"
    }
    set best_vb $low
    set best_duty $duty_low
    if {abs($error_high) < abs($error_low)} {
        set best_vb $high
        set best_duty $duty_high
    }
    set last_side ""
    set widths [lrepeat 2 [expr {2.0 * abs($high - $low)}]]
    while {abs($best_duty - $target) > $tolerance} {
        if {$steps >= $max_steps} {
            error "trim: duty $best_duty at vb $best_vb after $steps runs, still outside $target +- $tolerance"
        }
        if {abs($high - $low) > 0.5 * [lindex $widths end-1]} {
            set vb [expr {($low + $high) / 2.0}]
        } else {
            set vb [expr {$low - $error_low * ($high - $low) / ($error_high - $error_low)}]
        }
        lappend widths [expr {abs($high - $low)}]
        set duty [uplevel #0 [list $duty_of $vb]]
        incr steps
        set error [expr {$duty - $target}]
        if {abs($error) < abs($best_duty - $target)} {
            set best_vb $vb
            set best_duty $duty
        }
        if {$error * $error_low > 0} {
            set low $vb
            set error_low $error
            if {$last_side eq "low"} {
                set error_high [expr {$error_high / 2.0}]
            }
            set last_side low
        } else {
            set high $vb
            set error_high $error
            if {$last_side eq "high"} {
                set error_low [expr {$error_low / 2.0}]
            }
            set last_side high
        }
    }
    return [dict create vb $best_vb duty $best_duty steps $steps]
}

# Ends of vb, width on each side of a guess, whose duties lie on either side of
# the target. While both lie on one side, the bracket moves past the end nearer
# the target and doubles its width, within low_limit and high_limit. duty_of is
# called again on ends it has seen, so it should keep its results.
proc branch_figures::bracket {duty_of target guess width low_limit high_limit} {
    set low [expr {max($low_limit, $guess - $width)}]
    set high [expr {min($high_limit, $guess + $width)}]
    while 1 {
        set error_low [expr {[uplevel #0 [list $duty_of $low]] - $target}]
        set error_high [expr {[uplevel #0 [list $duty_of $high]] - $target}]
        if {$error_low * $error_high <= 0} {
            return [list $low $high]
        }
        if {$low <= $low_limit && $high >= $high_limit} {
            error "bracket: duty stays on one side of $target over vb $low to $high"
        }
        set width [expr {2.0 * $width}]
        if {abs($error_low) < abs($error_high)} {
            set high $low
            set low [expr {max($low_limit, $low - $width)}]
        } else {
            set low $high
            set high [expr {min($high_limit, $high + $width)}]
        }
    }
}

# ---------------------------------------------------------------- steady state

proc branch_figures::mean {values} {
    if {[llength $values] == 0} {
        error "branch_figures: mean of nothing"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc branch_figures::inside {values start stop} {
    set kept {}
    foreach value $values {
        if {$value >= $start && $value <= $stop} {
            lappend kept $value
        }
    }
    return $kept
}

# The last crossing before each reference time.
proc branch_figures::last_before {crossings reference} {
    set found {}
    foreach crossing $crossings {
        if {$crossing < $reference} {
            set found $crossing
        } else {
            break
        }
    }
    if {$found eq ""} {
        error "branch_figures: no crossing before $reference"
    }
    return $found
}

proc branch_figures::nearest {crossings reference} {
    if {[llength $crossings] == 0} {
        error "branch_figures: no crossing near $reference"
    }
    set best [lindex $crossings 0]
    foreach crossing $crossings {
        if {abs($crossing - $reference) < abs($best - $reference)} {
            set best $crossing
        }
    }
    return $best
}

proc branch_figures::first_after {crossings reference} {
    foreach crossing $crossings {
        if {$crossing > $reference} {
            return $crossing
        }
    }
    error "branch_figures: no crossing after $reference"
}

# Mean power drawn from a source: ngspice's branch current flows into the source's
# positive node, so a supply that delivers power has a negative current.
proc branch_figures::supply_power {times volts current start stop} {
    return [expr {-$volts * [waves::average $times $current $start $stop]}]
}

proc branch_figures::code_at {table time level} {
    set times [waves::column $table time]
    set code 0
    foreach bit {3 2 1 0} {
        set volts [waves::value_at $times [waves::column $table v(code$bit)] $time]
        set code [expr {2 * $code + ($volts > $level)}]
    }
    return $code
}

# Switching, power and stress figures of a steady run. settings: prefix (the
# pa_analog instance), vdd vpa vcas vb window_start window_stop.
proc branch_figures::steady {table settings} {
    variable load_ohm
    dict with settings {}
    set level [expr {$vdd / 2.0}]
    set times [waves::column $table time]
    set gate [waves::column $table [node $prefix gate]]
    set sw [waves::column $table v(sw)]

    # turn-on and Von
    set turn_ons [waves::crossings $times $gate $level rise]
    set window_ons [inside $turn_ons $window_start $window_stop]
    if {[llength $window_ons] < 4} {
        error "branch_figures: only [llength $window_ons] turn-ons in the window"
    }
    set von [lmap time $window_ons {waves::value_at $times $sw $time}]
    set von_mean [mean $von]
    set delta 2e-12
    set slopes [lmap time $window_ons {
        expr {([waves::value_at $times $sw [expr {$time + $delta}]] -
               [waves::value_at $times $sw [expr {$time - $delta}]]) / (2 * $delta)}
    }]

    # sampler and strobe timing
    set samp_falls [waves::crossings $times [waves::column $table [node $prefix samp_n]] $level fall]
    set skews [lmap time $window_ons {expr {$time - [nearest $samp_falls $time]}}]
    set gate_falls [waves::crossings $times $gate $level fall]
    set strobe [waves::column $table [node $prefix strobe]]
    set strobe_rises [inside [waves::crossings $times $strobe $level rise] $window_start $window_stop]
    set strobe_falls [waves::crossings $times $strobe $level fall]
    set on_margins {}
    set off_margins {}
    # Margins are signed: a strobe that outlasts its on-time gives a negative
    # margin to turn-off, measured against the turn-off that ends that on-time.
    foreach rise $strobe_rises {
        set fall [first_after $strobe_falls $rise]
        lappend on_margins [expr {$rise - [last_before $turn_ons $rise]}]
        lappend off_margins [expr {[first_after $gate_falls $rise] - $fall}]
    }
    if {[llength $on_margins] == 0} {
        error "branch_figures: no strobe in the window"
    }

    # powers
    set out [waves::column $table v(out)]
    set load_power [lmap volts $out {expr {$volts * $volts / $load_ohm}}]
    set p_out [waves::average $times $load_power $window_start $window_stop]
    set p_pa [supply_power $times $vpa [waves::column $table i(vpa)] $window_start $window_stop]
    set p_drv [supply_power $times $vdd [waves::column $table i(vdd)] $window_start $window_stop]
    set p_cas [supply_power $times $vcas [waves::column $table i(vcas)] $window_start $window_stop]
    set p_vb [supply_power $times $vb [waves::column $table i(vvb)] $window_start $window_stop]
    set rf_power [lmap volts [waves::column $table v(rf_in)] current [waves::column $table i(vrf)] {
        expr {-$volts * $current}
    }]
    set p_rf [waves::average $times $rf_power $window_start $window_stop]
    if {$p_pa <= 0 || $p_out <= 0} {
        error "branch_figures: no power reached the load (pa $p_pa W, load $p_out W)"
    }
    set p_total [expr {$p_pa + $p_drv + $p_cas + $p_vb}]

    # cascode gate levels and vcas ripple
    set casg [waves::column $table [node $prefix xcore.xstack.casg]]
    set casg_high [waves::peak $times $casg $window_start $window_stop]
    set casg_low [expr {-[waves::peak $times [lmap volts $casg {expr {-$volts}}] $window_start $window_stop]}]
    set vcas_volts [waves::column $table v(vcas)]
    set vcas_ripple [expr {[waves::peak $times $vcas_volts $window_start $window_stop] +
        [waves::peak $times [lmap volts $vcas_volts {expr {-$volts}}] $window_start $window_stop]}]

    return [dict merge [stress $table $prefix] [dict create \
        pout_dbm          [expr {10.0 * log10($p_out / 1e-3)}] \
        de_pct            [expr {100.0 * $p_out / $p_pa}] \
        von_mv            [expr {1000.0 * $von_mean}] \
        vsw_on_abs_mv     [expr {1000.0 * abs($von_mean)}] \
        von_spread_mv     [expr {1000.0 * ([tcl::mathfunc::max {*}$von] - [tcl::mathfunc::min {*}$von])}] \
        von_slope_v_ns    [expr {[mean $slopes] * 1e-9}] \
        ptotal_mw         [expr {1e3 * $p_total}] \
        ppa_mw            [expr {1e3 * $p_pa}] \
        pdrv_mw           [expr {1e3 * $p_drv}] \
        pcas_mw           [expr {1e3 * $p_cas}] \
        prf_in_mw         [expr {1e3 * $p_rf}] \
        pae_pct           [expr {100.0 * ($p_out - $p_rf) / $p_total}] \
        skew_ps           [expr {1e12 * [mean $skews]}] \
        strobe_on_margin_ps  [expr {1e12 * [tcl::mathfunc::min {*}$on_margins]}] \
        strobe_off_margin_ps [expr {1e12 * [tcl::mathfunc::min {*}$off_margins]}] \
        casg_low_v        $casg_low \
        casg_high_v       $casg_high \
        vcas_ripple_mv    [expr {1e3 * $vcas_ripple}]]]
}

# Peak drain-source voltages, over the whole run from t = 0 unless a start
# is given.
proc branch_figures::stress {table prefix {start 0}} {
    variable hv_devices
    variable switch_drain
    set times [waves::column $table time]
    set vds_hv 0.0
    foreach {name drain source} $hv_devices {
        set drain_volts [waves::column $table [node $prefix $drain]]
        if {$source eq "0"} {
            set difference [lmap volts $drain_volts {expr {abs($volts)}}]
        } else {
            set source_volts [waves::column $table [node $prefix $source]]
            set difference [lmap d $drain_volts s $source_volts {expr {abs($d - $s)}}]
        }
        set vds_hv [expr {max($vds_hv, [waves::peak $times $difference $start])}]
    }
    set switch_volts [lmap volts [waves::column $table [node $prefix $switch_drain]] {expr {abs($volts)}}]
    return [dict create \
        vds_hv_peak_v $vds_hv \
        vds_sw_peak_v [waves::peak $times $switch_volts $start] \
        sw_peak_v     [waves::peak $times [waves::column $table v(sw)] $start]]
}

# Calibration figures: code, margin, at_limit and the settling time, which ends
# when done has risen and every later Von lies within the band of the final mean.
# settings: as steady, with reset_release.
proc branch_figures::calibration {table settings von_final} {
    variable settle_band
    dict with settings {}
    set level [expr {$vdd / 2.0}]
    set times [waves::column $table time]
    set done_rises [inside [waves::crossings $times [waves::column $table v(done)] $level rise] \
        $reset_release [lindex $times end]]
    if {[llength $done_rises] == 0} {
        error "branch_figures: done never rose after reset release"
    }
    set done_time [lindex $done_rises 0]
    set settled $done_time
    set sw [waves::column $table v(sw)]
    set turn_ons [waves::crossings $times [waves::column $table [node $prefix gate]] $level rise]
    foreach time [inside $turn_ons $done_time $window_stop] {
        if {abs([waves::value_at $times $sw $time] - $von_final) > $settle_band} {
            set settled $time
        }
    }
    set code [code_at $table $window_stop $level]
    set at_limit [waves::value_at $times [waves::column $table v(at_limit)] $window_stop]
    return [dict create \
        cal_settle_ns [expr {1e9 * ($settled - $reset_release)}] \
        done_ns       [expr {1e9 * ($done_time - $reset_release)}] \
        code          $code \
        code_margin   [expr {min($code, 15 - $code)}] \
        at_limit      [expr {$at_limit > $level}]]
}

# The comparator's reading of Von at a decision: the held difference between
# the divider's sample and vref's, referred to SW through the divider, plus
# the target, just after hold freezes it, against Von settled later at the
# same code. settings: prefix vdd decide_start settle_start settle_stop target
# ratio.
proc branch_figures::decision_reading {table settings} {
    dict with settings {}
    set level [expr {$vdd / 2.0}]
    set times [waves::column $table time]
    set freeze [first_after [waves::crossings $times [waves::column $table [node $prefix hold]] $level rise] \
        $decide_start]
    set when [expr {$freeze + 200e-12}]
    set held [expr {[waves::value_at $times [waves::column $table [node $prefix hold_sw]] $when] -
        [waves::value_at $times [waves::column $table [node $prefix hold_ref]] $when]}]
    set reading [expr {$held / $ratio + $target}]
    set turn_ons [inside [waves::crossings $times [waves::column $table [node $prefix gate]] $level rise] \
        $settle_start $settle_stop]
    if {[llength $turn_ons] < 4} {
        error "branch_figures: only [llength $turn_ons] turn-ons in the settled window"
    }
    set sw [waves::column $table v(sw)]
    set von [mean [lmap time $turn_ons {waves::value_at $times $sw $time}]]
    return [dict create \
        freeze_ns        [expr {1e9 * ($freeze - $decide_start)}] \
        von_mv           [expr {1000.0 * $von}] \
        reading_mv       [expr {1000.0 * $reading}] \
        reading_error_mv [expr {1000.0 * ($reading - $von)}]]
}

proc branch_figures::measure {table settings} {
    set figures [steady $table $settings]
    set von_final [expr {[dict get $figures von_mv] / 1000.0}]
    return [dict merge $figures [calibration $table $settings $von_final]]
}

# The code where a downward search from 1111 stops: the first code, from the
# top, whose Von is at or below the target, or code 0 when none is. The count
# of crossings of the target over the bank comes with it.
proc branch_figures::search_result {von_by_code target} {
    set crossings 0
    set previous ""
    foreach {code von} [lsort -stride 2 -integer -index 0 $von_by_code] {
        if {$previous ne "" && ($previous <= $target) != ($von <= $target)} {
            incr crossings
        }
        set previous $von
    }
    set result 0
    foreach {code von} [lsort -stride 2 -integer -index 0 -decreasing $von_by_code] {
        if {$von <= $target} {
            set result $code
            break
        }
    }
    return [dict create result_code $result crossings $crossings]
}
