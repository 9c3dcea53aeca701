# cim_core layout

# Run by magic in batch from the project root (make core). Devices come from
# the kit's Magic generators and keep their own Metal1. Metal2 runs vertical
# stubs, Metal3 horizontal tracks in the channels between device rows, and
# Metal4 links tracks. Coordinates are in um.

set out [expr {[info exists env(CORE_GDS)] ? $env(CORE_GDS) : "build/core/cim_core.gds"}]
load cim_core -silent
snap internal

# Drawing helpers
proc um {value} {
    return [format %.3fum $value]
}

set DRY 0
proc rect {layer x1 y1 x2 y2} {
    global DRY
    if {$DRY} return
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.15}] [expr {$x + 0.13}] [expr {$y + 0.15}]
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect v1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect v2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc via3 {x y} {
    rect m3 [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.15}] [expr {$x + 0.1}] [expr {$y + 0.15}]
    rect v3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal1 to Metal4 at one point, with pads large enough for the area rules
proc stack {x y} {
    foreach layer {m1 m2 m3} {
        rect $layer [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect m4 [expr {$x - 0.1}] [expr {$y - 0.2}] [expr {$x + 0.1}] [expr {$y + 0.2}]
    foreach cut {v1 v2 v3} {
        rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    }
}

proc wire2 {x y1 y2} {
    rect m2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

proc wire4 {x y1 y2} {
    rect m4 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

# Tracks collect their via points and are drawn at the end
set tracks [dict create]
proc track_point {name y x} {
    global tracks
    dict lappend tracks $name [list $y $x]
}

proc draw_tracks {} {
    global tracks
    dict for {name points} $tracks {
        set y [lindex $points 0 0]
        set xs [lsort -real [lmap point $points {lindex $point 1}]]
        set x1 [expr {[lindex $xs 0] - 0.15}]
        set x2 [expr {[lindex $xs end] + 0.15}]
        # Metal3 area rule needs 0.72 um of a 0.2 um track
        if {$x2 - $x1 < 0.8} {
            set middle [expr {($x1 + $x2) / 2.0}]
            set x1 [expr {$middle - 0.4}]
            set x2 [expr {$middle + 0.4}]
        }
        rect m3 $x1 [expr {$y - 0.1}] $x2 [expr {$y + 0.1}]
    }
}

# Terminal to track: via1 on the terminal, Metal2 stub, via2 on the track
proc hook {x y track ytrack} {
    via1 $x $y
    wire2 $x $y $ytrack
    via2 $x $ytrack
    track_point $track $ytrack $x
}

# Metal3 track to a Metal4 link
proc link {x ytrack track} {
    via3 $x $ytrack
    track_point $track $ytrack $x
}

# Port labels go on last, once every track is drawn under them
set LABELS {}
proc port_label {name layer x y} {
    global LABELS
    lappend LABELS [list $name $layer $x $y]
}

proc draw_labels {} {
    global LABELS
    foreach item $LABELS {
        lassign $item name layer x y
        box [um $x] [um $y] [um $x] [um $y]
        label $name c $layer
        port make
    }
}

# Substrate tie strip: p+ diffusion, contacts and Metal1
proc tie_strip {x1 x2 y} {
    rect psd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect psc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y - 0.08}] [expr {$x2 - 0.02}] [expr {$y + 0.08}]
}

# Devices: one generated cell for each size, placed by its centre
proc make_device {type args} {
    box 0um 0um 0um 0um
    magic::gencell sg13g2::$type scratch guard 0 viasrc 0 viadrn 0 viagate 0 doports 0 {*}$args
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    return $cell
}

proc place {cell x y {orient ""}} {
    global DRY
    if {$DRY} return
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}

# Unit 0.6/10 is turned upright, with its gate length along y, its pads at
# the top and bottom and its gate contact strips on both sides
set UNIT [make_device sg13_lv_nmos w 0.6 l 10 nf 1]
set CASCODE_TOP [make_device sg13_lv_nmos w 10 l 1 nf 2]
set CASCODE_BOTTOM [make_device sg13_lv_nmos w 2 l 1 nf 2]
set SWITCH [make_device sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 0]
set SWITCH_WIDE [make_device sg13_lv_nmos w 1 l 0.13 nf 1 topc 0]

# Branch band: rows from the bottom
set PITCH 6.6
set Y_TIE_LOW 0.4
set Y_X 1.2
set Y_Q 1.7
set Y_SWITCH 3.0
set C1 {4.4 4.92 5.44 5.96 6.48 7.0 7.52 8.04}
set Y_BOTTOM 9.8
set Y_TOP 16.24
set Y_UNIT 16.27
set C2 {22.3 22.82 23.34 23.86}
set Y_TIE_HIGH 24.5

proc c1 {k} { global C1; return [lindex $C1 $k] }
proc c2 {k} { global C2; return [lindex $C2 $k] }

# Composite cascode: two fingers of 10/1 over two fingers of 2/1 that share
# the gate strip between them, with the middle node on the outer strips
proc cascode_stack {x} {
    global CASCODE_TOP CASCODE_BOTTOM Y_TOP Y_BOTTOM
    place $CASCODE_BOTTOM $x $Y_BOTTOM
    place $CASCODE_TOP $x $Y_TOP
    foreach y [list [expr {$Y_TOP + 5.22}] [expr {$Y_TOP - 5.22}] [expr {$Y_BOTTOM - 1.22}]] {
        rect m1 [expr {$x - 1.17}] [expr {$y - 0.08}] [expr {$x + 1.17}] [expr {$y + 0.08}]
    }
}

# Supply link of one slice: both tie strips and every ground track
proc ground_link {x} {
    global Y_TIE_LOW Y_TIE_HIGH
    stack $x $Y_TIE_LOW
    stack $x $Y_TIE_HIGH
    wire4 $x $Y_TIE_LOW $Y_TIE_HIGH
    link $x [c1 0] b.t0
    link $x [c1 2] b.t2
    link $x [c1 4] b.t4
    link $x [c2 0] b.s0
    link $x [c2 2] b.s2
}

# One branch: M1 units A and B, the composite cascode, the six switches
proc branch_slice {index x0 {names {}}} {
    global UNIT SWITCH Y_UNIT Y_TOP Y_BOTTOM Y_SWITCH Y_X Y_Q
    if {$names eq ""} {
        set names [list X$index XB$index Q$index QB$index]
    }
    lassign $names xname xbname qname qbname
    set sg b.t5.$index
    set sd b.t6.$index
    set cs b.t7.$index

    # M1 units: VSS at the top, source_drain at the bottom
    foreach offset {0.8 2.4} {
        set x [expr {$x0 + $offset}]
        place $UNIT $x $Y_UNIT 90
        hook $x [expr {$Y_UNIT + 5.19}] b.s0 [c2 0]
        hook $x [expr {$Y_UNIT - 5.19}] $sd [c1 6]
        hook [expr {$x + 0.52}] [expr {$Y_UNIT - 4.55}] $sg [c1 5]
    }

    # Composite cascode: BL at the top, VCN from the lower gate strip
    set xc [expr {$x0 + 4.9}]
    cascode_stack $xc
    hook $xc [expr {$Y_TOP + 4.7}] b.s1 [c2 1]
    hook [expr {$xc - 0.69}] [expr {$Y_BOTTOM - 1.285}] b.t3 [c1 3]
    hook $xc [expr {$Y_BOTTOM - 0.6}] $cs [c1 7]
    foreach side {-1.38 1.38} {
        set x [expr {$xc + $side}]
        via1 $x [expr {$Y_TOP - 4.6}]
        via1 $x [expr {$Y_BOTTOM + 0.6}]
        wire2 $x [expr {$Y_BOTTOM + 0.6}] [expr {$Y_TOP - 4.6}]
    }
    rect m2 [expr {$xc - 1.48}] [expr {$Y_BOTTOM + 0.5}] [expr {$xc + 1.48}] [expr {$Y_BOTTOM + 0.7}]

    # Switches MPX MPQ MSQ MSX MBX MBQ, series pairs joined on Metal1
    set s {}
    for {set k 0} {$k < 6} {incr k} {
        lappend s [expr {$x0 + 0.55 + 1.1 * $k}]
        place $SWITCH [lindex $s end] [expr {$Y_SWITCH - 0.095}]
        rect m1 [expr {[lindex $s end] - 0.13}] [expr {$Y_SWITCH - 0.75}] [expr {[lindex $s end] + 0.13}] [expr {$Y_SWITCH - 0.39}]
        via1 [lindex $s end] [expr {$Y_SWITCH - 0.54}]
    }
    foreach {a b} {0 1 2 3 4 5} {
        rect m1 [expr {[lindex $s $a] + 0.125}] [expr {$Y_SWITCH - 0.13}] \
            [expr {[lindex $s $b] - 0.125}] [expr {$Y_SWITCH + 0.13}]
    }

    # Switch gates down to the row inputs
    foreach k {0 1} name [list $xbname $qbname] {
        set x [lindex $s $k]
        wire2 $x [expr {$Y_SWITCH - 0.54}] 0.8
        port_label $name m2 $x 0.9
    }
    foreach k {2 3 4 5} track [list b.q.$index b.x.$index b.x.$index b.q.$index] y [list $Y_Q $Y_X $Y_X $Y_Q] {
        set x [lindex $s $k]
        wire2 $x [expr {$Y_SWITCH - 0.54}] $y
        via2 $x $y
        track_point $track $y $x
    }
    port_label $xname m3 [expr {[lindex $s 3] + 0.5}] $Y_X
    port_label $qname m3 [expr {[lindex $s 2] + 0.5}] $Y_Q

    # Switch pads up to the channel
    hook [expr {[lindex $s 0] - 0.255}] $Y_SWITCH b.t0 [c1 0]
    hook [expr {[lindex $s 1] + 0.255}] $Y_SWITCH b.t0 [c1 0]
    hook [expr {[lindex $s 2] - 0.255}] $Y_SWITCH $sg [c1 5]
    hook [expr {[lindex $s 3] + 0.255}] $Y_SWITCH b.t1 [c1 1]
    hook [expr {[lindex $s 4] - 0.255}] $Y_SWITCH $sd [c1 6]
    hook [expr {[lindex $s 5] + 0.255}] $Y_SWITCH $cs [c1 7]

    # source_gate of unit A meets the MPX-MPQ pair on one Metal2 line
    set x [expr {$x0 + 1.32}]
    via1 $x $Y_SWITCH
    wire2 $x $Y_SWITCH [c1 5]

    ground_link [expr {$x0 + 6.52}]
}

# Dummy slice: the same units and cascode with every terminal on VSS
proc dummy_slice {x0} {
    global UNIT Y_UNIT Y_TOP Y_BOTTOM
    foreach offset {0.8 2.4} {
        set x [expr {$x0 + $offset}]
        place $UNIT $x $Y_UNIT 90
        foreach sign {1 -1} {
            set y1 [expr {$Y_UNIT + $sign * 4.9}]
            set y2 [expr {$Y_UNIT + $sign * 5.32}]
            rect m1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.6}] [expr {max($y1, $y2)}]
        }
        hook $x [expr {$Y_UNIT + 5.19}] b.s0 [c2 0]
    }
    set xc [expr {$x0 + 4.9}]
    cascode_stack $xc
    rect m1 [expr {$xc - 1.51}] [expr {$Y_TOP + 5.14}] [expr {$xc + 1.51}] [expr {$Y_TOP + 5.3}]
    rect m1 [expr {$xc - 1.51}] [expr {$Y_BOTTOM - 1.3}] [expr {$xc + 1.51}] [expr {$Y_BOTTOM - 1.14}]
    foreach side {-1.38 0 1.38} {
        set x [expr {$xc + $side}]
        rect m1 [expr {$x - 0.13}] [expr {$Y_TOP + 4.9}] [expr {$x + 0.13}] [expr {$Y_TOP + 5.2}]
        rect m1 [expr {$x - 0.13}] [expr {$Y_BOTTOM - 1.2}] [expr {$x + 0.13}] [expr {$Y_BOTTOM - 0.9}]
    }
    hook $xc [expr {$Y_TOP + 4.7}] b.s0 [c2 0]
    ground_link [expr {$x0 + 6.52}]
}


