# ------------------------------------------------------------------------------
# pa_stack.tcl  Switch, cascode, coupling and clamp of the PA
# ------------------------------------------------------------------------------
# Current density limits (SG13G2 Process Specification, section 2.15, 11
# years at 105 C): Metal1 0.36 mA up to 0.36 um wide and 1 mA/um above,
# Metal2 to Metal5 2 mA/um, TopMetal1 15 mA/um, TopMetal2 16 mA/um, Via1 to
# Via4 0.4 mA per cut. They are applied here to the rms current. The straps
# carry 40 mA DC and 60 mA rms (120 mA peak).
# A switch strip collects 0.086 mA rms per um of finger. Its bands keep every
# strip point within 3.73 um of a via column of its own net, so the 0.26 um
# Metal1 carries at most 0.32 mA rms (0.21 mA DC), at the top ends of the vss
# strips and the bottom ends of the inner strips.
# Cascode contacts cover 70 % of the finger (diffcov), which takes about 60 fF
# of strip coupling off sw. The 7.55 um of uncovered diffusion at each end
# adds an estimated 5 % to the cascode on-resistance (salicided Activ taken as
# 7 ohm/sq), and its current (0.35 mA rms per strip) enters at the contact
# end. The inner columns cover those ends. The sw strips are 0.5 um wide over
# the 1.9 um from each end to their first column and carry 0.44 mA rms there
# against 0.5 mA. Elsewhere no cascode strip point is more than 6.0 um from a
# column, so 0.28 mA rms.
# Inner leaves the cascode on four bands of Metal3 to Metal5 (at least 4.1 um
# on each level), each with about a quarter of the current, so under 1.2 mA/um
# rms per level, and enters the switch on five (5.1 um, the top one 3.05 um)
# at up to 1.5 mA/um rms. sw leaves on three bands of Metal5 and TopMetal1
# (TopMetal1 4.1 um tall) with up to 21 mA rms each, about 5 mA/um. vss
# leaves on TopMetal1 and TopMetal2 straps of 14.6 um and rails of 14.4 um,
# about 2 mA/um rms on each.
# Gate poly is 7 ohm/sq (Process Specification, section 2.7) and contacted at
# both ends, so a 50 um finger gives Rs*W/(12*L): 224 ohm per switch finger
# (8 ohm for 28) and 65 ohm per cascode finger (1.3 ohm for 52).

load pa_stack
box 0 0 0 0

proc rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

proc place {name x y args} {
    box 0 0 0 0
    magic::gencell {*}$args
    select cell $name
    move to $x $y
    select clear
}

# Via4 to TopVia2 areas above 4 um are cut into blocks 0.3 um apart. Magic's
# resistance extraction joins two metals through one via area at a single
# node, so only blocks let parallel layers share the current of a long strap.
# Lower vias stay whole because the strip taps cross them.
proc via_area {layer x0 y0 x1 y1} {
    set block 4.0
    set gap   0.3
    if {$layer in {via1 via2 via3} || $x1 - $x0 < 0.6 || $y1 - $y0 < 0.6 ||
        ($x1 - $x0 < 1.0 && $y1 - $y0 < 1.0)} {
        rect $layer $x0 $y0 $x1 $y1
        return
    }
    set nx [expr {max(1, int(ceil(($x1 - $x0 + $gap) / ($block + $gap))))}]
    set ny [expr {max(1, int(ceil(($y1 - $y0 + $gap) / ($block + $gap))))}]
    set wx [expr {($x1 - $x0 - $gap * ($nx - 1)) / $nx}]
    set wy [expr {($y1 - $y0 - $gap * ($ny - 1)) / $ny}]
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set bx [expr {$x0 + $i * ($wx + $gap)}]
            set by [expr {$y0 + $j * ($wy + $gap)}]
            rect $layer [expr {round($bx * 200) / 200.0}] [expr {round($by * 200) / 200.0}] \
                [expr {round(($bx + $wx) * 200) / 200.0}] [expr {round(($by + $wy) * 200) / 200.0}]
        }
    }
}

