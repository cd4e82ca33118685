# ------------------------------------------------------------------------------
# branch_figures.test  Tests of the branch figures and the vb trim
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts waves.tcl]
source [file join $here .. scripts branch_figures.tcl]

# ---------------------------------------------------------------- synthetic run
# RF period 1 ns, vdd 1.2 V, reset release at 5 ns, done at 30 ns, window 40 to 60 ns.
# The answers are worked out beside each test.

proc ramp_square {phase high} {
    set edge 10e-12
    if {$phase < $edge} {
        return [expr {1.2 * $phase / $edge}]
    } elseif {$phase < $high} {
        return 1.2
    } elseif {$phase < $high + $edge} {
        return [expr {1.2 * (1.0 - ($phase - $high) / $edge)}]
    }
    return 0.0
}

proc synthetic_run {args} {
    set options [dict merge {early_offset 0.0 bank1_upper 1.5 drop {} done_at 30e-9 samp_lead 20e-12 \
        strobe_width 100e-12} $args]
    set period 1e-9
    set pi [expr {acos(-1)}]
    set names {time v(xdut.xana.gate) v(sw) v(out) v(xdut.xana.samp_n) v(xdut.xana.strobe)
        v(code3) v(code2) v(code1) v(code0) v(done) v(at_limit)
        i(vpa) i(vdd) i(vcas) i(vvb) i(vrf) v(rf_in) v(xdut.xana.xcore.xstack.inner)
        v(xdut.xana.xcore.xstack.casg) v(vcas)}
    foreach bit {3 2 1 0} {
        lappend names v(xdut.xana.xcore.xbank.bank_top${bit}) v(xdut.xana.xcore.xbank.bank_mid${bit})
    }
    set table [dict create]
    foreach name $names {
        dict set table $name {}
    }
    for {set step 0} {$step <= 12000} {incr step} {
        set time [expr {$step * 5e-12}]
        set phase [expr {fmod($time, $period)}]
        set offset [expr {$time < 35e-9 ? [dict get $options early_offset] : 0.0}]
        set row [dict create time $time]
        dict set row v(xdut.xana.gate) [ramp_square $phase 500e-12]
        dict set row v(sw) [expr {-0.9 + $offset + cos(2 * $pi * $time / $period)}]
        dict set row v(out) [expr {0.9 * sin(2 * $pi * $time / $period)}]
        set lead [dict get $options samp_lead]
        dict set row v(xdut.xana.samp_n) [expr {1.2 - [ramp_square [expr {fmod($time + $lead + $period, $period)}] 500e-12]}]
        dict set row v(xdut.xana.strobe) [ramp_square [expr {fmod($time - 200e-12 + $period, $period)}] \
            [dict get $options strobe_width]]
        foreach bit {3 2 1 0} level {1.2 0 0 1.2} {
            dict set row v(code$bit) $level
        }
        dict set row v(done) [expr {$time >= [dict get $options done_at] ? 1.2 : 0.0}]
        dict set row v(at_limit) 0.0
        dict set row i(vpa) -0.040
        dict set row i(vdd) -0.010
        dict set row i(vcas) 0.0
        dict set row i(vvb) 0.0
        dict set row i(vrf) -0.001
        dict set row v(rf_in) 0.6
        dict set row v(xdut.xana.xcore.xstack.inner) 1.0
        dict set row v(xdut.xana.xcore.xstack.casg) [expr {0.9 + 0.5 * (1.0 + sin(2 * $pi * $time / $period))}]
        dict set row v(vcas) [expr {1.5 + 0.002 * cos(2 * $pi * $time / $period)}]
        foreach bit {3 2 1 0} {
            set upper [expr {$bit == 1 ? [dict get $options bank1_upper] : 1.5}]
            dict set row v(xdut.xana.xcore.xbank.bank_mid${bit}) 0.5
            dict set row v(xdut.xana.xcore.xbank.bank_top${bit}) [expr {0.5 + $upper}]
        }
        foreach name $names {
            dict lappend table $name [dict get $row $name]
        }
    }
    foreach name [dict get $options drop] {
        dict unset table $name
    }
    return $table
}