# Centre of the branch band: the diode reference between two pairs of VRST
# sinks, all on the same unit pitch, then the diode's composite cascodes
proc centre_region {x0} {
    global UNIT SWITCH SWITCH_WIDE Y_UNIT Y_TOP Y_BOTTOM Y_SWITCH Y_X Y_Q
    set c {}
    for {set i 0} {$i < 20} {incr i} {
        lappend c [expr {$x0 + 0.8 + 1.6 * $i}]
        place $UNIT [lindex $c end] $Y_UNIT 90
        hook [expr {[lindex $c end] + 0.52}] [expr {$Y_UNIT - 4.55}] b.t1 [c1 1]
    }

    # VRST sinks MK1 to MK4
    foreach i {0 1 18 19} {
        hook [lindex $c $i] [expr {$Y_UNIT + 5.19}] b.s0 [c2 0]
        hook [lindex $c $i] [expr {$Y_UNIT - 5.19}] b.vrst [c1 5]
    }

    # Eight strings of two units, joined at the top
    for {set k 0} {$k < 8} {incr k} {
        set a [lindex $c [expr {2 + 2 * $k}]]
        set b [lindex $c [expr {3 + 2 * $k}]]
        hook $a [expr {$Y_UNIT - 5.19}] b.drain [c1 6]
        hook $b [expr {$Y_UNIT - 5.19}] b.t0 [c1 0]
        via1 $a [expr {$Y_UNIT + 5.19}]
        via1 $b [expr {$Y_UNIT + 5.19}]
        rect m2 [expr {$a - 0.1}] [expr {$Y_UNIT + 5.09}] [expr {$b + 0.1}] [expr {$Y_UNIT + 5.29}]
    }

    # Disable switches MZ1 MZ2 MZ4: VSS pad under a gate stub, output pad between units
    foreach i {1 3 5} track {b.t1 b.t3 b.vrst} k {1 3 5} {
        set x [expr {[lindex $c $i] + 0.805}]
        place $SWITCH $x [expr {$Y_SWITCH - 0.095}]
        rect m1 [expr {$x - 0.13}] [expr {$Y_SWITCH - 0.75}] [expr {$x + 0.13}] [expr {$Y_SWITCH - 0.39}]
        via1 $x [expr {$Y_SWITCH - 0.6}]
        wire2 $x [expr {$Y_SWITCH - 0.6}] $Y_Q
        via2 $x $Y_Q
        track_point b.enb $Y_Q $x
        hook [expr {$x - 0.255}] $Y_SWITCH b.t0 [c1 0]
        hook [expr {$x + 0.255}] $Y_SWITCH $track [c1 $k]
    }

    # Enable pair MDE1 MDE2
    set x1 [expr {[lindex $c 7] + 1.315}]
    set x2 [expr {$x1 + 1.1}]
    foreach x [list $x1 $x2] {
        place $SWITCH_WIDE $x [expr {$Y_SWITCH - 0.095}]
        rect m1 [expr {$x - 0.13}] [expr {$Y_SWITCH - 1.0}] [expr {$x + 0.13}] [expr {$Y_SWITCH - 0.64}]
        via1 $x [expr {$Y_SWITCH - 0.85}]
        wire2 $x [expr {$Y_SWITCH - 0.85}] $Y_X
        via2 $x $Y_X
        track_point b.en $Y_X $x
    }
    rect m1 [expr {$x1 + 0.125}] [expr {$Y_SWITCH - 0.13}] [expr {$x2 - 0.125}] [expr {$Y_SWITCH + 0.13}]
    hook [expr {$x1 - 0.255}] $Y_SWITCH b.cascode [c1 7]
    hook [expr {$x2 + 0.255}] $Y_SWITCH b.drain [c1 6]

    # Diode cascodes MDT and MDB: IBIAS at the top, diode_mid on the outer strips
    set stacks [list [expr {$x0 + 33.7}] [expr {$x0 + 37.2}]]
    foreach xc $stacks {
        cascode_stack $xc
        hook $xc [expr {$Y_TOP + 4.7}] b.ibias [c2 3]
        hook [expr {$xc - 0.69}] [expr {$Y_BOTTOM - 1.285}] b.t3 [c1 3]
        hook $xc [expr {$Y_BOTTOM - 0.6}] b.cascode [c1 7]
        foreach side {-1.38 1.38} {
            set x [expr {$xc + $side}]
            via1 $x [expr {$Y_TOP - 4.6}]
            via1 $x [expr {$Y_BOTTOM + 0.6}]
            wire2 $x [expr {$Y_BOTTOM + 0.6}] [expr {$Y_TOP - 4.6}]
        }
    }
    rect m2 [expr {[lindex $stacks 0] - 1.48}] [expr {$Y_BOTTOM + 0.5}] \
        [expr {[lindex $stacks 1] + 1.48}] [expr {$Y_BOTTOM + 0.7}]

    ground_link [expr {$x0 + 9.0}]
    ground_link [expr {$x0 + 27.0}]
}