# Metals from..to over one rectangle, vias inset so every cut keeps its endcap
# (TopVia1 needs 0.42 um of TopMetal1 around it). Strip taps pass inset_x 0.
proc stack {from to x0 y0 x1 y1 {inset_x 0.1}} {
    for {set level $from} {$level <= $to} {incr level} {
        rect m$level $x0 $y0 $x1 $y1
    }
    for {set level $from} {$level < $to} {incr level} {
        set inset [expr {$level == 5 ? 0.45 : 0.1}]
        set dx [expr {$level == 5 ? 0.45 : $inset_x}]
        via_area via$level [expr {$x0 + $dx}] [expr {$y0 + $inset}] [expr {$x1 - $dx}] [expr {$y1 - $inset}]
    }
}

proc port_label {name layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    label $name c $layer
    select area label
    port make
    select clear
}

# Via columns over the strips of one net, at x0 + pitch * k for k = first,
# first + 2, ... below count. Metal2 and up may be wider than the 0.3 um strip
# tap (never left of left), which doubles the cuts of Via2 to Via4. Inner
# columns of the cascode are kept short because their Metal2 and up sit beside
# sw strips.
proc band_taps {x0 pitch first count y0 y1 to {width 0.3} {left -1e9}} {
    for {set k $first} {$k < $count} {incr k 2} {
        set x [expr {$x0 + $pitch * $k}]
        set xl [expr {max($x - $width / 2, $left)}]
        stack 1 2 [expr {$x - 0.15}] $y0 [expr {$x + 0.15}] $y1 0
        stack 2 $to [expr {min($xl, $x - 0.15)}] $y0 [expr {$x + $width / 2}] $y1 [expr {$width > 0.3 ? 0.1 : 0}]
    }
}

# TopMetal2 over TopMetal1, joined by TopVia2 blocks (0.5 um border inside
# Magic's cut rule)
proc top2 {x0 y0 x1 y1} {
    rect m7 $x0 $y0 $x1 $y1
    via_area via6 $x0 $y0 $x1 $y1
}

# ---------------------------------------------------------------- floorplan
set yc      43.4
set xs      296.3
set xa      318.17
set xb      342.69
set right   363.5
set ycap    4.5
set yc1     72.5
set cascode_cov 70

set sw_x0   [expr {$xs - 7.14}]
set ca_x0   [expr {$xa - 10.79}]
set cb_x0   [expr {$xb - 10.79}]
set inner_x0 [expr {$xs + 7.7}]
set inner_x1 [expr {$xa - 10.45}]

# ---------------------------------------------------------------- devices
# The cascode is split in two so that every finger is within 12 um of a tap.
place switch  [expr {$xs - 8.11}]  [expr {$yc - 26.05}] sg13g2::sg13_lv_nmos switch \
    w 50 l 0.13 nf 28 guard 1 conn_gates 1 viasrc 0 viadrn 0
place cascode_a [expr {$xa - 11.76}] [expr {$yc - 26.05}] sg13g2::sg13_hv_nmos cascode_a \
    w 50 l 0.45 nf 26 guard 1 conn_gates 1 viasrc 0 viadrn 0 diffcov $cascode_cov
place cascode_b [expr {$xb - 11.76}] [expr {$yc - 26.05}] sg13g2::sg13_hv_nmos cascode_b \
    w 50 l 0.45 nf 26 guard 1 conn_gates 1 viasrc 0 viadrn 0 diffcov $cascode_cov

place coupling 14.3 $yc1 sg13g2::cap_cmim coupling w 30 l 30 nx 11 ny 2
place decouple 0 $ycap sg13g2::cap_cmim decouple w 30 l 30 nx 4 ny 2
place filter 127.2 $ycap sg13g2::cap_cmim filter w 30 l 30 nx 4 ny 2

set clamp_x 275.0
set clamp_y 58.0
place clamp $clamp_x $clamp_y sg13g2::sg13_lv_nmos clamp \
    w 5 l 0.13 nf 8 guard 0 conn_gates 1 viasrc 0 viadrn 0
