# ------------------------------------------------------------------------------
# model_deck.tcl  Block runs that give the model its parameters
# ------------------------------------------------------------------------------
package require Tcl 8.6

namespace eval model_deck {
    variable rf_period [expr {1.0 / 1.4e9}]
    variable periods   12
    # The stack's drain is fed from vpa through this resistor while it conducts.
    variable feed_ohm  10
    variable edge      50e-12
    variable low_biases {0.0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.6 0.7 0.8}
    # Windows after turn-on in which the stack's resistance is taken apart
    variable window    25e-12
    variable windows   8
    variable replays   5
}

# ---------------------------------------------------------------- stack
# One pa_stack switched at the carrier with its gate and cas_drive pulsed from
# vdd, so that the coupled cascode gate reaches its on level, and a second one
# held off while its SW is ramped below zero. The ramp of 0.8 V over 7 ns
# draws about 0.2 mA of displacement current, which the 10 mA knee point
# does not notice.
proc model_deck::stack {root corner} {
    variable rf_period
    variable periods
    variable feed_ohm
    variable edge
    set high [expr {$rf_period / 2.0 - $edge}]
    set stop [expr {$periods * $rf_period}]
    set lines [list "* flume-tank stack run at [dict get $corner corner]" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]"]
    lappend lines \
        "vdd vdd 0 {vdd}" \
        "vcas vcas_source 0 {vcas}" "rvcas vcas_source vcas 50" \
        "vgate gate_source 0 pulse(0 {vdd} 0 $edge $edge $high $rf_period)" "rgate gate_source gate 1" \
        "vcasd casd_source 0 pulse(0 {vdd} 0 $edge $edge $high $rf_period)" "rcasd casd_source cas_drive 5" \
        "vpa vpa_source 0 {vpa}" "rfeed vpa_source sw $feed_ohm" \
        "xon gate cas_drive sw vcas 0 pa_stack" \
        "vrev rev_source 0 pwl(0 0 1n 0 [expr {$stop - 0.5e-9}] -0.8)" "rrev rev_source rev 0.1" \
        "xoff 0 0 rev vcas 0 pa_stack"
    set save {v(sw) i(vpa) v(rev) i(vrev)}
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=10" "save [join $save { }]" "tran 2p $stop" \
        "wrdata @TABLE@ [join $save { }]" ".endc" ".end"
    return [join $lines \n]
}

# Stack figures: on-resistance over the middle of the last on-time, and the
# reverse knee.
proc model_deck::stack_parameters {root corner} {
    variable rf_period
    variable periods
    set table [spice_run::run [dict get $corner folder] model_stack [stack $root $corner]]
    set times [waves::column $table time]
    set last [expr {($periods - 1) * $rf_period}]
    set current [lmap amps [waves::column $table i(vpa)] {expr {-$amps}}]
    set ron [model_figures::on_resistance $times [waves::column $table v(sw)] $current \
        [expr {$last + 0.25 * $rf_period}] [expr {$last + 0.45 * $rf_period}]]
    set knee [model_figures::reverse_knee [waves::column $table v(rev)] [waves::column $table i(vrev)]]
    return [dict merge [dict create ron_ohm $ron] $knee]
}