# Branch band: dummy, slices 0 to 7, centre, slices 8 to 15, dummy
set CENTRE [expr {9 * $PITCH}]
set CENTRE_WIDTH 38.9
proc slice_x {index} {
    global PITCH CENTRE CENTRE_WIDTH
    if {$index < 8} {
        return [expr {($index + 1) * $PITCH}]
    }
    return [expr {$CENTRE + $CENTRE_WIDTH + ($index - 8) * $PITCH}]
}
set BAND_WIDTH [expr {[slice_x 16] + $PITCH}]

proc branch_band {} {
    global PITCH CENTRE BAND_WIDTH Y_TIE_LOW Y_TIE_HIGH Y_X Y_Q
    dummy_slice 0
    for {set i 0} {$i < 16} {incr i} {
        branch_slice $i [slice_x $i]
    }
    centre_region $CENTRE
    dummy_slice [slice_x 16]
    tie_strip 0 $BAND_WIDTH $Y_TIE_LOW
    tie_strip 0 $BAND_WIDTH $Y_TIE_HIGH
    port_label BL m3 [expr {[slice_x 0] + 5.5}] [c2 1]
    port_label VBN m3 [expr {$CENTRE + 11.6}] [c1 1]
    port_label VCN m3 [expr {$CENTRE + 20.0}] [c1 3]
    port_label VSS m3 [expr {$CENTRE + 20.0}] [c1 0]
    port_label VRST m3 [expr {$CENTRE + 3.2}] [c1 5]
    port_label IBIAS m3 [expr {$CENTRE + 35.45}] [c2 3]
    port_label EN m3 [expr {$CENTRE + 13.8}] $Y_X
    port_label ENB m3 [expr {$CENTRE + 5.5}] $Y_Q
}