place bleed 282.75 50.8 sg13g2::rhigh bleed w 0.5 l 13.5 bar 0 guard 0
place divider 263.25 13.5 sg13g2::rppd divider w 0.5 l 12 bar 0 guard 0
place reference 258.25 15.2 sg13g2::rhigh reference w 0.5 l 44.6 bar 0 guard 0

# ---------------------------------------------------------------- switch bands
# vss and inner alternate from the bottom, vss on Metal2 to Metal5 up to the
# strap and inner on Metal2 to Metal4 out to the spine. The end bands are short
# so that a column of each net lies near both strip ends.
set switch_bands {
    vss    -24.8  -21.75
    inner  -21.45 -16.35
    vss    -16.05 -10.95
    inner  -10.65  -5.55
    vss     -5.25  -0.15
    inner    0.15   5.25
    vss      5.55  10.65
    inner   10.95  16.05
    vss     16.35  21.45
    inner   21.75  24.8
}
foreach {net low high} $switch_bands {
    set y0 [expr {$yc + $low}]
    set y1 [expr {$yc + $high}]
    if {$net eq "vss"} {
        band_taps $sw_x0 0.51 0 29 $y0 $y1 3
        stack 2 5 [expr {$xs - 7.3}] $y0 [expr {$xs + 7.3}] $y1
    } else {
        band_taps $sw_x0 0.51 1 29 $y0 $y1 3
        stack 2 3 [expr {$xs - 7.3}] $y0 [expr {$xs + 7.3}] $y1
        stack 3 4 [expr {$xs - 7.3}] $y0 $inner_x1 $y1
    }
}

# ---------------------------------------------------------------- cascode bands
# sw columns (odd strips) rise to Metal5 and TopMetal1, inner columns (even
# strips) to Metal3 to Metal5, so the two never share a level within a row.
# The current of the uncovered diffusion enters each strip at its contact end
# (17.45 um from the centre with diffcov 70). The inner rows therefore sit on
# the contact ends, their columns reach out over the diffusion on Metal1, and
# the sw strips are widened from their ends to the next sw row. The outer
# inner bands stop 0.9 um short of the sw rows on Metal3 and Metal4 and
# 1.64 um short on Metal5, which keeps 8 fF of sidewall off sw.
set cascode_rows {
    inner  -21.5   -16.6   -21.3   -16.7
    sw     -15.7   -13.0   -15.65  -13.05
    inner   -9.6    -4.8    -8.4    -6.0
    sw      -1.35    1.35   -1.3     1.3
    inner    4.8     9.6     6.0     8.4
    sw      13.0    15.7    13.05   15.65
    inner   16.6    21.5    16.7    21.3
}
foreach {net low high column_low column_high} $cascode_rows {
    set y0 [expr {$yc + $column_low}]
    set y1 [expr {$yc + $column_high}]
    if {$net eq "sw"} {
        band_taps $ca_x0 0.83 1 27 $y0 $y1 5 0.85 [expr {$inner_x1 + 0.25}]
        band_taps $cb_x0 0.83 1 27 $y0 $y1 5 0.85
        stack 5 6 [expr {$xa - 10.95}] [expr {$yc + $low}] $right [expr {$yc + $high}]
    } else {
        band_taps $ca_x0 0.83 0 27 $y0 $y1 4
        band_taps $cb_x0 0.83 0 27 $y0 $y1 4
        stack 3 4 [expr {$xa - 10.95}] [expr {$yc + $low}] [expr {$xb + 10.95}] [expr {$yc + $high}]
        set upper_low  [expr {$low  > 15 ? 17.34 : $low}]
        set upper_high [expr {$high < -15 ? -17.34 : $high}]
        stack 4 5 [expr {$inner_x0 + 0.2}] [expr {$yc + $upper_low}] [expr {$xb + 10.95}] [expr {$yc + $upper_high}]
    }
}

