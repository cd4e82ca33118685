# ------------------------------------------------------------------------------
# model_figures.tcl  Model parameters from block runs, and model figures
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval model_figures {
    # Currents between which the stack's reverse conduction is fitted as a line
    variable knee_currents {0.010 0.050}
    variable required [concat ron_ohm [lmap code {0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15} {
        format csw%02d_f $code
    }]]
}

# A finite number: Tcl's own test takes nan and inf as well.
proc model_figures::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# ---------------------------------------------------------------- block runs

# Resistance of a conducting switch from its voltage and the current into it,
# as the ratio of their means over the window.
proc model_figures::on_resistance {times volts amps start stop} {
    set current [waves::average $times $amps $start $stop]
    set voltage [waves::average $times $volts $start $stop]
    if {$current <= 0.0} {
        error "model_figures: the switch carries no current into its drain ($current A)"
    }
    if {$voltage <= 0.0} {
        error "model_figures: the switch's drain sits at $voltage V while it conducts"
    }
    return [expr {$voltage / $current}]
}

# Knee voltage and resistance of a conduction that sets in below zero: the
# line through the points where the current out of the node reaches the two
# knee currents, with volts falling and amps rising along the sweep.
proc model_figures::reverse_knee {volts amps} {
    variable knee_currents
    set found {}
    foreach level $knee_currents {
        set reached [llength $found]
        set last_volts ""
        foreach voltage $volts current $amps {
            if {$last_volts ne "" && $last_amps < $level && $current >= $level} {
                set fraction [expr {($level - $last_amps) / double($current - $last_amps)}]
                lappend found [expr {$last_volts + $fraction * ($voltage - $last_volts)}]
                break
            }
            set last_volts $voltage
            set last_amps $current
        }
        if {[llength $found] == $reached} {
            error "model_figures: the reverse current never reaches $level A"
        }
    }
    lassign $found upper lower
    lassign $knee_currents small large
    if {$lower >= $upper || $upper >= 0.0} {
        error "model_figures: the reverse current does not grow as the node falls below zero"
    }
    set resistance [expr {($upper - $lower) / ($large - $small)}]
    return [dict create vrev_v [expr {-$upper - $small * $resistance}] rrev_ohm $resistance]
}

# Stack resistance in windows after turn-on, as ron_window_s and
# ron_earlyN_ohm: the mean conductance of each window against the settled
# one, scaled to the settled on-resistance ron. The current that the rising
# cascode gate couples into SW can leave a window's mean near zero or below,
# so a window is taken at no less than a fiftieth of the settled conductance.
proc model_figures::early_resistance {times conductance turn_on width count settled ron} {
    lassign $settled settled_start settled_stop
    set final [waves::average $times $conductance $settled_start $settled_stop]
    if {$final <= 0.0} {
        error "model_figures: the stack does not conduct once settled ($final S)"
    }
    set parameters [dict create ron_window_s $width]
    for {set window 0} {$window < $count} {incr window} {
        set start [expr {$turn_on + $window * $width}]
        set mean [waves::average $times $conductance $start [expr {$start + $width}]]
        set mean [expr {max($mean, $final / 50.0)}]
        dict set parameters ron_early${window}_ohm [expr {$ron * $final / $mean}]
    }
    return $parameters
}