# Reference band: 16 columns of four composite cascodes in series, turned
# over in turn so that each output strip faces the next input strip, under
# four series units at the same pitch
set CASCODE_TOP_ONE [make_device sg13_lv_nmos w 10 l 1 nf 1]
set CASCODE_BOTTOM_ONE [make_device sg13_lv_nmos w 2 l 1 nf 1]

proc reference_column {index x0 y0} {
    global CASCODE_TOP_ONE CASCODE_BOTTOM_ONE UNIT R2 Y_REF_UNIT
    set c {}
    for {set j 0} {$j < 4} {incr j} {
        lappend c [expr {$x0 + 1.0 + 2.0 * $j}]
    }
    set c4 r.c4.$index

    # Stacks: 10/1 over 2/1, then 2/1 over 10/1, joined by Metal1 bars
    foreach j {0 1 2 3} {
        set x [lindex $c $j]
        if {$j % 2 == 0} {
            set yb [expr {$y0 + 1.37}]
            set yt [expr {$y0 + 7.81}]
            set ya [expr {$yt - 4.6}]
            set yd [expr {$yb + 0.6}]
            set yh [expr {$y0 + 2.59}]
            set ybar $yb
        } else {
            set yt [expr {$y0 + 5.37}]
            set yb [expr {$y0 + 11.81}]
            set ya [expr {$yt + 4.6}]
            set yd [expr {$yb - 0.6}]
            set yh [expr {$y0 + 10.59}]
            set ybar $yb
        }
        place $CASCODE_TOP_ONE $x $yt
        place $CASCODE_BOTTOM_ONE $x $yb

        # Middle node from the 10/1 source to the 2/1 drain across the stack
        via1 [expr {$x + 0.69}] $ya
        via1 [expr {$x - 0.69}] $yd
        wire2 [expr {$x + 0.69}] $ya $yh
        wire2 [expr {$x - 0.69}] $yd $yh
        rect m2 [expr {$x - 0.79}] [expr {$yh - 0.1}] [expr {$x + 0.79}] [expr {$yh + 0.1}]

        hook $x [expr {$y0 + 13.03}] r.vcn [r2 0]
        if {$j < 3} {
            rect m1 [expr {$x + 0.56}] [expr {$ybar - 0.13}] [expr {$x + 1.44}] [expr {$ybar + 0.13}]
        }
    }
    hook [expr {[lindex $c 0] - 0.69}] [expr {$y0 + 12.51}] r.sum [r2 2]
    hook [expr {[lindex $c 3] + 0.69}] [expr {$y0 + 12.41}] $c4 [r2 5]

    # Series units: c4 into position 3, VSS out of position 0
    foreach j {0 1 2 3} {
        place $UNIT [lindex $c $j] $Y_REF_UNIT 90
    }
    set top [expr {$Y_REF_UNIT + 5.19}]
    set bottom [expr {$Y_REF_UNIT - 5.19}]
    hook [lindex $c 3] $bottom $c4 [r2 5]
    hook [lindex $c 0] $bottom r.t3 [r2 3]
    riser [lindex $c 2] $bottom $index
    riser [lindex $c 1] $bottom [expr {15 - $index}]
    foreach {a b y} [list 3 2 $top 1 0 $top] {
        via1 [lindex $c $a] $y
        via1 [lindex $c $b] $y
        rect m2 [expr {[lindex $c $b] - 0.1}] [expr {$y - 0.1}] [expr {[lindex $c $a] + 0.1}] [expr {$y + 0.1}]
    }
    foreach j {0 1 2 3} side {0.52 -0.52 0.52 -0.52} {
        hook [expr {[lindex $c $j] + $side}] [expr {$Y_REF_UNIT - 4.55}] r.vbn [r2 4]
    }
    reference_ground [expr {$x0 + 2.0}]
}