# TopMetal1 of the sw bands widened into the gaps towards the inner rows
foreach {low high} {-15.7 -11.6  -2.05 2.05  11.6 15.7} {
    rect m6 [expr {$xa - 10.95}] [expr {$yc + $low}] $right [expr {$yc + $high}]
}

# Wide Metal1 on the sw strip ends
foreach x0 [list $ca_x0 $cb_x0] {
    for {set k 1} {$k < 27} {incr k 2} {
        set x [expr {$x0 + 0.83 * $k}]
        rect m1 [expr {$x - 0.25}] [expr {$yc - 17.45}] [expr {$x + 0.25}] [expr {$yc - 15.55}]
        rect m1 [expr {$x - 0.25}] [expr {$yc + 15.55}] [expr {$x + 0.25}] [expr {$yc + 17.45}]
    }
}

# Inner spine beside the switch
stack 3 4 $inner_x0 [expr {$yc - 18.5}] $inner_x1 [expr {$yc + 24.8}]
stack 4 5 [expr {$inner_x0 + 0.2}] [expr {$yc - 18.5}] [expr {$xa - 11.2}] [expr {$yc + 21.5}]

# ---------------------------------------------------------------- vss
# Rail under the row, strap over the switch, both doubled on TopMetal2, and
# ring taps through Metal1 below each ring.
foreach {center half} [list $xs 7.73 $xa 11.38 $xb 11.38] {
    set x0 [expr {$center - $half}]
    set x1 [expr {$center + $half}]
    rect m1 [expr {$x0 - 0.5}] [expr {$yc - 27.0}] [expr {$x0 + 0.16}] [expr {$yc - 25.51}]
    rect m1 [expr {$x1 - 0.16}] [expr {$yc - 27.0}] [expr {$x1 + 0.5}] [expr {$yc - 25.51}]
    stack 1 3 $x0 [expr {$yc - 27.0}] $x1 [expr {$yc - 25.9}]
}
rect m5 0 2.5 $right [expr {$ycap + 0.3}]
stack 3 5 288.5 2.5 $right [expr {$yc - 25.9}]
stack 5 6 288.5 2.5 $right [expr {$yc - 26.5}]
stack 3 6 289.0 0.3 $right 2.6
stack 5 6 [expr {$xs - 7.3}] 2.5 [expr {$xs + 7.3}] [expr {$yc + 21.2}]
top2 288.5 2.5 $right [expr {$yc - 26.5}]
top2 [expr {$xs - 7.3}] 2.5 [expr {$xs + 7.3}] [expr {$yc + 21.2}]

# ---------------------------------------------------------------- sw
stack 5 6 [expr {$right - 8}] [expr {$yc - 24.8}] $right [expr {$yc + 18.5}]

# ---------------------------------------------------------------- gate
set gate_x0 287.0
set gate_x1 288.0
rect m2 $gate_x0 0.5 $gate_x1 [expr {$yc + 25.365}]
rect m2 $gate_x0 [expr {$yc + 25.075}] [expr {$xs + 7.14}] [expr {$yc + 25.365}]
rect m2 $gate_x0 [expr {$yc - 25.365}] [expr {$xs + 7.14}] [expr {$yc - 25.075}]
rect via2 [expr {$gate_x0 + 0.1}] 0.6 [expr {$gate_x1 - 0.1}] 2.1
rect m3 0 0.5 $gate_x1 2.2

