# ------------------------------------------------------------------------------
# branch_deck.tcl  Decks of the branch: stimulus, supplies and saved nets
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval branch_deck {
    variable rf_period     [expr {1.0 / 1.4e9}]
    variable clk_period    [expr {16 * (1.0 / 1.4e9)}]
    variable reset_release 30e-9
    variable edge          50e-12
    # Von target at the switch node, and vref, the same through the 1/4 divider
    variable von_target    0.075
    variable vref_level    [expr {0.075 / 4}]
    # The settled vb trim: code, run length and the window of its duty
    variable settle_code   6
    variable settle_stop   60e-9
    variable settle_window 8e-9
}

# Settings of the corner that signoff runs, from its environment.
proc branch_deck::corner {} {
    global env
    foreach name {HEADER NETLIST DIR CORNER VDD VPA VCAS} {
        if {![info exists env(SIGNOFF_$name)]} {
            error "branch_deck: SIGNOFF_$name is not set; run the bench through signoff"
        }
    }
    return [dict create header $env(SIGNOFF_HEADER) netlist $env(SIGNOFF_NETLIST) \
        folder $env(SIGNOFF_DIR) corner $env(SIGNOFF_CORNER) \
        vdd $env(SIGNOFF_VDD) vpa $env(SIGNOFF_VPA) vcas $env(SIGNOFF_VCAS)]
}

# ngspice lowers the case of sim_args paths, so the logic image is linked into
# the run folder under a lower-case name.
proc branch_deck::link_logic {root folder} {
    set image [file join $root build rtl cal_sar.vvp]
    if {![file readable $image]} {
        error "branch_deck: $image is missing; run make first"
    }
    set linked [file join $folder cal_sar.vvp]
    file delete $linked
    file link -symbolic $linked $image
}

# rf_in: idle high until start, then a square wave. stops is a list of
# {time allowed} pairs from which only rise, only fall or both edges pass.
proc branch_deck::rf_source {vdd start stop_time stops} {
    variable rf_period
    variable edge
    set half [expr {$rf_period / 2.0}]
    set points [list 0 $vdd]
    set level 1
    for {set step 0} {1} {incr step} {
        set time [expr {$start + $step * $half}]
        if {$time >= $stop_time} break
        set allowed both
        foreach {from kind} $stops {
            if {$time >= $from} {
                set allowed $kind
            }
        }
        set next [expr {!$level}]
        if {$allowed eq "both" || ($allowed eq "rise" && $next) || ($allowed eq "fall" && !$next)} {
            lappend points $time [expr {$level ? $vdd : 0}] \
                [expr {$time + $edge}] [expr {$next ? $vdd : 0}]
            set level $next
        }
    }
    return "vrf rf_source 0 pwl([join $points { }])"
}