# The units at positions 3 and 2 of column u belong to unit u, those at 1
# and 0 to unit 15 - u, so every unit has the array's centroid. The middle
# node s2 of unit u crosses the array on Metal5 over the units.
proc s2_track {unit} {
    global Y_REF_UNIT
    return [expr {$Y_REF_UNIT - 4.0 + 0.5 * $unit}]
}

proc riser {x y unit} {
    global S2_ENDS
    via1 $x $y
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect v2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    via3 $x $y
    set yt [s2_track $unit]
    wire4 $x $y $yt
    rect m4 [expr {$x - 0.1}] [expr {$yt - 0.15}] [expr {$x + 0.1}] [expr {$yt + 0.15}]
    rect m5 [expr {$x - 0.15}] [expr {$yt - 0.1}] [expr {$x + 0.15}] [expr {$yt + 0.1}]
    rect v4 [expr {$x - 0.1}] [expr {$yt - 0.1}] [expr {$x + 0.1}] [expr {$yt + 0.1}]
    dict lappend S2_ENDS $unit $x
}

proc reference_ground {x} {
    global Y_REF_TIE_LOW Y_REF_TIE_HIGH
    stack $x $Y_REF_TIE_LOW
    stack $x $Y_REF_TIE_HIGH
    wire4 $x $Y_REF_TIE_LOW $Y_REF_TIE_HIGH
    link $x [r2 1] r.t1
    link $x [r2 3] r.t3
}

# Dummy unit of the reference row, every terminal on VSS
proc reference_dummy {x} {
    global UNIT Y_REF_UNIT
    place $UNIT $x $Y_REF_UNIT 90
    foreach sign {1 -1} {
        set y1 [expr {$Y_REF_UNIT + $sign * 4.9}]
        set y2 [expr {$Y_REF_UNIT + $sign * 5.32}]
        rect m1 [expr {$x - 0.13}] [expr {min($y1, $y2)}] [expr {$x + 0.6}] [expr {max($y1, $y2)}]
    }
    hook $x [expr {$Y_REF_UNIT - 5.19}] r.t3 [r2 3]
}

proc r2 {k} { global R2; return [lindex $R2 $k] }

proc reference_band {x0 y0} {
    global R2 Y_REF_UNIT Y_REF_TIE_LOW Y_REF_TIE_HIGH REF_WIDTH
    set Y_REF_TIE_LOW [expr {$y0 + 0.3}]
    set cascode [expr {$y0 + 0.8}]
    set R2 {}
    for {set k 0} {$k < 6} {incr k} {
        lappend R2 [expr {$cascode + 13.68 + 0.52 * $k}]
    }
    set Y_REF_UNIT [expr {[r2 5] + 0.5 + 5.19}]
    set Y_REF_TIE_HIGH [expr {$Y_REF_UNIT + 5.9}]
    set REF_WIDTH [expr {8.0 + 16 * 8.0}]
    foreach offset {1.0 3.0} {
        reference_dummy [expr {$x0 + $offset}]
        reference_dummy [expr {$x0 + $REF_WIDTH - 4.0 + $offset}]
    }
    global S2_ENDS
    set S2_ENDS [dict create]
    for {set u 0} {$u < 16} {incr u} {
        reference_column $u [expr {$x0 + 4.0 + 8.0 * $u}] $cascode
    }
    dict for {unit xs} $S2_ENDS {
        set y [s2_track $unit]
        rect m5 [expr {[tcl::mathfunc::min {*}$xs] - 0.15}] [expr {$y - 0.1}] \
            [expr {[tcl::mathfunc::max {*}$xs] + 0.15}] [expr {$y + 0.1}]
    }
    reference_ground [expr {$x0 + 2.0}]
    tie_strip $x0 [expr {$x0 + $REF_WIDTH}] $Y_REF_TIE_LOW
    tie_strip $x0 [expr {$x0 + $REF_WIDTH}] $Y_REF_TIE_HIGH
    return [expr {$Y_REF_TIE_HIGH + 0.25}]
}

# Bias and steering band: an NMOS row with its terminals up into channel
# one, a PMOS row with its terminals down into channel two. Sources on VSS
# run down to a tie strip on Metal1, sources on VDD up to the well tie.
# Each channel holds one track a net, packed left to right; a net in both
# channels, or one that leaves the band, meets its other tracks on Metal4.
set KINDS [dict create]
proc kind {name cell dx head small left right} {
    global KINDS
    dict set KINDS $name [list $cell $dx $head $small $left $right]
}
kind n05 [make_device sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 1 botc 0] 0.255 0.47 1 0.405 0.95
kind n10 [make_device sg13_lv_nmos w 1 l 0.13 nf 1 topc 1 botc 0] 0.255 0.72 1 0.405 0.95
kind n20 [make_device sg13_lv_nmos w 2 l 0.13 nf 1 topc 1 botc 0] 0.255 1.22 1 0.405 0.95
kind n11 [make_device sg13_lv_nmos w 1 l 1 nf 1 topc 1 botc 0] 0.69 0.72 0 0.84 0.84
kind n14 [make_device sg13_lv_nmos w 1 l 4 nf 1 topc 1 botc 0] 2.19 0.72 0 2.34 2.34
kind nu [make_device sg13_lv_nmos w 0.6 l 10 nf 1 topc 1 botc 0] 5.19 0.52 0 5.34 5.34
kind t10 [make_device sg13_lv_nmos w 10 l 1 nf 1 topc 1 botc 0] 5.125 0 2 5.275 5.275
kind t72 [make_device sg13_lv_nmos w 7.2 l 1 nf 1 topc 1 botc 0] 3.725 0 2 3.875 3.875
kind p05 [make_device sg13_lv_pmos w 0.5 l 0.13 nf 1 topc 0 botc 1] 0.255 -0.47 1 0.405 0.95
kind p10 [make_device sg13_lv_pmos w 1 l 0.13 nf 1 topc 0 botc 1] 0.255 -0.72 1 0.405 0.95
kind p20 [make_device sg13_lv_pmos w 2 l 0.13 nf 1 topc 0 botc 1] 0.255 -1.22 1 0.405 0.95
kind p14 [make_device sg13_lv_pmos w 1 l 4 nf 1 topc 0 botc 1] 2.19 -0.72 0 2.34 2.34
kind p910 [make_device sg13_lv_pmos w 0.9 l 10 nf 1 topc 0 botc 1] 5.19 -0.67 0 5.34 5.34
set RING_PMOS [make_device sg13_lv_pmos w 0.5 l 10 nf 1 topc 0 botc 1]
box 0um 0um 0um 0um
magic::gencell sg13g2::rppd scratch w 0.5 l 2 bar 0
set RESISTOR [instance list celldef scratch]
select cell scratch
delete