# Figures printed as "name = number" lines in a log, such as qsweep's echoes.
proc model_figures::log_figures {text} {
    set figures [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![number $value]} {
                error "model_figures: $name is no number: $value"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

# Capacitance at SW per code, in farads, from qsweep's csw_pf_codeN figures.
proc model_figures::switch_capacitance {figures} {
    set capacitance {}
    for {set code 0} {$code < 16} {incr code} {
        set name csw_pf_code$code
        if {![dict exists $figures $name]} {
            error "model_figures: the capacitance run printed no $name"
        }
        set value [dict get $figures $name]
        if {$value <= 0.0} {
            error "model_figures: $name is $value, not a capacitance"
        }
        lappend capacitance $code [expr {$value * 1e-12}]
    }
    return $capacitance
}

# Loss at SW per code as a parallel conductance w C / Q, from qsweep's
# csw_pf_codeN and sw_q_codeN.
proc model_figures::switch_loss {figures} {
    set omega [expr {2.0 * acos(-1) * 1.4e9}]
    set loss {}
    foreach {code farads} [switch_capacitance $figures] {
        set name sw_q_code$code
        if {![dict exists $figures $name]} {
            error "model_figures: the capacitance run printed no $name"
        }
        set quality [dict get $figures $name]
        if {$quality <= 0.0} {
            error "model_figures: $name is $quality, not a quality factor"
        }
        lappend loss $code [expr {$omega * $farads / $quality}]
    }
    return $loss
}

# Capacitance against bias near 0 V as a band of constant extra capacitance:
# clow_f is the excess over the reference at the lowest bias, and vlow_v the
# band's width that holds the same excess charge (trapezoids, flat below the
# lowest bias).
proc model_figures::low_band {biases farads reference} {
    if {[llength $biases] < 2 || [llength $biases] != [llength $farads]} {
        error "model_figures: the low-voltage run needs two or more biases with a capacitance each"
    }
    set last_bias ""
    foreach bias $biases {
        if {$last_bias ne "" && $bias <= $last_bias} {
            error "model_figures: the biases do not rise: $biases"
        }
        set last_bias $bias
    }
    set excess [lmap value $farads {expr {max(0.0, $value - $reference)}}]
    set charge [expr {[lindex $excess 0] * [lindex $biases 0]}]
    foreach low [lrange $biases 0 end-1] high [lrange $biases 1 end] \
            below [lrange $excess 0 end-1] above [lrange $excess 1 end] {
        set charge [expr {$charge + 0.5 * ($below + $above) * ($high - $low)}]
    }
    set clow [lindex $excess 0]
    if {$clow <= 0.0} {
        return [dict create clow_f 0.0 vlow_v 0.0]
    }
    return [dict create clow_f $clow vlow_v [expr {$charge / $clow}]]
}

# ---------------------------------------------------------------- parameter file

# The file the model reads: "name value" lines under comment lines.
proc model_figures::params_text {comments parameters} {
    variable required
    foreach name $required {
        if {![dict exists $parameters $name]} {
            error "model_figures: no $name for the parameter file"
        }
    }
    set lines [lmap comment $comments {string cat "# " $comment}]
    dict for {name value} $parameters {
        lappend lines [format "%-12s %.6g" $name $value]
    }
    return "[join $lines \n]\n"
}

proc model_figures::read_params {path} {
    variable required
    if {![file readable $path]} {
        error "model_figures: no parameter file at $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set parameters [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[llength $line] < 2 || ![number [lindex $line 1]]} {
            error "model_figures: $path line $number is no \"name value\" pair: $line"
        }
        dict set parameters [lindex $line 0] [lindex $line 1]
    }
    foreach name $required {
        if {![dict exists $parameters $name]} {
            error "model_figures: $path has no $name"
        }
    }
    return $parameters
}

# ---------------------------------------------------------------- model output

# Lines "point code duty vpa rload xexcess pout_w pdc_w von_v" that the points
# bench prints, as a list of dicts with the figures of the rows.
proc model_figures::points {text} {
    set rows {}
    foreach line [split $text \n] {
        if {[lindex $line 0] ne "point"} continue
        if {[llength $line] != 9} {
            error "model_figures: a model point has [llength $line] fields: $line"
        }
        lassign [lrange $line 1 end] code duty vpa rload xexcess pout pdc von
        foreach value [list $code $duty $vpa $rload $xexcess $pout $pdc $von] {
            if {![number $value]} {
                error "model_figures: a model point holds a field that is no number: $line"
            }
        }
        if {$pout <= 0.0 || $pdc <= 0.0} {
            error "model_figures: the model gave no power at code $code, duty $duty ($pout W out of $pdc W)"
        }
        lappend rows [dict create code $code duty $duty vpa $vpa rload_ohm $rload xexcess_ohm $xexcess \
            pout_dbm [expr {10.0 * log10($pout / 1e-3)}] de_pct [expr {100.0 * $pout / $pdc}] \
            von_mv [expr {1000.0 * $von}]]
    }
    if {[llength $rows] == 0} {
        error "model_figures: the model printed no point"
    }
    return $rows
}

# The row with the highest value of a figure; the first such row on a tie.
proc model_figures::best {rows figure} {
    if {[llength $rows] == 0} {
        error "model_figures: no rows to choose from"
    }
    set best [lindex $rows 0]
    foreach row $rows {
        if {[dict get $row $figure] > [dict get $best $figure]} {
            set best $row
        }
    }
    return $best
}

proc model_figures::pout_error_db {model_dbm transistor_dbm} {
    return [expr {abs($model_dbm - $transistor_dbm)}]
}

# ---------------------------------------------------------------- transistor sweep

# Figures of code_sweep.tcl for one duty tag (d500, d350) from its log, as a
# dict by code of von_mv, pout_dbm and de_pct. A code must carry all three.
proc model_figures::sweep_figures {figures tag} {
    set rows [dict create]
    dict for {name value} $figures {
        if {[regexp "^(von_mv|pout_dbm|de_pct)_${tag}_c(\\d\\d)\$" $name -> figure code]} {
            dict set rows [scan $code %d] $figure $value
        }
    }
    dict for {code row} $rows {
        foreach figure {von_mv pout_dbm de_pct} {
            if {![dict exists $row $figure]} {
                error "model_figures: the sweep has no ${figure}_${tag}_c[format %02d $code]"
            }
        }
    }
    return [lsort -stride 2 -integer -index 0 $rows]
}

# Where the downward search from 1111 stops: the first code from the top whose
# Von is at or below target, or above it with pol high (35% duty, where Von
# falls with code); code 0 when none is.
proc model_figures::search_code {von_by_code target pol} {
    foreach {code von} [lsort -stride 2 -integer -index 0 -decreasing $von_by_code] {
        if {$pol ? $von > $target : $von <= $target} {
            return $code
        }
    }
    return 0
}
