# ------------------------------------------------------------------------------
# sar_bench.tcl  cal_sar's self-checking bench at every model corner
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval sar_bench {
    variable figures {cases exact calibration_max_ns case_failures}
}

# Each corner's name and PA supply, in the order of the limits file.
proc sar_bench::corners {path} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    set found {}
    foreach start [regexp -all -inline -indices {\[\[corner\]\]} $text] {
        set rest [string range $text [lindex $start 1]+1 end]
        set next [string first "\[\[" $rest]
        if {$next >= 0} {
            set rest [string range $rest 0 $next-1]
        }
        if {![regexp {(?n)^name\s*=\s*"([^"]+)"} $rest -> name] ||
            ![regexp {(?n)^params\s*=.*\mvpa\s*=\s*([0-9]+(?:\.[0-9]+)?)\s*[,\}]} $rest -> vpa]} {
            error "a corner in $path has no name or vpa"
        }
        lappend found $name $vpa
    }
    if {![llength $found]} {
        error "$path holds no corner"
    }
    return $found
}

# The counts that one corner's run prints last; a missing one means the run
# did not finish.
proc sar_bench::counts {text} {
    variable figures
    set counts {}
    foreach name $figures {
        if {![regexp "(?n)^$name = (\[0-9\]+(?:\\.\[0-9\]+)?)\$" $text -> value]} {
            error "no $name"
        }
        dict set counts $name $value
    }
    return $counts
}

proc sar_bench::add {totals counts} {
    foreach name {cases exact case_failures} {
        dict incr totals $name [dict get $counts $name]
    }
    dict set totals calibration_max_ns \
        [expr {max([dict get $totals calibration_max_ns], [dict get $counts calibration_max_ns])}]
    return $totals
}

# ---------------------------------------------------------------- runs
proc sar_bench::start {image params corner vpa} {
    return [open "|vvp -n $image +model_params=$params +corner=$corner +vpa=$vpa 2>@1" r]
}

proc sar_bench::finish {corner channel log} {
    set text [read $channel]
    set file [open $log w]
    puts -nonewline $file $text
    close $file
    if {[catch {close $channel} message]} {
        error "$corner stopped: $message"
    }
    foreach line [split $text \n] {
        if {[regexp {^(FAIL|\S+ duty )} $line]} {
            puts $line
        }
    }
    if {[catch {counts $text} message]} {
        error "$corner printed $message"
    }
    return [counts $text]
}

proc sar_bench::main {argv} {
    package require cmdline
    set options {
        {jobs.arg   2                              "corners run at once"}
        {limits.arg signoff/flume_tank.limits.toml "file that holds the corners"}
        {cases.arg  tests/cases                    "folder of the model_<corner>.params files"}
    }
    if {[info exists ::env(SAR_JOBS)] && $::env(SAR_JOBS) ne ""} {
        lappend argv -jobs $::env(SAR_JOBS)
    }
    array set option [cmdline::getoptions argv $options "sar_bench.tcl \[options\]"]

    set work [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : "build/logic"}]
    file mkdir $work
    set image [file join $work sar_bench.vvp]
    if {[catch {exec iverilog -g2012 -o $image -c tests/logic/sar_bench.f 2>@1} message]} {
        error "compile failed: $message"
    }

    set pending [corners $option(limits)]
    foreach {corner vpa} $pending {
        if {![file readable [file join $option(cases) model_$corner.params]]} {
            error "no model parameters for $corner in $option(cases)"
        }
    }

    set running {}
    set totals [dict create cases 0 exact 0 case_failures 0 calibration_max_ns 0.0]
    while {[llength $pending] || [llength $running]} {
        while {[llength $pending] && [llength $running] < 2 * $option(jobs)} {
            set pending [lassign $pending corner vpa]
            set params [file join $option(cases) model_$corner.params]
            lappend running $corner [start $image $params $corner $vpa]
        }
        set running [lassign $running corner channel]
        set totals [add $totals [finish $corner $channel [file join $work sar_bench_$corner.log]]]
    }

    puts "cases = [dict get $totals cases]"
    puts "exact_results = [dict get $totals exact]"
    puts "calibration_max_ns = [dict get $totals calibration_max_ns]"
    puts "failures = [dict get $totals case_failures]"
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {sar_bench::main $argv} message]} {
        puts stderr "sar_bench: $message"
        exit 1
    }
}