set STUBS [dict create]
proc stub {channel net x y {cut 1}} {
    global STUBS
    dict lappend STUBS $channel [list $net $x $y $cut]
}

# One device of a row: pads and gate to the channel, supply sources on Metal1
proc row_device {row kindname x nets} {
    global KINDS Y_NROW Y_PROW Y_PTAP Y_NTAP
    lassign [dict get $KINDS $kindname] cell dx head small left right
    lassign $nets left_net gate_net right_net
    if {$row eq "n"} {
        set y $Y_NROW
        set channel 1
        set tie $Y_PTAP
        set supply VSS
    } else {
        set y $Y_PROW
        set channel 2
        set tie $Y_NTAP
        set supply VDD
    }
    if {$small == 2} {
        # 10/1 and 7.2/1 lie on their side: strips above and below, gate at the right
        place $cell $x $y 90
        stub $channel $left_net [expr {$x - 2.0}] [expr {$y + 0.69}]
        stub $channel $right_net [expr {$x - 3.0}] [expr {$y - 0.69}]
        stub $channel $gate_net [expr {$x + $dx}] $y
        return
    }
    place $cell $x [expr {$row eq "n" ? $y + 0.095 : $y - 0.095}]
    foreach net [list $left_net $right_net] px [list [expr {$x - $dx}] [expr {$x + $dx}]] {
        if {$net eq $supply} {
            rect m1 [expr {$px - 0.13}] [expr {min($y, $tie)}] [expr {$px + 0.13}] [expr {max($y, $tie)}]
        } else {
            stub $channel $net $px $y
        }
    }
    set gy [expr {$y + $head}]
    if {$small} {
        # Short gate: its contact is carried sideways clear of the pads
        rect m1 [expr {$x - 0.13}] [expr {$gy - 0.08}] [expr {$x + 0.83}] [expr {$gy + 0.08}]
        stub $channel $gate_net [expr {$x + 0.7}] $gy
    } else {
        stub $channel $gate_net $x $gy
    }
}

proc row {row x0 devices} {
    global KINDS
    set x $x0
    foreach {kindname nets} $devices {
        lassign [dict get $KINDS $kindname] cell dx head small left right
        set x [expr {$x + $left}]
        row_device $row $kindname $x $nets
        set x [expr {$x + $right + 0.4}]
    }
    return $x
}

# Poly resistor RG on its side: R1 and R2 up, guard ring down to the tie strip
proc resistor {x r1 r2} {
    global RESISTOR Y_NROW Y_PTAP
    place $RESISTOR $x $Y_NROW 90
    stub 1 $r1 [expr {$x + 1.24}] $Y_NROW 0
    stub 1 $r2 [expr {$x - 1.24}] $Y_NROW 0
    rect m1 [expr {$x - 0.2}] $Y_PTAP [expr {$x + 0.2}] [expr {$Y_NROW - 0.8}]
}

# Reset-level clamp MLV in its own well, tied to reset_level like its drain,
# with gate and source on VSS
proc ring_pmos {x} {
    global RING_PMOS Y_PROW Y_NTAP
    place $RING_PMOS $x [expr {$Y_PROW - 0.095}]
    rect nwell [expr {$x - 5.75}] [expr {$Y_PROW - 0.6}] [expr {$x + 5.75}] [expr {$Y_NTAP + 0.55}]
    ntap_strip [expr {$x - 5.0}] [expr {$x + 5.0}] $Y_NTAP
    stub 2 reset_level [expr {$x - 5.19}] $Y_PROW
    stub 2 reset_level [expr {$x - 4.0}] $Y_NTAP
    stub 2 VSS [expr {$x + 5.19}] $Y_PROW
    stub 2 VSS $x [expr {$Y_PROW - 0.52}]
}