# ---------------------------------------------------------------- stack after turn-on
# The cascode gate rises through its coupling capacitor after turn-on, so the
# stack's resistance settles over the first 100 to 200 ps. The driver's own
# gate and cas_drive waveforms, one period from a driver run at the trimmed
# vb, are replayed onto two stacks whose SW is held at 0.1 and 0.2 V. Their
# difference leaves out the current that the rising cascode gate couples into
# SW.
proc model_deck::replay {root corner drive} {
    variable replays
    set vdd [dict get $corner vdd]
    set times [waves::column $drive time]
    set gate [waves::column $drive v(gate)]
    set rises [waves::crossings $times $gate [expr {$vdd / 2.0}] rise]
    if {[llength $rises] < 3} {
        error "model_deck: the driver run has fewer than three turn-ons"
    }
    lassign [lrange $rises end-1 end] first second
    set period [expr {$second - $first}]
    set start [expr {$first - 0.2 * $period}]
    foreach net {gate cas_drive} {
        set values [waves::column $drive v($net)]
        set points {}
        for {set step 0} {$step <= 400} {incr step} {
            set time [expr {$period * $step / 400.0}]
            lappend points [format %.6g $time] [format %.6g [waves::value_at $times $values [expr {$start + $time}]]]
        }
        set wave($net) "pwl([join $points { }]) r=0"
    }
    set stop [expr {$replays * $period}]
    set lines [list "* flume-tank stack replay at [dict get $corner corner]" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]" \
        "vdd vdd 0 {vdd}" "vcas vcas_source 0 {vcas}" "rvcas vcas_source vcas 50" \
        "vgate gate_source 0 $wave(gate)" "rgate gate_source gate 1" \
        "vcasd casd_source 0 $wave(cas_drive)" "rcasd casd_source cas_drive 1" \
        "vlow sw_low 0 0.1" "vhigh sw_high 0 0.2" \
        "xlow gate cas_drive sw_low vcas 0 pa_stack" "xhigh gate cas_drive sw_high vcas 0 pa_stack"]
    set save {v(gate) i(vlow) i(vhigh)}
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set wr_vecnames" \
        "option numdgt=10" "save [join $save { }]" "tran 1p $stop" \
        "wrdata @TABLE@ [join $save { }]" ".endc" ".end"
    return [dict create deck [join $lines \n] period $period turn_on [expr {($replays - 1 + 0.2) * $period}]]
}

proc model_deck::early_parameters {root corner vb ron} {
    variable window
    variable windows
    set drive [branch_deck::fixed_run $root $corner model_drive $vb 8 9e-9 {v(gate) v(cas_drive)} {} driver]
    set replay [replay $root $corner $drive]
    set table [spice_run::run [dict get $corner folder] model_replay [dict get $replay deck]]
    set times [waves::column $table time]
    set conductance [lmap low [waves::column $table i(vlow)] high [waves::column $table i(vhigh)] {
        expr {($low - $high) / 0.1}
    }]
    set period [dict get $replay period]
    set turn_on [dict get $replay turn_on]

    # The turn-on is the gate's crossing in the replay, which the 1 ohm source
    # moves by a picosecond or so against the driver run.
    set crossings [waves::crossings $times [waves::column $table v(gate)] [expr {[dict get $corner vdd] / 2.0}] rise]
    set turn_on [branch_figures::nearest $crossings $turn_on]
    return [model_figures::early_resistance $times $conductance $turn_on $window $windows \
        [list [expr {$turn_on + 0.30 * $period}] [expr {$turn_on + 0.45 * $period}]] $ron]
}

# ---------------------------------------------------------------- capacitance
# qsweep's own deck, with the corner's models and cells in front and its
# includes taken from the project's root.
proc model_deck::capacitance {root corner} {
    set path [file join $root benches qsweep.sp]
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set lines [list "* flume-tank capacitance run at [dict get $corner corner]" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]"]
    set included 0
    foreach line [split $text \n] {
        if {[regexp {^\.include\s+\.\./(\S+)} $line -> relative]} {
            set line ".include [file join $root $relative]"
            incr included
        }
        lappend lines $line
    }
    if {$included == 0} {
        error "model_deck: $path includes no netlist of the project"
    }
    return [join $lines \n]
}

# Capacitance per code, and the bank's loss as a conductance from qsweep's Q at SW.
proc model_deck::capacitance_parameters {root corner} {
    set log [spice_run::simulate [dict get $corner folder] model_capacitance [capacitance $root $corner]]
    set figures [model_figures::log_figures $log]
    set parameters [dict create]
    foreach {code farads} [model_figures::switch_capacitance $figures] {
        dict set parameters [format csw%02d_f $code] $farads
    }
    foreach {code siemens} [model_figures::switch_loss $figures] {
        dict set parameters [format gsw%02d_s $code] $siemens
    }
    return $parameters
}

