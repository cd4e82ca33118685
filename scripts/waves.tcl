# ------------------------------------------------------------------------------
# waves.tcl  Waveform measurements on ngspice wrdata tables
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval waves {
    namespace export read column crossings value_at average peak duty
}

# ---------------------------------------------------------------- table input

# A table written by ngspice's wrdata with wr_singlescale and wr_vecnames set:
# one header of names, then one row of numbers per time point.
proc waves::read {path} {
    if {![file readable $path]} {
        error "waves: no table at $path"
    }
    set channel [open $path r]
    set header [gets $channel]
    set names [lmap name $header {string tolower $name}]
    if {[llength $names] < 2 || [lindex $names 0] ne "time"} {
        close $channel
        error "waves: $path has no header that starts with time"
    }
    set columns [lrepeat [llength $names] {}]
    set line_number 1
    while {[gets $channel line] >= 0} {
        incr line_number
        if {[string trim $line] eq ""} continue
        if {[llength $line] != [llength $names]} {
            close $channel
            error "waves: $path line $line_number has [llength $line] fields, not [llength $names]"
        }
        set index 0
        foreach field $line {
            if {![string is double -strict $field]} {
                close $channel
                error "waves: $path line $line_number has a field that is no number: $field"
            }
            lset columns $index end+1 $field
            incr index
        }
    }
    close $channel
    if {[llength [lindex $columns 0]] < 2} {
        error "waves: $path holds fewer than two time points"
    }
    set table [dict create]
    foreach name $names column $columns {
        dict set table $name $column
    }
    return $table
}

proc waves::column {table name} {
    set key [string tolower $name]
    if {![dict exists $table $key]} {
        error "waves: the table has no column $name"
    }
    return [dict get $table $key]
}

# ---------------------------------------------------------------- time points

# Times at which v crosses level, linearly interpolated; edge is rise, fall or both.
proc waves::crossings {times values level {edge rise}} {
    if {$edge ni {rise fall both}} {
        error "waves: edge is rise, fall or both, not $edge"
    }
    set found {}
    set last_time [lindex $times 0]
    set last_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set rising [expr {$last_value < $level && $value >= $level}]
        set falling [expr {$last_value > $level && $value <= $level}]
        if {($rising && $edge ne "fall") || ($falling && $edge ne "rise")} {
            set fraction [expr {($level - $last_value) / double($value - $last_value)}]
            lappend found [expr {$last_time + $fraction * ($time - $last_time)}]
        }
        set last_time $time
        set last_value $value
    }
    return $found
}

proc waves::value_at {times values when} {
    set first [lindex $times 0]
    set final [lindex $times end]
    if {$when < $first || $when > $final} {
        error "waves: time $when is outside the table ($first to $final)"
    }
    set low 0
    set high [expr {[llength $times] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $when} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($when - $t0) / ($t1 - $t0)}]
}

# ---------------------------------------------------------------- windows

# Trapezoidal mean of v from start to stop.
proc waves::average {times values start stop} {
    if {$stop <= $start} {
        error "waves: empty window $start to $stop"
    }
    set area 0.0
    set last_time $start
    set last_value [value_at $times $values $start]
    foreach time $times value $values {
        if {$time <= $start} continue
        if {$time >= $stop} break
        set area [expr {$area + 0.5 * ($value + $last_value) * ($time - $last_time)}]
        set last_time $time
        set last_value $value
    }
    set value [value_at $times $values $stop]
    set area [expr {$area + 0.5 * ($value + $last_value) * ($stop - $last_time)}]
    return [expr {$area / ($stop - $start)}]
}

proc waves::peak {times values {start -inf} {stop inf}} {
    set best -inf
    foreach time $times value $values {
        if {$time < $start || $time > $stop} continue
        if {$value > $best} {
            set best $value
        }
    }
    if {$best == -inf} {
        error "waves: no point inside $start to $stop"
    }
    return $best
}

# Share of whole periods that v spends above level, from the first rising crossing
# at or after start to the last one before stop.
proc waves::duty {times values level start stop} {
    set rises {}
    foreach time [crossings $times $values $level rise] {
        if {$time >= $start && $time <= $stop} {
            lappend rises $time
        }
    }
    set falls [crossings $times $values $level fall]
    if {[llength $rises] < 2} {
        # A level never crossed in the window is a duty of 0 or 1.
        set inside {}
        foreach time $times value $values {
            if {$time >= $start && $time <= $stop} {
                lappend inside $value
            }
        }
        set edges 0
        foreach time [crossings $times $values $level both] {
            if {$time >= $start && $time <= $stop} {
                incr edges
            }
        }
        if {[llength $inside] > 1 && $edges == 0} {
            return [expr {[lindex $inside 0] > $level ? 1.0 : 0.0}]
        }
        error "waves: fewer than two rising crossings of $level in $start to $stop"
    }
    set high 0.0
    foreach rise [lrange $rises 0 end-1] next [lrange $rises 1 end] {
        set fall {}
        foreach candidate $falls {
            if {$candidate > $rise && $candidate < $next} {
                set fall $candidate
                break
            }
        }
        if {$fall eq ""} {
            error "waves: no falling crossing between [format %.4g $rise] and [format %.4g $next]"
        }
        set high [expr {$high + $fall - $rise}]
    }
    return [expr {$high / ([lindex $rises end] - [lindex $rises 0])}]
}

package provide waves 1.0