set N_ROW {
    nu {copy_drain VBN VSS}
    t10 {mirror_gate VBN copy_drain}
    n11 {VCN VCN chain1} n11 {chain1 VCN chain2} n11 {chain2 VCN chain3}
    n11 {chain3 VCN chain4} n11 {chain4 VCN chain5} n11 {chain5 VCN VSS}
    n14 {VDD reset_level VRST}
    n05 {reset_level ENB VSS}
    t10 {VINT gate_int sum} t10 {VINT gate_int sum} t10 {VINT gate_park VINT}
    t10 {park gate_park sum} t10 {park gate_park sum}
    n20 {VCN sel_int gate_int} n10 {gate_int low_int VSS}
    n20 {VCN sel_park gate_park} n10 {gate_park low_park VSS}
    n05 {disch_b DISCH VSS} n05 {int_n disch_b VSS} n05 {int_n sel_park VSS}
    n05 {int_m int_n VSS} n05 {sel_int int_m VSS}
    n05 {park_n DISCH VSS} n05 {park_n sel_int VSS}
    n05 {park_m park_n VSS} n05 {sel_park park_m VSS}
    n05 {low_int int_n VSS} n05 {low_int sel_int VSS}
    n05 {low_park park_n VSS} n05 {low_park sel_park VSS}
    n05 {kick int_m VSS}
    t72 {kick VCN kick}
}
set P_MIRROR {
    p14 {mirror_gate mirror_gate VDD} p05 {mirror_gate EN VDD}
    p14 {VCN mirror_gate VDD} p14 {VCN mirror_gate VDD} p14 {VCN mirror_gate VDD} p14 {VCN mirror_gate VDD}
    p14 {reset_level mirror_gate VDD} p14 {reset_level mirror_gate VDD}
    p14 {reset_level mirror_gate VDD} p14 {reset_level mirror_gate VDD}
}
set P_LOGIC {
    p10 {disch_b DISCH VDD}
    p20 {xni_x disch_b VDD} p20 {int_n sel_park xni_x}
    p10 {int_m int_n VDD} p10 {sel_int int_m VDD}
    p20 {xnp_x DISCH VDD} p20 {park_n sel_int xnp_x}
    p10 {park_m park_n VDD} p10 {sel_park park_m VDD}
    p20 {xli_x int_n VDD} p20 {low_int sel_int xli_x}
    p20 {xlp_x park_n VDD} p20 {low_park sel_park xlp_x}
    p10 {kick int_m VDD}
}

# PMOS groups under the NMOS devices that share their nets
proc p_row {} {
    global P_MIRROR P_LOGIC
    row p 1.0 $P_MIRROR
    row p 84.0 {p910 {park park VDD}}
    set end [row p 108.0 $P_LOGIC]
    ring_pmos [expr {$end + 7.0}]
    return $end
}

# Metal4 links that leave the band, each at its own place in the centre
# VRST's link runs between two VSS links, which a second key VSS:shield names.
set LINKS [dict create VBN 70.6 VCN 71.2 VSS 71.8 VRST 72.4 VSS:shield 73.0 VDD 73.6 IBIAS 74.2 \
    EN 74.8 ENB 75.4 sum 76.0]

# Quiet nets, each on a track of its own between the two channels with VSS
# tracks between them and everything else. The reference's sum and steering
# gates and the steering logic all switch at the DISCHARGE edge. VRST follows
# reset_level, a node of a few tens of fF behind a current source, so a kick
# there reaches VRST whole.
set QUIET {VINT VRST reset_level}

proc spans {channel} {
    global STUBS
    set result [dict create]
    foreach item [dict get $STUBS $channel] {
        lassign $item net x
        if {[dict exists $result $net]} {
            lassign [dict get $result $net] a b
            dict set result $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
        } else {
            dict set result $net [list $x $x]
        }
    }
    return $result
}

# Left-edge packing: a net takes the lowest track that is free over its span
proc pack {spans} {
    set order [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0] [lindex $span 1]}]]
    set ends {}
    set tracks [dict create]
    foreach item $order {
        lassign $item net left right
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] + 1.01 > $left} {
            incr k
        }
        if {$k == [llength $ends]} {
            lappend ends $right
        } else {
            lset ends $k $right
        }
        dict set tracks $net $k
    }
    return [list [llength $ends] $tracks]
}

