# ------------------------------------------------------------------------------
# q_bank.tcl  Binary cap_cmim bank with stacked hv switches
# ------------------------------------------------------------------------------
load q_bank
snap internal

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    select area label
    port make
    select clear
}

# one generated cell, kept only as a definition for place
proc generate {device args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device probe {*}$args
    set cell [instance list celldef probe]
    select cell probe
    delete
    return $cell
}

proc place {cell x y} {
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $cell child ll
    select clear
}

# via stack from Metal3 up to TopMetal1, centred on x y
proc stack {x y} {
    rect m3   [expr {$x - 0.3}]  [expr {$y - 0.3}]  [expr {$x + 0.3}]  [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m4   [expr {$x - 0.3}]  [expr {$y - 0.3}]  [expr {$x + 0.3}]  [expr {$y + 0.3}]
    rect via4 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect m5   [expr {$x - 0.5}]  [expr {$y - 0.5}]  [expr {$x + 0.5}]  [expr {$y + 0.5}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# Metal1 head of a resistor up to Metal2
proc head {x y} {
    rect m1   [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m2   [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The switch groups sit in one row under the array, one group per unit. Their
# rhigh biases and the driver buses are below the row, and the TopMetal1 buses
# of the top plates are above it.
set groups    15
set group_x0  14.0
set pitch     11.81      ;# guard rings of neighbouring groups coincide
set group_y   79.0
set strip     0.83       ;# finger pitch of the generated switch
set bus_y0    2.0
set bus_step  1.2
set top_bus_y 139.0
set top_bus_step 6.0     ;# 4 um between the buses to cut bit-to-bit coupling
set unit      18.0       ;# 14 um plate and a 4 um gap for the sw exit
set array_y   161.0
set spine_w   {1.0 5.0}
set spine_e   {187.5 191.5}

set last_x  [expr {$group_x0 + ($groups - 1) * $pitch}]
set array_x [expr {($group_x0 + $last_x) / 2.0 - 3 * $unit + 2.0}]

# core map, top row first (S is the spare dummy)
set map {
    {3 1 2 3}
    {2 3 3 0}
    {S 3 3 2}
    {3 2 1 3}
}
set order {3 3 3 3 3 3 3 3 1 1 0 2 2 2 2}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# One finger width serves both switches: 2 x 108.2 um against 216 um and
# 11 x 108.2 um against 1190 um.
set switch_cell [generate sg13_hv_nmos w 108.2 l 0.45 nf 13 conn_gates 1 guard 1 viagate 0 viadrn 0 viasrc 0]
set rtop_cell   [generate rhigh w 0.5 l 8.5 bar 0 guard 0 vias 0]
set rmid_cell   [generate rhigh w 0.5 l 3 bar 0 guard 0 vias 0]
set cap_cell    [generate cap_cmim w 12.8 l 12.8]

# ------------------------------------------------------------------------------
# Switch groups
# ------------------------------------------------------------------------------
set rtop_y [expr {$group_y - 55.15 - 1.5}]
for {set g 0} {$g < $groups} {incr g} {
    set bit [lindex $order $g]
    set cx  [expr {$group_x0 + $g * $pitch}]
    # the generator's fixed box stops 0.46 um inside the pwell
    place $switch_cell [expr {$cx - 5.905}] [expr {$group_y - 54.69}]

    # strips: mid, top, mid, then vss and mid alternating
    set x_top  [expr {$cx - 5.395 + $strip}]
    set x_rmid [expr {$cx - 5.395 + 4 * $strip}]

    # Only the top strip keeps Metal2 over its full length, for its series
    # resistance. Metal2 on the other strips would face it and add off-state
    # capacitance, so they reach their bars through short via1 patches.
    rect via1 [expr {$x_top - 0.1}] [expr {$group_y - 53.8}] [expr {$x_top + 0.1}] [expr {$group_y + 53.8}]
    rect m2   [expr {$x_top - 0.1}] [expr {$group_y - 53.9}] [expr {$x_top + 0.1}] [expr {$group_y + 53.9}]

    # rhigh biases under the group
    place $rtop_cell [expr {$x_top - 0.25}]  [expr {$rtop_y - 9.36}]
    place $rmid_cell [expr {$x_rmid - 0.25}] [expr {$rtop_y - 3.86}]
    set head_y [expr {$rtop_y - 0.15}]
    set y_end  [expr {$group_y - 53.9}]
    foreach x [list $x_top $x_rmid] {
        head $x $head_y
        rect via2 [expr {$x - 0.13}] [expr {$head_y - 0.13}] [expr {$x + 0.13}] [expr {$head_y + 0.13}]
        rect m3   [expr {$x - 0.25}] [expr {$head_y - 0.25}] [expr {$x + 0.25}] [expr {$head_y + 0.25}]
        rect via2 [expr {$x - 0.1}] $y_end [expr {$x + 0.1}] [expr {$y_end + 0.6}]
        rect m3   [expr {$x - 0.15}] $head_y [expr {$x + 0.15}] [expr {$y_end + 0.6}]
    }

    rect via1 [expr {$x_rmid - 0.1}] $y_end [expr {$x_rmid + 0.1}] [expr {$y_end + 0.8}]

    # bias and gate down to the driver buses
    set bias_y [expr {$bus_y0 + $bit * $bus_step}]
    set gate_y [expr {$bus_y0 + (4 + $bit) * $bus_step}]
    foreach {x y_head} [list $x_top [expr {$rtop_y - 9.36 + 0.15}] \
                             $x_rmid [expr {$rtop_y - 3.86 + 0.15}]] {
        head $x $y_head
        rect m2   [expr {$x - 0.15}] $bias_y [expr {$x + 0.15}] $y_head
        rect via2 [expr {$x - 0.13}] [expr {$bias_y + 0.15}] [expr {$x + 0.13}] [expr {$bias_y + 0.45}]
    }
    # the Metal2 stops 0.1 um short of the strips, so the via needs its end cap upward
    rect m1   [expr {$cx - 0.15}] [expr {$group_y - 54.43}] [expr {$cx + 0.15}] [expr {$group_y - 54.21}]
    rect via1 [expr {$cx - 0.1}]  [expr {$group_y - 54.42}] [expr {$cx + 0.1}]  [expr {$group_y - 54.22}]
    rect m2   [expr {$cx - 0.1}]  $gate_y                    [expr {$cx + 0.1}]  [expr {$group_y - 54.17}]
    rect via2 [expr {$cx - 0.13}] [expr {$gate_y + 0.15}]   [expr {$cx + 0.13}] [expr {$gate_y + 0.45}]

    # strip vias under the vss and mid bars, guard ring tied to vss
    for {set b 0} {$b < 10} {incr b} {
        set y1 [expr {$group_y - 50.0 + 10 * $b}]
        for {set s [expr {$b % 2 ? 0 : 3}]} {$s < 14} {incr s 2} {
            set x [expr {$cx - 5.395 + $s * $strip}]
            rect via2 [expr {$x - 0.1}] [expr {$y1 + 0.2}] [expr {$x + 0.1}] [expr {$y1 + 3.8}]
            rect via1 [expr {$x - 0.1}] [expr {$y1 + 0.2}] [expr {$x + 0.1}] [expr {$y1 + 3.8}]
        }
        if {$b % 2 == 0} {
            rect m1 [expr {$cx + 5.3}] [expr {$y1 + 1.0}] [expr {$cx + 5.9}] [expr {$y1 + 3.0}]
        }
    }

    # top strip up through via arrays in the last gap, then a Metal4 and
    # Metal5 riser to the TopMetal1 bus of its bit
    set x1     [expr {$x_top - 0.65}]
    set x2     [expr {$x_top + 1.35}]
    set ya     [expr {$group_y + 44.35}]
    set yb     [expr {$group_y + 51.5}]
    set y_top  [expr {$top_bus_y - 3.2}]
    set y_bus  [expr {$top_bus_y + $top_bus_step * $bit}]
    rect via2 [expr {$x_top - 0.1}] [expr {$ya + 0.15}] [expr {$x_top + 0.1}] [expr {$yb - 0.15}]
    rect m3   [expr {$x_top - 0.4}] $ya [expr {$x_top + 0.9}] $yb
    foreach via {via3 via4 via5} {
        rect $via [expr {$x_top - 0.3}] [expr {$ya + 0.1}] [expr {$x_top + 0.8}] [expr {$yb - 0.1}]
    }
    foreach layer {m4 m5} {
        rect $layer [expr {$x_top - 0.4}] $ya [expr {$x_top + 0.9}] $yb
        rect $layer $x1 [expr {$yb - 2.5}] $x2 [expr {$y_bus + 1.4}]
    }
    rect m6   $x1 [expr {$ya - 0.4}] $x2 $y_top
    rect m6   $x1 [expr {$y_bus - 1.4}] $x2 [expr {$y_bus + 1.4}]

    # the riser's arrays start clear of the tap's, whose cuts sit on another grid
    rect via4 [expr {$x1 + 0.2}]  [expr {$yb + 0.25}]  [expr {$x2 - 0.2}]  [expr {$y_bus + 1.2}]
    rect via5 [expr {$x1 + 0.35}] [expr {$yb + 0.25}]  [expr {$x2 - 0.35}] [expr {$y_top - 0.35}]
    rect via5 [expr {$x1 + 0.35}] [expr {$y_bus - 1.05}] [expr {$x2 - 0.35}] [expr {$y_bus + 1.05}]
    lappend reach($bit) [expr {$x1 + 1.0}] [expr {$x2 - 1.0}]
}

# vss and mid bars
set group_w0 [expr {$group_x0 - 5.905}]
for {set b 0} {$b < 10} {incr b} {
    set y1 [expr {$group_y - 50.0 + 10 * $b}]
    if {$b % 2 == 0} {
        rect m3 [lindex $spine_w 0] $y1 [lindex $spine_e 1] [expr {$y1 + 4.0}]
        continue
    }
    set first 0
    for {set g 1} {$g <= $groups} {incr g} {
        if {$g < $groups && [lindex $order $g] == [lindex $order $first]} continue
        set x1 [expr {$group_w0 + $first * $pitch + 0.4}]
        set x2 [expr {$group_w0 + $g * $pitch - 0.4}]
        rect m3 $x1 $y1 $x2 [expr {$y1 + 4.0}]
        set first $g
    }
}

# ------------------------------------------------------------------------------
# Driver buses and ports
# ------------------------------------------------------------------------------
set names {bank_bias0 bank_bias1 bank_bias2 bank_bias3 bank_gate0 bank_gate1 bank_gate2 bank_gate3}
for {set j 0} {$j < 8} {incr j} {
    set y [expr {$bus_y0 + $j * $bus_step}]
    set x [expr {1.2 + 0.8 * $j}]
    rect m3   1.0 $y [expr {$last_x + 1.0}] [expr {$y + 0.6}]
    rect via2 [expr {$x + 0.02}] [expr {$y + 0.15}] [expr {$x + 0.28}] [expr {$y + 0.45}]
    rect m2   $x 0.0 [expr {$x + 0.3}] [expr {$y + 0.6}]
    pin [lindex $names $j] m2 $x 0.0 [expr {$x + 0.3}] 0.5
}


# ------------------------------------------------------------------------------
# Capacitor array
# ------------------------------------------------------------------------------
proc unit_xy {c r} {
    global array_x array_y unit
    return [list [expr {$array_x + $c * $unit}] [expr {$array_y + $r * $unit}]]
}

proc kind {c r} {
    global map
    if {$c == 0 || $r == 0 || $c == 5 || $r == 5} { return D }
    return [lindex $map [expr {4 - $r}] [expr {$c - 1}]]
}

proc dummy {k} { expr {$k eq "D" || $k eq "S"} }

# tab of width w across the gap east or north of a unit
proc tab {layer c r dir w} {
    lassign [unit_xy $c $r] x y
    set h [expr {$w / 2.0}]
    if {$dir eq "e"} {
        rect $layer [expr {$x + 13.0}] [expr {$y + 7.0 - $h}] [expr {$x + 19.0}] [expr {$y + 7.0 + $h}]
    } else {
        rect $layer [expr {$x + 7.0 - $h}] [expr {$y + 13.0}] [expr {$x + 7.0 + $h}] [expr {$y + 19.0}]
    }
}

for {set c 0} {$c < 6} {incr c} {
    for {set r 0} {$r < 6} {incr r} {
        lassign [unit_xy $c $r] x y
        place $cap_cell $x $y
    }
}

# bottom plates on sw over the core, both plates on vss around the ring
for {set c 0} {$c < 6} {incr c} {
    for {set r 0} {$r < 6} {incr r} {
        set k [kind $c $r]
        if {$c < 5} {
            set n [kind [expr {$c + 1}] $r]
            set ring [expr {$k eq "D" && $n eq "D"}]
            set core [expr {![dummy $k] && ![dummy $n]}]
            if {$core} { tab m5 $c $r e 2.0 }
            if {$ring && !($r == 5 && $c == 2)} { tab m5 $c $r e 4.0 }
            if {$ring} { tab m6 $c $r e 2.0 }
        }
        if {$r < 5} {
            set n [kind $c [expr {$r + 1}]]
            set ring [expr {$k eq "D" && $n eq "D"}]
            set core [expr {![dummy $k] && ![dummy $n]}]
            if {$core} { tab m5 $c $r n 2.0 }
            if {$ring} { tab m5 $c $r n 4.0 }
            if {$ring} { tab m6 $c $r n 2.0 }
        }
    }
}

# spare dummy joined to the ring
tab m5 0 2 e 4.0
tab m6 0 2 e 2.0

# sw exit between the middle dummies of the top row, on Metal3 to TopMetal2
lassign [unit_xy 2 4] x y
set top_y  [expr {$array_y + 6 * $unit}]
set exit_y [expr {$top_y + 4.0}]
rect m5   [expr {$x + 15.0}]  [expr {$y + 6.0}]  [expr {$x + 17.0}]  $exit_y
rect m7   [expr {$x + 15.0}]  [expr {$y + 1.0}]  [expr {$x + 17.0}]  $exit_y
foreach {y1 y2} [list [expr {$y + 6.0}] [expr {$y + 13.0}] $top_y $exit_y] {
    rect m6   [expr {$x + 14.84}] $y1                  [expr {$x + 17.16}] $y2
    rect via5 [expr {$x + 15.16}] [expr {$y1 + 0.32}]  [expr {$x + 16.84}] [expr {$y2 - 0.32}]
    rect via6 [expr {$x + 15.05}] [expr {$y1 + 0.05}]  [expr {$x + 16.95}] [expr {$y2 - 0.05}]
}
pin sw m7 [expr {$x + 15.0}] [expr {$exit_y - 0.5}] [expr {$x + 17.0}] $exit_y

# top plates, one TopVia2 a unit onto TopMetal2 tracks down to the buses
for {set c 1} {$c < 5} {incr c} {
    set tracks {}
    for {set r 4} {$r > 0} {incr r -1} {
        set k [kind $c $r]
        if {[dummy $k]} continue
        if {[lsearch $tracks $k] < 0} { lappend tracks $k }
        lassign [unit_xy $c $r] x y
        set xt [expr {$x + 2.0 + 5.0 * [lsearch $tracks $k]}]
        rect via6 [expr {$xt - 0.95}] [expr {$y + 6.05}] [expr {$xt + 0.95}] [expr {$y + 7.95}]
    }
    lassign [unit_xy $c 4] x y
    foreach k $tracks {
        set xt [expr {$x + 2.0 + 5.0 * [lsearch $tracks $k]}]
        set yb [expr {$top_bus_y + $top_bus_step * $k}]
        lappend reach($k) $xt
        rect m7   [expr {$xt - 1.0}]  [expr {$yb - 1.0}]  [expr {$xt + 1.0}]  [expr {$y + 13.2}]
        rect via6 [expr {$xt - 0.95}] [expr {$yb - 0.95}] [expr {$xt + 0.95}] [expr {$yb + 0.95}]
    }
}

# TopMetal1 buses, each only as long as its bit needs
for {set bit 0} {$bit < 4} {incr bit} {
    set y  [expr {$top_bus_y + $top_bus_step * $bit}]
    set xs [lsort -real $reach($bit)]
    rect m6 [expr {[lindex $xs 0] - 1.0}] [expr {$y - 1.0}] [expr {[lindex $xs end] + 1.0}] [expr {$y + 1.0}]
}

# ------------------------------------------------------------------------------
# vss spines
# ------------------------------------------------------------------------------
# Each spine joins the vss bars on Metal3 to the dummy ring on Metal5 and
# TopMetal1.
set ring_y [lindex [unit_xy 0 2] 1]
foreach spine [list $spine_w $spine_e] side {w e} {
    lassign $spine x1 x2
    set y1 [expr {$group_y - 50.0}]
    set y2 [expr {$ring_y + $unit + 14.0}]
    rect m4   $x1 $y1 $x2 $y2
    rect m5   $x1 $y1 $x2 $y2
    rect via3 [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$group_y + 43.5}]
    rect via4 [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
    rect m6   $x1 $ring_y $x2 $y2
    rect via5 [expr {$x1 + 0.5}] [expr {$ring_y + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
    foreach r {2 3} {
        lassign [unit_xy [expr {$side eq "w" ? 0 : 5}] $r] x y
        if {$side eq "w"} {
            rect m5 $x2 [expr {$y + 5.0}] [expr {$x + 1.0}] [expr {$y + 9.0}]
            rect m6 $x2 [expr {$y + 6.0}] [expr {$x + 1.0}] [expr {$y + 8.0}]
        } else {
            rect m5 [expr {$x + 13.0}] [expr {$y + 5.0}] $x1 [expr {$y + 9.0}]
            rect m6 [expr {$x + 13.0}] [expr {$y + 6.0}] $x1 [expr {$y + 8.0}]
        }
    }
}

# Both spines go down on TopMetal1 and TopMetal2 to a bus under the driver
# rows, so that every vss bar is fed from both ends.
set vss_y1 4.0
set vss_y2 20.0
set spine_top [expr {$ring_y + $unit + 14.0}]
foreach {x1 x2} [list [lindex $spine_w 0] 6.5 185.5 [lindex $spine_e 1]] {
    rect m6 $x1 $vss_y1 $x2 $spine_top
    rect m7 $x1 $vss_y1 $x2 $spine_top
    rect via6 [expr {$x1 + 0.1}] [expr {$vss_y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$spine_top - 0.1}]
}
foreach spine [list $spine_w $spine_e] {
    lassign $spine x1 x2
    rect via5 [expr {$x1 + 0.5}] [expr {$group_y - 49.5}] [expr {$x2 - 0.5}] [expr {$spine_top - 0.5}]
}
set x_end [lindex $spine_e 1]
rect m6 [lindex $spine_w 0] $vss_y1 $x_end $vss_y2
rect m7 [lindex $spine_w 0] $vss_y1 $x_end $vss_y2
set x_mid [expr {($x_end + [lindex $spine_w 0]) / 2.0}]
pin vss m7 [expr {$x_mid - 1.0}] $vss_y1 [expr {$x_mid + 1.0}] [expr {$vss_y1 + 2.0}]

# ------------------------------------------------------------------------------
# Save
# ------------------------------------------------------------------------------
select top cell
writeall force
quit -noprompt
