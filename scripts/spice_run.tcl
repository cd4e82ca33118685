# ------------------------------------------------------------------------------
# spice_run.tcl  Runs an ngspice deck and reads back its table
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval spice_run {
    variable failure_pattern {(?i)^\s*(error\M|fatal\M)|simulation\(s\) aborted|interrupted due to error|timestep too small|no such vector|unable to open}
}

# The deck names its table @TABLE@; the table is read back with waves::read.
proc spice_run::run {folder name deck} {
    set table_path [file join $folder $name.txt]
    file delete $table_path
    simulate $folder $name [string map [list @TABLE@ $table_path] $deck]
    return [waves::read $table_path]
}

# Runs a deck in folder and returns its log, failing on any error line.
proc spice_run::simulate {folder name deck} {
    variable failure_pattern
    set deck_path [file join $folder $name.sp]
    set log_path [file join $folder $name.log]
    set channel [open $deck_path w]
    puts $channel $deck
    close $channel

    # Relative paths in the deck, such as the logic image, resolve in the run folder.
    set here [pwd]
    cd $folder
    set status [catch {exec ngspice -b $deck_path >& $log_path} message]
    cd $here
    set log [read_text $log_path]
    foreach line [split $log \n] {
        if {[regexp $failure_pattern $line]} {
            error "spice_run: $name failed: [string trim $line] (see $log_path)"
        }
    }
    if {$status} {
        error "spice_run: ngspice stopped on $name: $message (see $log_path)"
    }
    return $log
}

proc spice_run::read_text {path} {
    if {![file readable $path]} {
        return ""
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}