proc misc_band {y0} {
    global N_ROW P_ROW STUBS LINKS QUIET DRY Y_NROW Y_PROW Y_PTAP Y_NTAP MISC_TRACKS
    set Y_PTAP [expr {$y0 + 0.5}]
    set Y_NROW [expr {$Y_PTAP + 1.8}]

    # Dry pass: the rows give the stubs' places, which set the channels
    set DRY 1
    set STUBS [dict create 1 {} 2 {}]
    set Y_PROW 0
    set Y_NTAP 0
    set nend [row n 5.0 $N_ROW]
    set pstart 1.0
    set pend [p_row]
    resistor 2.4 IBIAS VBN
    set DRY 0

    # Links: fixed ones for nets that leave, one near its span for a net in both channels
    set s1 [spans 1]
    set s2 [spans 2]
    set links [dict create]
    set used [dict values $LINKS]
    dict for {net x} $LINKS {
        if {[dict exists $s1 $net] || [dict exists $s2 $net]} {
            dict set links $net $x
        }
    }
    dict for {net span} $s1 {
        if {![dict exists $s2 $net] || [dict exists $links $net] || $net in $QUIET} continue
        set x [expr {max([lindex $span 0], [lindex [dict get $s2 $net] 0])}]
        set x [expr {round($x * 2.0) / 2.0 + 0.25}]
        while {[llength [lmap u $used {expr {abs($u - $x) < 0.55 ? 1 : [continue]}}]]} {
            set x [expr {$x + 0.5}]
        }
        lappend used $x
        dict set links $net $x
    }
    foreach channel {1 2} {
        set spans_here [expr {$channel == 1 ? $s1 : $s2}]
        dict for {net x} $links {
            if {[dict exists $spans_here $net]} {
                lassign [dict get $spans_here $net] a b
                dict set spans_here $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
            }
        }
        foreach net $QUIET {
            dict unset spans_here $net
        }
        set packed($channel) [pack $spans_here]
    }
    set first1 [expr {$Y_NROW + 1.8}]
    set count1 [lindex $packed(1) 0]

    # Quiet tracks above channel one: VSS, then each quiet net over a VSS track
    set quiet_y [dict create]
    set ends [list [expr {[dict get $LINKS VSS:shield] + 0.3}]]
    foreach net $QUIET k {1 3 5} {
        dict set quiet_y $net [expr {$first1 + 0.52 * ($count1 + $k)}]
        foreach spans_here [list $s1 $s2] {
            if {[dict exists $spans_here $net]} {
                lappend ends {*}[dict get $spans_here $net]
            }
        }
        if {[dict exists $links $net]} {
            lappend ends [dict get $links $net]
        }
    }
    set shield_left [expr {[tcl::mathfunc::min {*}$ends] - 0.6}]
    set shield_right [expr {[tcl::mathfunc::max {*}$ends] + 0.6}]
    set first2 [expr {$first1 + 0.52 * ($count1 + 7)}]
    set count2 [lindex $packed(2) 0]
    set top2 [expr {$first2 + 0.52 * ($count2 - 1)}]
    set Y_PROW [expr {$top2 + 1.75}]
    set Y_NTAP [expr {$Y_PROW + 1.6}]

    # Rows for real
    set STUBS [dict create 1 {} 2 {}]
    row n 5.0 $N_ROW
    p_row
    resistor 2.4 IBIAS VBN
    tie_strip 0 $nend $Y_PTAP
    rect nwell [expr {$pstart - 0.6}] [expr {$Y_PROW - 1.45}] [expr {$pend + 0.2}] [expr {$Y_NTAP + 0.55}]
    ntap_strip [expr {$pstart - 0.3}] [expr {$pend - 0.1}] $Y_NTAP

    # Stubs onto their tracks
    set MISC_TRACKS [dict create]
    foreach channel {1 2} first [list $first1 $first2] {
        set heights [dict create]
        dict for {net k} [lindex $packed($channel) 1] {
            dict set heights $net [expr {$first + 0.52 * $k}]
        }
        foreach item [dict get $STUBS $channel] {
            lassign $item net x y cut
            if {[dict exists $quiet_y $net]} {
                set name q.$net
                set yt [dict get $quiet_y $net]
            } else {
                set name m$channel.$net
                set yt [dict get $heights $net]
            }
            if {$cut} {
                via1 $x $y
            }
            wire2 $x $y $yt
            via2 $x $yt
            track_point $name $yt $x
        }
        dict for {net yt} $heights {
            dict lappend MISC_TRACKS $net [list m$channel.$net $yt]
        }
    }
    dict for {net yt} $quiet_y {
        dict lappend MISC_TRACKS $net [list q.$net $yt]
    }

    # Shields on VSS, met by both VSS links
    foreach k {0 2 4 6} {
        set y [expr {$first1 + 0.52 * ($count1 + $k)}]
        track_point m1.shield$k $y $shield_left
        track_point m1.shield$k $y $shield_right
        dict lappend MISC_TRACKS VSS [list m1.shield$k $y]
    }

    # Links inside the band
    dict for {net x} $links {
        if {[dict exists $LINKS $net]} continue
        set ys {}
        foreach item [dict get $MISC_TRACKS $net] {
            lassign $item name y
            link $x $y $name
            lappend ys $y
        }
        wire4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
    port_label DISCH m3 [expr {[lindex [dict get $s1 DISCH] 0] + 0.4}] [lindex [dict get $MISC_TRACKS DISCH] 0 1]
    port_label VINT m3 [expr {[lindex [dict get $s1 VINT] 0] + 0.4}] [lindex [dict get $MISC_TRACKS VINT] 0 1]
    port_label VDD m1 [expr {$pstart + 2.34 + 2.19}] [expr {$Y_PROW + 1.0}]
    return [expr {$Y_NTAP + 0.55}]
}

# Well tie strip: n+ diffusion, contacts and Metal1
proc ntap_strip {x1 x2 y} {
    rect nsd $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect nsc [expr {$x1 + 0.07}] [expr {$y - 0.08}] [expr {$x2 - 0.07}] [expr {$y + 0.08}]
    rect m1 [expr {$x1 + 0.02}] [expr {$y - 0.08}] [expr {$x2 - 0.02}] [expr {$y + 0.08}]
}

# Metal4 links that cross the bands: every track of the net, and the tie strips
proc global_links {bands} {
    global LINKS MISC_TRACKS Y_PTAP Y_NTAP
    dict for {key x} $LINKS {
        set net [lindex [split $key :] 0]
        set ys {}
        foreach item [dict get $bands $net] {
            lassign $item name y
            link $x $y $name
            lappend ys $y
        }
        if {[dict exists $MISC_TRACKS $net]} {
            foreach item [dict get $MISC_TRACKS $net] {
                lassign $item name y
                link $x $y $name
                lappend ys $y
            }
        }
        if {$net eq "VSS"} {
            stack $x $Y_PTAP
            lappend ys $Y_PTAP
        }
        if {$net eq "VDD"} {
            stack $x $Y_NTAP
            lappend ys $Y_NTAP
        }
        wire4 $x [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    }
}

# The core: branch band, bias band, reference band, links between them
branch_band
set top [misc_band 25.0]
set top [reference_band 0 [expr {$top + 0.5}]]
global_links [dict create \
    VBN [list [list b.t1 [c1 1]] [list r.vbn [r2 4]]] \
    VCN [list [list b.t3 [c1 3]] [list r.vcn [r2 0]]] \
    VSS [list [list b.t0 [c1 0]] [list r.t1 [r2 1]]] \
    VDD {} \
    IBIAS [list [list b.ibias [c2 3]]] \
    VRST [list [list b.vrst [c1 5]]] \
    EN [list [list b.en $Y_X]] \
    ENB [list [list b.enb $Y_Q]] \
    sum [list [list r.sum [r2 2]]]]
draw_tracks
draw_labels

# Write the GDS
select top cell
puts "cim_core: bounding box [box values]"
file mkdir [file dirname $out]
gds write $out
puts "cim_core: wrote $out"
quit -noprompt