# ---------------------------------------------------------------- low-voltage capacitance
# Capacitance at SW at code 0 against its bias, with qsweep's loads. Below
# about 0.4 V the cascode conducts again and SW also sees the inner node.
proc model_deck::low_voltage {root corner} {
    variable low_biases
    set lines [list "* flume-tank low-voltage capacitance run at [dict get $corner corner]" \
        ".include [dict get $corner header]" ".include [dict get $corner netlist]" \
        ".include [file join $root netlist pa_core.spice]" ".include [file join $root netlist board.spice]"]
    lappend lines \
        "vdd vdd_source 0 {vdd}" "rdd vdd_source vdd 0.1" \
        "vcas vcas_source 0 {vcas}" "rcas vcas_source vcas 1" \
        "vgate gate_source 0 0" "rgate gate_source gate 1" \
        "vcasd casd_source 0 0" "rcasd casd_source cas_drive 5"
    foreach bit {3 2 1 0} {
        lappend lines "vc$bit c${bit}_source 0 0" "rc$bit c${bit}_source code$bit 200"
    }
    lappend lines \
        "xcore gate cas_drive sw vcas code3 code2 code1 code0 vdd 0 pa_core" \
        "vbias bias 0 0" "lbias bias feed {lfeed}" "rbias feed sw {rfeed}" \
        "xpad sw 0 cparasitic c=100f" "xwire sw 0 cparasitic c=30f" \
        "xsense sw vref samp_n hold hold_sw hold_ref vdd 0 zvs_sensor" \
        "vref vref 0 0.01" "vsamp samp_source 0 {vdd}" "rsamp samp_source samp_n 50" \
        "vhold hold_source 0 0" "rhold hold_source hold 50" \
        "iac 0 sw dc 0 ac 1"
    lappend lines ".control" "set num_threads=1" "let w0 = 2*pi*1.4e9" \
        "let yfeed = 1/(@rbias\[resistance\] + j(w0*@lbias\[inductance\]))"
    set index 0
    foreach bias $low_biases {
        lappend lines "alter vbias dc = $bias" "ac lin 1 1.4e9 1.4e9" \
            "let c = imag(1/v(sw) - yfeed)/w0*1e12" "echo \"bias_v_$index = $bias\"" \
            "echo \"csw_pf_bias_$index = \$&c\"" "destroy all"
        incr index
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# The extra capacitance below the knee as an equal-charge band, clow_f and vlow_v.
proc model_deck::low_voltage_parameters {root corner reference} {
    set log [spice_run::simulate [dict get $corner folder] model_low_voltage [low_voltage $root $corner]]
    set figures [model_figures::log_figures $log]
    set biases {}
    set farads {}
    for {set index 0} {[dict exists $figures bias_v_$index]} {incr index} {
        if {![dict exists $figures csw_pf_bias_$index]} {
            error "model_deck: the low-voltage run printed no csw_pf_bias_$index"
        }
        lappend biases [dict get $figures bias_v_$index]
        lappend farads [expr {[dict get $figures csw_pf_bias_$index] * 1e-12}]
    }
    return [model_figures::low_band $biases $farads $reference]
}

# ---------------------------------------------------------------- model in Icarus
# The points bench is compiled once into the folder, and again only when a
# source is newer than the image, and run on a points file.
proc model_deck::compile {root folder} {
    set image [file join $folder model_points.vvp]
    set sources [list [file join $root model flume_tank_model.sv] [file join $root model model_points.sv]]
    if {[file exists $image]} {
        set newest [tcl::mathfunc::max {*}[lmap source $sources {file mtime $source}]]
        if {[file mtime $image] > $newest} {
            return $image
        }
    }
    exec iverilog -g2012 -o $image {*}$sources
    return $image
}

# points: a list of {code duty vpa} or {code duty vpa rload xexcess} rows.
proc model_deck::run_model {root folder name params points} {
    set image [compile $root $folder]
    set points_path [file join $folder $name.points]
    set channel [open $points_path w]
    foreach point $points {
        puts $channel [join $point " "]
    }
    close $channel
    if {[catch {exec vvp -n $image +model_params=$params +points=$points_path 2>@1} output]} {
        error "model_deck: the model stopped on $name: $output"
    }
    set channel [open [file join $folder $name.model.log] w]
    puts $channel $output
    close $channel
    if {[regexp -line {^(FATAL|ERROR|VVP ERROR).*$} $output line]} {
        error "model_deck: the model failed on $name: $line"
    }
    return [model_figures::points $output]
}