set settings [dict create prefix xdut.xana vdd 1.2 vpa 1.0 vcas 1.5 vb 0.6 rf_period 1e-9 \
    reset_release 5e-9 window_start 40e-9 window_stop 60e-9]
set figures [branch_figures::measure [synthetic_run] $settings]

proc figure {name {digits 3}} {
    format %.${digits}f [dict get $::figures $name]
}

# ---------------------------------------------------------------- powers

test pout {0.9 V peak into 20 ohm is 20.25 mW, 13.064 dBm} -body {
    figure pout_dbm
} -result 13.064

test drain-efficiency {20.25 mW out of 40 mW from the PA supply} -body {
    figure de_pct
} -result 50.625

test total-power {40 mW PA plus 12 mW driver} -body {
    figure ptotal_mw
} -result 52.000

test pae {(20.25 - 0.6) mW over 52 mW} -body {
    figure pae_pct
} -result 37.788

# ---------------------------------------------------------------- cascode gate

test casg-levels {a gate swinging 0.9 to 1.9 V gives both levels} -body {
    list [figure casg_low_v] [figure casg_high_v]
} -result {0.900 1.900}

test vcas-ripple {2 mV of amplitude on vcas is 4 mV peak to peak} -body {
    figure vcas_ripple_mv
} -result 4.000

test casg-missing {a run without the cascode gate fails} -body {
    branch_figures::measure [synthetic_run drop v(xdut.xana.xcore.xstack.casg)] $settings
} -returnCodes error -match glob -result {*no column v(xdut.xana.xcore.xstack.casg)}

# ---------------------------------------------------------------- switching

test von {sw at the gate's mid-rail crossing, 5 ps into the period} -body {
    figure von_mv 1
} -result [format %.1f [expr {1000 * (-0.9 + cos(2 * acos(-1) * 5e-3))}]]

test von-magnitude {the magnitude row carries the same figure} -body {
    figure vsw_on_abs_mv 1
} -result [format %.1f [expr {1000 * abs(-0.9 + cos(2 * acos(-1) * 5e-3))}]]

test von-sign {a Von below zero reads negative, and its magnitude positive} -body {
    set table [synthetic_run early_offset -0.2]
    dict set table v(sw) [lmap volts [dict get $table v(sw)] {expr {$volts - 0.3}}]
    set low [branch_figures::measure $table $settings]
    list [expr {[dict get $low von_mv] < 0}] [expr {[dict get $low vsw_on_abs_mv] > 0}]
} -result {1 1}

test skew {samp_n falls 20 ps ahead of the gate} -body {
    figure skew_ps 1
} -result 20.0

test strobe-past-turn-off {a strobe ending 30 ps after turn-off has a margin of -30 ps} -body {
    set late [branch_figures::measure [synthetic_run strobe_width 330e-12] $settings]
    format %.1f [dict get $late strobe_off_margin_ps]
} -result -30.0

test skew-late {samp_n falling 8 ps after the gate reads -8 ps, not a period less 8} -body {
    format %.1f [dict get [branch_figures::measure [synthetic_run samp_lead -8e-12] $settings] skew_ps]
} -result -8.0

test strobe-margins {strobe 200 ps after turn-on, 200 ps before turn-off} -body {
    list [figure strobe_on_margin_ps 1] [figure strobe_off_margin_ps 1]
} -result {200.0 200.0}

# ---------------------------------------------------------------- calibration

test code {bits 1001 read as code 9, six codes from the top} -body {
    list [dict get $figures code] [dict get $figures code_margin] [dict get $figures at_limit]
} -result {9 6 0}

test settle-done {a steady Von settles when done rises, 25 ns after release} -body {
    figure cal_settle_ns 2
} -result 25.00

test settle-late-von {Von still off by 0.2 V until 35 ns settles at the last such turn-on} -body {
    set late [branch_figures::measure [synthetic_run early_offset 0.2] $settings]
    format %.3f [dict get $late cal_settle_ns]
} -result 29.005