# ---------------------------------------------------------------- casg
# Cascode gate buses joined beside the switch under the spine, then stacked
# up to the coupling array's lower tabs over each cascode half and over the
# clamp. TopMetal2 over the array joins every top plate to the stack.
set casg_x [expr {$xs + 9.0}]
rect m2 [expr {$xs + 7.55}] [expr {$yc - 25.365}] [expr {$xa - 11.22}] [expr {$yc + 25.365}]
rect m2 $casg_x [expr {$yc - 25.365}] [expr {$xb + 10.9}] [expr {$yc - 25.075}]
rect m2 $casg_x [expr {$yc + 25.075}] [expr {$xb + 10.9}] [expr {$yc + 25.365}]
rect m2 [expr {$xa - 11.0}] [expr {$yc + 25.075}] [expr {$xb + 11.0}] [expr {$yc1 - 0.9}]
stack 2 6 [expr {$xa - 11.0}] [expr {$yc1 - 3.6}] [expr {$xb + 11.0}] [expr {$yc1 - 0.9}]
stack 3 6 279.0 [expr {$yc1 - 3.6}] 285.3 [expr {$yc1 - 0.9}]
foreach column {8 9 10} {
    set x [expr {14.3 + 15.6 + 31.8 * $column}]
    rect m6 [expr {$x - 0.82}] [expr {$yc1 - 1.5}] [expr {$x + 0.82}] [expr {$yc1 + 0.5}]
}
# TopMetal2 is drawn as two 26 um stripes, under the 30 um slit width and
# 5 um apart, joined through the lower row of top plates.
rect m7 14.3 [expr {$yc1 - 3.6}] $right [expr {$yc1 + 22.4}]
rect m7 14.3 [expr {$yc1 + 27.4}] $right [expr {$yc1 + 53.4}]
via_area via6 [expr {$xa - 11.0}] [expr {$yc1 - 3.6}] [expr {$xb + 11.0}] [expr {$yc1 - 0.9}]
for {set column 0} {$column < 11} {incr column} {
    set x [expr {14.3 + 15.6 + 31.8 * $column}]
    via_area via6 [expr {$x - 14.0}] [expr {$yc1 + 2.0}] [expr {$x + 14.0}] [expr {$yc1 + 22.4}]
    via_area via6 [expr {$x - 14.0}] [expr {$yc1 + 27.4}] [expr {$x + 14.0}] [expr {$yc1 + 30.0}]
    via_area via6 [expr {$x - 14.0}] [expr {$yc1 + 33.8}] [expr {$x + 14.0}] [expr {$yc1 + 53.4}]
}

# ---------------------------------------------------------------- capacitor joins
# Tops of the coupling array on a TopMetal1 bar, bottoms on Metal5 out to the
# driver side and on Metal4 under the array (three stripes, slit rule). The generator joins rows,
# not columns.
set top [expr {$yc1 + 63.6}]
rect m5 0 [expr {$top - 0.3}] 363.5 [expr {$top + 1.7}]
rect m6 14.3 [expr {$top + 0.9}] 363.5 [expr {$top + 2.7}]
for {set column 0} {$column < 11} {incr column} {
    set x [expr {14.3 + 15.6 + 31.8 * $column}]
    rect m6 [expr {$x - 0.82}] [expr {$top - 1.2}] [expr {$x + 0.82}] [expr {$top + 1.0}]
}
foreach {low high} {-0.2 29.0  29.6 59.1  59.7 65.3} {
    rect m4 0 [expr {$yc1 + $low}] 363.5 [expr {$yc1 + $high}]
}
via_area via4 0.1 [expr {$top - 0.2}] 363.4 [expr {$top + 1.6}]
for {set column 0} {$column < 11} {incr column} {
    set x [expr {14.3 + 15.6 + 31.8 * $column}]
    via_area via4 [expr {$x - 13.0}] [expr {$yc1 + 2.5}] [expr {$x + 13.0}] [expr {$yc1 + 28.5}]
    via_area via4 [expr {$x - 13.0}] [expr {$yc1 + 34.5}] [expr {$x + 13.0}] [expr {$yc1 + 58.6}]
}

# Decoupling tops (vcas) below the arrays, filter tops (vref) above them.
rect m6 0 0.8 268.0 2.5
for {set column 0} {$column < 4} {incr column} {
    set x [expr {15.6 + 31.8 * $column}]
    rect m6 [expr {$x - 0.82}] 2.0 [expr {$x + 0.82}] [expr {$ycap + 0.5}]
    set x [expr {127.2 + 15.6 + 31.8 * $column}]
    rect m6 [expr {$x - 0.82}] [expr {$ycap + 62.6}] [expr {$x + 0.82}] [expr {$ycap + 64.5}]
}
rect m6 141.9 [expr {$ycap + 64.2}] 262.0 [expr {$ycap + 66.0}]