# A deck of the whole branch (code from the search) or of pa_analog with a
# fixed code. options: vb polarity rf (the rf_source line) stop save, code for
# a fixed run, board, a dict of board model values that replace the defaults
# (lfeed, xexcess), offset, a comparator offset in volts at SW that moves
# vref by a quarter of it, and for a fixed run step {code time}, a code that
# replaces the first at that time, with decide high over the second half of
# the clock that follows, as in a search.
proc branch_deck::deck {root corner kind options} {
    variable clk_period
    variable reset_release
    variable edge
    variable vref_level
    set offset 0.0
    set step {}
    dict with options {}
    set save [lsort -unique $save]
    set vref [expr {$vref_level + $offset / 4.0}]
    set lines [list "* flume-tank $kind run at [dict get $corner corner]"]
    lappend lines ".include [dict get $corner header]" ".include [dict get $corner netlist]"
    lappend lines ".include $root/netlist/pa_core.spice" ".include $root/netlist/pa_branch.spice" \
        ".include $root/netlist/board.spice"
    if {[info exists board]} {
        dict for {name value} $board {
            lappend lines ".param $name = $value"
        }
    }

    # supplies, bias pins and rf_in through their source resistances
    lappend lines \
        "vdd  vdd_source 0 {vdd}"   "rvdd vdd_source vdd 0.2" \
        "vpa  vpa_source 0 {vpa}"   "rvpa vpa_source vpa 0.05" \
        "vcas vcas_source 0 {vcas}" "rvcas vcas_source vcas 50" \
        "vvb  vb_source 0 $vb"      "rvb vb_source vb 1k" \
        "vref vref_source 0 $vref" "rvref vref_source vref 1k" \
        "vpol pol_source 0 [expr {$polarity ? "{vdd}" : 0}]" "rpol pol_source pol 50" \
        $rf "rrf rf_source rf_in 50" \
        "xboard vpa sw out board" "rload out 0 {rload}"

    # rst_n falls at 0.2 ns: the logic's reset acts on its falling edge, and the
    # bank must reach 1111 before rf_in starts.
    if {$kind eq "whole"} {
        lappend lines \
            {.model cal_sar_logic d_cosim simulation="ivlng" sim_args=["./cal_sar.vvp"] delay=150p} \
            "vclk clk_source 0 pulse(0 {vdd} 3n $edge $edge [expr {$clk_period / 2 - $edge}] $clk_period)" \
            "rclk clk_source clk_cal 50" \
            "vrst rst_source 0 pwl(0 {vdd} 0.2n {vdd} [expr {0.2e-9 + $edge}] 0 $reset_release 0 [expr {$reset_release + $edge}] {vdd})" \
            "rrst rst_source rst_n 50" \
            "xdut rf_in vb vcas vref clk_cal rst_n pol code3 code2 code1 code0 done at_limit sw vdd 0 pa_branch"
    } else {
        foreach bit {3 2 1 0} {
            set high [expr {($code >> $bit) & 1}]
            set level [expr {$high ? "{vdd}" : 0}]
            if {$step ne ""} {
                lassign $step next time
                set next_level [expr {(($next >> $bit) & 1) ? "{vdd}" : 0}]
                set level "pwl(0 $level $time $level [expr {$time + $edge}] $next_level)"
            }
            lappend lines "vcode$bit code${bit}_source 0 $level" "rcode$bit code${bit}_source code$bit 50"
        }
    }
    set decide 0
    if {$step ne ""} {
        set time [lindex $step 1]
        set rise [expr {$time + $clk_period / 2}]
        set fall [expr {$time + $clk_period}]
        set decide "pwl(0 0 $rise 0 [expr {$rise + $edge}] {vdd} $fall {vdd} [expr {$fall + $edge}] 0)"
    }
    if {$kind eq "fixed"} {
        lappend lines "vdecide decide_source 0 $decide" "rdecide decide_source decide 50" \
            "xana rf_in vb vcas vref pol code3 code2 code1 code0 decide cmp valid sw vdd 0 pa_analog"
    }

    # The vb trim leaves out the sensor and comparator, whose loads on samp_n
    # and strobe do not reach the gate, to save CPU time.
    if {$kind eq "driver"} {
        lappend lines "xdrv rf_in vb gate cas_drive samp_n strobe vdd 0 pa_driver" \
            "xcore gate cas_drive sw vcas code3 code2 code1 code0 vdd 0 pa_core" \
            "xpad sw 0 cparasitic c=100f" "xwire sw 0 cparasitic c=30f"
    }

    # A 10 ps step bound with trtol 10 moved Von by 11 mV and the PA current by
    # 0.6% against 5 ps with the default trtol, for three quarters of the time.
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=10" \
        "save [join $save { }]" \
        "tran 10p $stop" \
        "wrdata @TABLE@ [join $save { }]" \
        ".endc" ".end"
    return [join $lines "\n"]
}

# A run with a fixed code and rf_in running from 1 ns to stop, of pa_analog
# (kind fixed) or of the driver on the core alone (kind driver).
proc branch_deck::fixed_run {root corner name vb code stop save {extra {}} {kind fixed}} {
    set rf [rf_source [dict get $corner vdd] 1e-9 $stop {}]
    set options [dict merge [dict create vb $vb polarity 0 code $code stop $stop save $save rf $rf] $extra]
    return [spice_run::run [dict get $corner folder] $name [deck $root $corner $kind $options]]
}

# Duty at the switch gate with the core as its load, code 1000 and no search,
# over the last 5 ns of a 9 ns run. It reads about one point below the settled
# duty at tt, so it serves only as the first guess of the trim.
proc branch_deck::gate_duty {root corner vb {board {}}} {
    set table [fixed_run $root $corner trim $vb 8 9e-9 {v(gate)} [dict create board $board] driver]
    return [waves::duty [waves::column $table time] [waves::column $table v(gate)] \
        [expr {[dict get $corner vdd] / 2}] 4e-9 9e-9]
}

# Settled duty at the switch gate of pa_analog (driver, core, sensor and
# comparator) at a fixed code, over the last cycles of a 60 ns run. The duty
# still moves by about 0.6 point after 10 ns, with a time constant near 15 ns.
proc branch_deck::settled_duty {root corner vb} {
    variable settle_code
    variable settle_stop
    variable settle_window
    set table [fixed_run $root $corner settle $vb $settle_code $settle_stop {v(xana.gate)}]
    return [waves::duty [waves::column $table time] [waves::column $table v(xana.gate)] \
        [expr {[dict get $corner vdd] / 2}] [expr {$settle_stop - $settle_window}] $settle_stop]
}
