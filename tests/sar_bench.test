# ------------------------------------------------------------------------------
# sar_bench.test  Tests of the logic bench's corners and counts
# ------------------------------------------------------------------------------
package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join $here .. scripts sar_bench.tcl]
set cases [file join $here cases]

# ---------------------------------------------------------------- corners
test corners-order {both corners with their own supply, in file order} -body {
    sar_bench::corners [file join $cases sar_corners.toml]
} -result {slow 0.95 fast 1.05}

test corners-no-vpa {a corner without vpa fails} -body {
    sar_bench::corners [file join $cases sar_corners_no_vpa.toml]
} -returnCodes error -match glob -result {*no name or vpa}

test corners-missing {a missing limits file fails} -body {
    sar_bench::corners [file join $cases no_such_limits.toml]
} -returnCodes error -match glob -result {cannot read*}

test corners-none {a file without corners fails} -body {
    sar_bench::corners [file join $cases small_table.txt]
} -returnCodes error -match glob -result {*holds no corner}

# ---------------------------------------------------------------- counts
set log "tt duty 0.50 pol 0: crossing 6\ncases = 14\nexact = 13\ncalibration_max_ns = 171.4\ncase_failures = 2\n"

test counts-read {every count of a finished run} -body {
    sar_bench::counts $log
} -result {cases 14 exact 13 calibration_max_ns 171.4 case_failures 2}

test counts-missing {a run that stopped before its failures line fails} -body {
    sar_bench::counts [string map {"case_failures = 2" ""} $log]
} -returnCodes error -result {no case_failures}

test counts-garbled {a count that is not a number fails} -body {
    sar_bench::counts [string map {"case_failures = 2" "case_failures = two"} $log]
} -returnCodes error -result {no case_failures}

# ---------------------------------------------------------------- totals
set start {cases 0 exact 0 case_failures 0 calibration_max_ns 0.0}
set early {cases 14 exact 14 case_failures 0 calibration_max_ns 148.6}
set late  {cases 14 exact 12 case_failures 3 calibration_max_ns 182.8}

test add-forward {failures add up and the longest calibration wins} -body {
    sar_bench::add [sar_bench::add $start $early] $late
} -result {cases 28 exact 26 case_failures 3 calibration_max_ns 182.8}

test add-backward {the same totals in the other order} -body {
    sar_bench::add [sar_bench::add $start $late] $early
} -result {cases 28 exact 26 case_failures 3 calibration_max_ns 182.8}

cleanupTests