test settle-no-done {a run whose done never rises fails} -body {
    branch_figures::measure [synthetic_run done_at 1.0] $settings
} -returnCodes error -match glob -result {*done never rose*}

# ---------------------------------------------------------------- stress

test stress-cascode-worst {the cascode's 2.9 V beats a bank switch's 1.5 V} -body {
    list [figure vds_hv_peak_v 2] [figure vds_sw_peak_v 2]
} -result {2.90 1.00}

test stress-bank-worst {a bank switch at 3.1 V beats the cascode's 2.9 V} -body {
    figure vds_hv_peak_v 2
    format %.2f [dict get [branch_figures::measure [synthetic_run bank1_upper 3.1] $settings] vds_hv_peak_v]
} -result 3.10

test stress-missing-node {a table without a stress node fails} -body {
    branch_figures::measure [synthetic_run drop v(xdut.xana.xcore.xbank.bank_mid2)] $settings
} -returnCodes error -match glob -result {*no column v(xdut.xana.xcore.xbank.bank_mid2)}

# ---------------------------------------------------------------- code sweep

# Von rising 0.1 V a code, from -0.01 V at code 8 to +0.09 V at code 9
proc rising_von {} {
    set pairs {}
    for {set code 0} {$code < 16} {incr code} {
        lappend pairs $code [expr {0.1 * ($code - 8) - 0.01}]
    }
    return $pairs
}

test search-single {a +40 mV target between codes 8 and 9 stops the search at 8} -body {
    branch_figures::search_result [rising_von] 0.040
} -result {result_code 8 crossings 1}

test search-order {the codes may come in any order} -body {
    set reversed {}
    foreach {code von} [rising_von] {
        set reversed [linsert $reversed 0 $code $von]
    }
    branch_figures::search_result $reversed 0.040
} -result {result_code 8 crossings 1}

test search-target {a +100 mV target stops the search one code higher} -body {
    dict get [branch_figures::search_result [rising_von] 0.100] result_code
} -result 9

test search-none {Von above target at every code runs the search down to code 0} -body {
    branch_figures::search_result {0 0.3 1 0.4 2 0.5} 0.040
} -result {result_code 0 crossings 0}

test search-twice {the search stops at the upper crossing when Von dips back below} -body {
    branch_figures::search_result {0 -0.2 1 0.1 2 -0.1 3 0.2} 0.040
} -result {result_code 2 crossings 3}

# ---------------------------------------------------------------- trim

proc falling_duty {vb} {
    expr {0.70 - 0.40 * $vb}
}

proc rising_duty {vb} {
    expr {0.20 + 0.25 * $vb * $vb}
}

# The duty flattens at 50.16% just past the target, as the driver's ceiling
# does at the fast corners.
proc knee_duty {vb} {
    expr {min(0.5016, 0.20 + 0.5 * $vb + 0.3 * $vb * $vb)}
}

test trim-falling {duty falling with vb reaches 50% at vb 0.5} -body {
    set result [branch_figures::trim falling_duty 0.50 0.0 1.2 0.001 10]
    format %.3f [dict get $result vb]
} -result 0.500

test trim-rising {duty rising with vb reaches 35% at vb 0.775} -body {
    set result [branch_figures::trim rising_duty 0.35 0.0 1.2 0.0005 10]
    list [format %.2f [dict get $result vb]] [expr {abs([dict get $result duty] - 0.35) <= 0.0005}]
} -result {0.77 1}

test trim-knee {a target just under the ceiling is reached within 16 runs} -body {
    set result [branch_figures::trim knee_duty 0.50 0.0 1.2 0.001 16]
    list [format %.2f [dict get $result vb]] [expr {abs([dict get $result duty] - 0.50) <= 0.001}]
} -result {0.47 1}

test trim-unreachable {a duty out of the vb range fails} -body {
    branch_figures::trim falling_duty 0.95 0.0 1.2 0.001 10
} -returnCodes error -match glob -result {*never reaches 0.95}

test trim-bounded {the search stops after its count of runs} -body {
    branch_figures::trim rising_duty 0.35 0.0 1.2 1e-12 4
} -returnCodes error -match glob -result {*after 4 runs*}

