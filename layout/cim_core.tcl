# cim_core layout

# Run by magic in batch from the project root (make core). Devices come from
# the kit's Magic generators, wires are drawn here. Coordinates are in um.
# Layers: devices own Metal1, Metal2 runs vertical stubs, Metal3 runs
# horizontal tracks in the channels between device rows, Metal4 links tracks.

set out [expr {[info exists env(CORE_GDS)] ? $env(CORE_GDS) : "build/core/cim_core.gds"}]
set only [expr {[info exists env(CORE_ONLY)] ? $env(CORE_ONLY) : ""}]
set top [expr {[info exists env(CORE_CELL)] ? $env(CORE_CELL) : "cim_core"}]
load $top -silent
snap internal

# Drawing helpers
proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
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

proc port_label {name layer x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c $layer
    port make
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
    magic::gencell sg13g2::$type scratch {*}$args guard 0 viasrc 0 viadrn 0 viagate 0 doports 0
    set cell [instance list celldef scratch]
    select cell scratch
    delete
    return $cell
}

proc place {cell x y {orient ""}} {
    if {$orient eq ""} {
        getcell $cell child 0 0 parent [um $x] [um $y]
    } else {
        getcell $cell $orient child 0 0 parent [um $x] [um $y]
    }
}

# Unit 0.6/10 is turned upright (gate length along y); pads at top and
# bottom, gate contact strips on both sides.
set UNIT [make_device sg13_lv_nmos w 0.6 l 10 nf 1]
set CASCODE_TOP [make_device sg13_lv_nmos w 10 l 1 nf 2]
set CASCODE_BOTTOM [make_device sg13_lv_nmos w 2 l 1 nf 2]
set SWITCH [make_device sg13_lv_nmos w 0.5 l 0.13 nf 1 topc 0]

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
set C2 {22.3 22.82 23.34}
set Y_TIE_HIGH 24.0

proc c1 {k} { global C1; return [lindex $C1 $k] }
proc c2 {k} { global C2; return [lindex $C2 $k] }

# Composite cascode: two fingers of 10/1 over two fingers of 2/1 sharing
# the gate strip between them; outer strips are the middle node.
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

# Test of one branch between dummies (CORE_ONLY=slice)
if {$only eq "slice"} {
    dummy_slice 0
    branch_slice 0 $PITCH {X XB Q QB}
    dummy_slice [expr {2 * $PITCH}]
    set width [expr {3 * $PITCH}]
    tie_strip 0 $width $Y_TIE_LOW
    tie_strip 0 $width $Y_TIE_HIGH
    draw_tracks
    port_label BL m3 [expr {$PITCH + 5.15}] [c2 1]
    port_label VBN m3 [expr {$PITCH + 4.4}] [c1 1]
    port_label VCN m3 [expr {$PITCH + 4.5}] [c1 3]
    port_label VSS m3 [expr {$PITCH + 0.8}] [c1 0]
}

select top cell
if {[info exists env(CORE_DRC)]} {
    drc check
    drc catchup
    puts "cim_core: magic drc [drc listall why]"
}
puts "cim_core: bounding box [box values]"
file mkdir [file dirname $out]
gds write $out
puts "cim_core: wrote $out"
quit -noprompt
