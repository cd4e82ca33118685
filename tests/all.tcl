# ------------------------------------------------------------------------------
# all.tcl  Runs every tcltest file of the project
# ------------------------------------------------------------------------------
package require tcltest

tcltest::configure -testdir [file dirname [file normalize [info script]]] \
    -singleproc 1 {*}$argv
exit [tcltest::runAllTests]