# ---------------------------------------------------------------- bracket

test bracket-around-guess {0.48 +- 0.03 straddles the falling duty's 50% at 0.5} -body {
    lmap end [branch_figures::bracket falling_duty 0.50 0.48 0.03 0.0 1.2] {format %.2f $end}
} -result {0.45 0.51}

# Falling duty reaches 50% at 0.5. Both ends of 0.19 to 0.21 read high, so
# the bracket moves up with widths 0.02, 0.04, 0.08 and 0.16, and 0.35 to 0.51
# straddles 0.5.
test bracket-moves-up {a guess far below the answer moves the bracket up} -body {
    lmap end [branch_figures::bracket falling_duty 0.50 0.2 0.01 0.0 1.2] {format %.2f $end}
} -result {0.35 0.51}

test bracket-moves-down {a rising duty's guess above 35% moves the bracket down} -body {
    set ends [branch_figures::bracket rising_duty 0.35 1.1 0.01 0.0 1.2]
    list [expr {[lindex $ends 0] < 0.775}] [expr {[lindex $ends 1] > 0.775}] \
        [expr {[lindex $ends 1] - [lindex $ends 0] > 0.02}]
} -result {1 1 1}

test bracket-limits {a duty out of reach within the limits fails} -body {
    branch_figures::bracket falling_duty 0.95 0.5 0.01 0.0 1.2
} -returnCodes error -match glob -result {*one side of 0.95*}

# ---------------------------------------------------------------- decision reading
# The synthetic run's gate and sw, with hold rising at 15 ns and the held
# samples constant until 16 ns. sw at the gate's crossing is
# -0.9 + cos(2 pi 5 ps / 1 ns) = 0.0995 V.

proc reading_run {hold_sw hold_ref {drop {}}} {
    set pi [expr {acos(-1)}]
    set table [dict create time {} v(xana.gate) {} v(sw) {} v(xana.hold) {} v(xana.hold_sw) {} v(xana.hold_ref) {}]
    for {set step 0} {$step <= 4000} {incr step} {
        set time [expr {$step * 5e-12}]
        dict lappend table time $time
        dict lappend table v(xana.gate) [ramp_square [expr {fmod($time, 1e-9)}] 500e-12]
        dict lappend table v(sw) [expr {-0.9 + cos(2 * $pi * $time / 1e-9)}]
        dict lappend table v(xana.hold) [expr {$time < 15e-9 ? 0.0 : 1.2}]
        dict lappend table v(xana.hold_sw) [expr {$time < 16e-9 ? $hold_sw : 0.5}]
        dict lappend table v(xana.hold_ref) $hold_ref
    }
    foreach name $drop {
        dict unset table $name
    }
    return $table
}

set reading_settings [dict create prefix xana vdd 1.2 decide_start 12e-9 settle_start 10e-9 \
    settle_stop 20e-9 target 0.075 ratio 0.25]

test reading-high {a 21.25 mV held difference reads 160 mV at SW, 60.5 mV above Von} -body {
    set result [branch_figures::decision_reading [reading_run 0.04 0.01875] $reading_settings]
    lmap name {freeze_ns von_mv reading_mv reading_error_mv} {format %.1f [dict get $result $name]}
} -result {3.0 99.5 160.0 60.5}

test reading-low {the samples in the other order read -10 mV at SW, 109.5 mV below Von} -body {
    set result [branch_figures::decision_reading [reading_run 0.01875 0.04] $reading_settings]
    lmap name {reading_mv reading_error_mv} {format %.1f [dict get $result $name]}
} -result {-10.0 -109.5}

test reading-no-freeze {a hold that never rises after decide fails} -body {
    branch_figures::decision_reading [reading_run 0.04 0.01875] [dict replace $reading_settings decide_start 16e-9]
} -returnCodes error -match glob -result {*no crossing after*}

test reading-missing {a run without the reference's sample fails} -body {
    branch_figures::decision_reading [reading_run 0.04 0.01875 v(xana.hold_ref)] $reading_settings
} -returnCodes error -match glob -result {*no column*hold_ref*}

cleanupTests