# ---------------------------------------------------------------- bias
# vref comes down from the filter bar beside the arrays.
stack 2 6 256.5 [expr {$ycap + 62.9}] 262.0 [expr {$ycap + 66.0}]
rect m2 260.7 26.0 261.3 [expr {$ycap + 63.0}]
rect m2 258.2 [expr {15.2 + 45.05}] 261.3 [expr {15.2 + 45.47}]
rect m2 260.7 26.0 263.8 26.4
set gate_y [expr {$clamp_y + 5.445}]
rect m2 260.7 $gate_y [expr {$clamp_x + 4.23}] [expr {$clamp_y + 5.735}]
rect m2 [expr {$clamp_x - 1.3}] [expr {$clamp_y + 0.005}] [expr {$clamp_x - 0.8}] [expr {$clamp_y + 5.735}]
rect m2 [expr {$clamp_x - 1.3}] [expr {$clamp_y + 0.005}] [expr {$clamp_x + 4.23}] [expr {$clamp_y + 0.295}]

# Clamp drain (vcas) on the lower band, source (casg) on the upper one.
band_taps [expr {$clamp_x + 0.15}] 0.51 0 9 [expr {$clamp_y + 0.6}] [expr {$clamp_y + 2.6}] 2
band_taps [expr {$clamp_x + 0.15}] 0.51 1 9 [expr {$clamp_y + 3.1}] [expr {$clamp_y + 5.1}] 2
rect m2 [expr {$clamp_x}] [expr {$clamp_y + 0.6}] 280.5 [expr {$clamp_y + 2.6}]
rect m2 [expr {$clamp_x}] [expr {$clamp_y + 3.1}] 280.5 [expr {$clamp_y + 5.1}]
rect via2 279.4 [expr {$clamp_y + 0.7}] 280.4 [expr {$clamp_y + 2.5}]
rect via2 279.4 [expr {$clamp_y + 3.2}] 280.4 [expr {$clamp_y + 5.0}]
rect m3 279.3 [expr {$clamp_y + 3.1}] 280.5 [expr {$yc1 - 0.9}]
rect m3 279.3 6.6 280.5 [expr {$clamp_y + 2.6}]

# Bleed resistor from casg down to the vss bar.
rect m2 282.8 [expr {50.8 + 13.9}] 283.2 [expr {$yc1 - 2.5}]
rect m3 282.6 [expr {$yc1 - 3.6}] 283.4 [expr {$yc1 - 0.9}]
rect m2 282.6 [expr {$yc1 - 3.6}] 283.4 [expr {$yc1 - 2.5}]
rect via2 282.7 [expr {$yc1 - 3.5}] 283.3 [expr {$yc1 - 2.6}]
rect m2 282.8 3.0 283.2 51.2
stack 2 5 282.5 3.0 283.5 4.5

# Reference resistor foot to the vss bar.
rect m2 258.3 3.0 258.7 15.6
stack 2 5 257.9 3.0 259.1 4.5

# vcas rises from the decoupling bar, feeds the divider foot and clamp drain.
rect m6 264.5 0.8 268.0 8.6
stack 2 6 264.5 6.0 268.0 8.6
rect m3 263.0 6.6 280.5 8.0
rect m2 263.3 6.6 263.7 13.9
rect m2 263.0 6.6 264.0 8.0
rect via2 263.1 6.7 263.9 7.9

# ---------------------------------------------------------------- ports
port_label gate      m3 0 0.5 0.5 2.2
port_label cas_drive m5 0 [expr {$top - 0.3}] 0.5 [expr {$top + 1.7}]
port_label vcas      m6 0 0.8 0.5 2.5
port_label sw        m6 [expr {$right - 0.5}] [expr {$yc - 24.8}] $right [expr {$yc + 18.5}]
port_label vss       m6 [expr {$right - 0.5}] 2.5 $right [expr {$yc - 26.5}]

save pa_stack
writeall force
quit -noprompt
