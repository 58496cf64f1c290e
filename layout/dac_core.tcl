# ------------------------------------------------------------------------------------------------
# dac_core.tcl : DAC core with its buffer, drawn on the PDK's own device generators
# ------------------------------------------------------------------------------------------------

# ---- sizes ---------------------------------------------------------------------------------------
# switch kind     main w (um)  coupling from ENB to the capacitor node (fF, 0 = none)
array set switch_w        {rd 0.3   wr 1.0   in 0.8   sh 0.3   fb 1.0}
array set switch_coupling {rd 0.25  wr 0.816 in 0.707 sh 0     fb 0}

# buffer device  finger w (um), l (um), fingers (the input pair is drawn as two halves each)
array set buffer_size {
    xns1  {6     2    9}
    xns2  {6     2    9}
    xno   {10    2    18}
    xnr   {6     2    4}
    xnc1  {4     0.5  1}
    xb1   {2     1    3}
    xpb1  {1.5   0.5  3}
    xpb2  {1.5   0.5  3}
    xb2   {2     1    3}
    xnc2  {4     0.5  1}
    xsaz  {1     0.13 1}
    xsac  {1     0.13 1}
    xsam  {0.5   0.13 1}
    xdaz  {0.5   0.13 1}
    xsfb  {1     0.13 1}
    xm1a  {6     0.5  2}
    xm2a  {6     0.5  2}
    xm2b  {6     0.5  2}
    xm1b  {6     0.5  2}
    xmc1  {12    0.3  16}
    xmc2  {12    0.3  16}
    xa1   {6     0.5  3}
    xa2   {6     0.5  3}
    xcl1  {5     0.5  1}
    xcl2  {5     0.5  1}
    xpr   {7.5   0.5  1}
    xpn   {7.5   0.5  4}
    xpt   {7.5   0.5  9}
    xpa   {6.75  0.5  5}
    xp3   {14    1    2}
    xpc3  {8     0.5  4}
    xp4   {14    1    2}
    xpc4  {8     0.5  4}
    xp6   {12    0.3  8}
}

# buffer passives: poly resistors {w l} (um), capacitors by unit side (um)
array set buffer_passive {xr3 {0.5 19} xrz {2 16} xcaz 25.8 xcc 22.35}

set unit_side   18.25   ;# capacitor unit, four a 2 pF capacitor
set unit_pitch  23.0
set boot_side   8.0     ;# bootstrap capacitor of bsw

set out_dir [file normalize [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]]
file mkdir $out_dir
addpath $out_dir

# ---- drawing helpers -----------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    box $x1 $y1 $x2 $y2
    paint $layer
}

# wire along x at y, or along y at x, 0.3 um wide unless told
proc hwire {layer x1 x2 y {w 0.3}} {
    set h [expr {$w / 2.0}]
    if {$x1 > $x2} {set t $x1; set x1 $x2; set x2 $t}
    rect $layer [expr {$x1 - $h}] [expr {$y - $h}] [expr {$x2 + $h}] [expr {$y + $h}]
}
proc vwire {layer x y1 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    if {$y1 > $y2} {set t $y1; set y1 $y2; set y2 $t}
    rect $layer [expr {$x - $h}] [expr {$y1 - $h}] [expr {$x + $h}] [expr {$y2 + $h}]
}

# via between metal n and n+1 at a point, with 0.3 um pads on both metals
proc via {n x y} {
    set lower [expr {$n == 0 ? "metal1" : "metal$n"}]
    set upper "metal[expr {$n + 1}]"
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect "via$n" [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc port_label {name layer x y} {
    box $x $y $x $y
    label $name c $layer
    port make
}

# Place a generated device with its origin at (x, y) and return its pins as a dict of
# name -> {x y}; ::last_bbox keeps its box about the origin. Equal devices share one cell.
array set generated {}
proc device {kind inst x y args} {
    global out_dir generated
    set key [list $kind {*}$args]
    if {![info exists generated($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$kind $inst {*}$args
        set child [instance list celldef $inst]
        cellname filepath $child $out_dir
        writeall force $child
        select cell $inst
        delete
        set f [open $out_dir/$child.mag]; set text [read $f]; close $f
        set scale [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
        set labels {}
        foreach {all lx ly name} [regexp -all -inline {rlabel \S+ (-?\d+) (-?\d+) -?\d+ -?\d+ \d+ (\S+)} $text] {
            lappend labels $name [expr {$lx * $scale}] [expr {$ly * $scale}]
        }
        # drawn extent, checkpaint aside
        set body [regsub {<< checkpaint >>\n(rect [^\n]*\n)*} $text ""]
        set bx1 1e9; set by1 1e9; set bx2 -1e9; set by2 -1e9
        foreach {all x1 y1 x2 y2} [regexp -all -inline {rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $body] {
            set bx1 [expr {min($bx1, $x1)}]; set by1 [expr {min($by1, $y1)}]
            set bx2 [expr {max($bx2, $x2)}]; set by2 [expr {max($by2, $y2)}]
        }
        set bbox [list [expr {$bx1 * $scale}] [expr {$by1 * $scale}] [expr {$bx2 * $scale}] [expr {$by2 * $scale}]]
        set generated($key) [list $child $labels $bbox]
    }
    lassign $generated($key) child labels bbox
    set ::last_bbox $bbox
    # x given as {left X}: the device's left edge at X
    if {[llength $x] == 2} {set x [expr {[lindex $x 1] - [lindex $bbox 0]}]}
    getcell $child child 0 0 parent $x $y
    identify $inst
    select clear
    set pins {}
    foreach {name lx ly} $labels {
        dict set pins $name [list [expr {$x + $lx}] [expr {$y + $ly}]]
    }
    return $pins
}

# bottom gate contact, widened for its minimum area (mirror of the top one about yc)
proc gate_pad {pin yc} {
    lassign $pin x y
    set yb [expr {2 * $yc - $y}]
    rect metal1 [expr {$x - 0.4}] [expr {$yb - 0.08}] [expr {$x + 0.4}] [expr {$yb + 0.08}]
}

# gate pin: a via up from 0.35 um above the top gate contact, clear of the drain and source pads
proc gate_via {pin} {
    lassign $pin x y
    rect metal1 [expr {$x - 0.15}] [expr {$y - 0.08}] [expr {$x + 0.15}] [expr {$y + 0.5}]
    via 1 $x [expr {$y + 0.35}]
    return [list $x [expr {$y + 0.35}]]
}

# well or substrate tap strip along x at y
proc tap {contact implant x1 x2 y} {
    rect $implant $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.15}] [expr {$y - 0.08}] [expr {$x2 - 0.15}] [expr {$y + 0.08}]
    rect metal1 [expr {$x1 + 0.05}] [expr {$y - 0.15}] [expr {$x2 - 0.05}] [expr {$y + 0.15}]
}

# metal2 stub from a pin to a metal3 track at y
proc drop {pin y} {
    lassign $pin x py
    vwire metal2 $x $py $y 0.2
    via 2 $x $y
}

# drain or source pin: metal1 widened outwards (side -1 or 1) for its minimum area, then the stub
proc drop_sd {pin y side} {
    lassign $pin x py
    rect metal1 $x [expr {$py - 0.08}] [expr {$x + $side * 0.4}] [expr {$py + 0.08}]
    drop $pin $y
}

# metal3 track between the x of its taps
proc track {y xs} {
    set xs [lsort -real $xs]
    hwire metal3 [lindex $xs 0] [lindex $xs end] $y
}

# metal4 riser at x joining metal3 tracks at the given y
proc riser {x ys {top ""}} {
    set ys [lsort -real $ys]
    set y2 [expr {$top eq "" ? [lindex $ys end] : $top}]
    vwire metal4 $x [lindex $ys 0] $y2
    foreach y $ys {via 3 $x $y}
}

# ---- bootstrapped switch ---------------------------------------------------------------------------
set mos_common {l 0.13 nf 1 guard 0 viagate 0}

proc draw_bsw {name w {coupling 0} {coupled B}} {
    global mos_common boot_side out_dir
    load $name
    set width 20.8
    set height 33.6

    # tracks: below the NMOS row (drains and sources, the ports' side), above it (NMOS gates,
    # then PMOS drains and sources), above the PMOS row (PMOS gates). On a read switch B is RB,
    # kept between BO lines (VR2, VR); elsewhere VSSB keeps B off VR.
    if {$coupled eq "A"} {
        set tb {A 0.8 VSS 1.4 VR2 2.0 B 2.6 VR 3.2 VL 3.8 NC 4.4 N 5.0 Y 5.6 G 6.2}
    } else {
        set tb {A 0.8 VSS 1.4 B 2.0 VSSB 2.6 VR 3.2 VL 3.8 NC 4.4 N 5.0 Y 5.6 G 6.2}
    }
    set yn 8.2
    set tm {G 10.2 ENB 10.8 VDD 11.4 EN 12.0 VDDP 12.8 P 13.4 GP 14.0 Y 14.6}
    set yp 16.2
    set tt {G 18.2 Y 18.8 EN 19.4}
    set ycap 23.2

    # risers and ports (x)
    array set rx {EN 0.3 ENB 0.9 G 1.5 N 2.1 Y 2.7 P 3.3
                  A 16.6 VSS 17.2 B 17.8 VSS2 18.4 VL 19.0 VR 19.6 VDD 20.2}

    # NMOS row
    set n(MN1) [device sg13_lv_nmos mn1 1.2 $yn w 0.5 {*}$mos_common]
    set n(MN4) [device sg13_lv_nmos mn4 3.5 $yn w 0.5 {*}$mos_common]
    set n(MN5) [device sg13_lv_nmos mn5 5.8 $yn w 0.3 {*}$mos_common]
    set n(MN6) [device sg13_lv_nmos mn6 8.1 $yn w 0.3 {*}$mos_common]
    set n(MN3) [device sg13_lv_nmos mn3 10.4 $yn w 0.5 {*}$mos_common]
    set n(MN2) [device sg13_lv_nmos mn2 12.7 $yn w 0.5 {*}$mos_common]
    set n(MS)  [device sg13_lv_nmos ms 15.0 $yn w $w {*}$mos_common]
    # substrate tap under the row
    tap psc psd 0.6 15.8 [expr {$yn - 1.4}]
    via 1 15.765 [expr {$yn - 1.4}]
    drop [list 15.765 [expr {$yn - 1.4}]] [dict get $tb VSS]

    # NMOS drains (left) and sources (right): D, S, G nets
    set conn {MN1 {N VL ENB} MN4 {N VR G} MN5 {Y N EN} MN6 {Y N G} MN3 {G NC VDD} MN2 {NC VSS ENB} MS {B A G}}
    foreach {dev nets} $conn {
        lassign $nets dnet snet gnet
        drop_sd [dict get $n($dev) D] [dict get $tb $dnet] -1
        drop_sd [dict get $n($dev) S] [dict get $tb $snet] 1
        lappend taptb($dnet) [lindex [dict get $n($dev) D] 0]
        lappend taptb($snet) [lindex [dict get $n($dev) S] 0]
        gate_pad [dict get $n($dev) G] $yn
        set g [gate_via [dict get $n($dev) G]]
        drop $g [dict get $tm $gnet]
        lappend taptm($gnet) [lindex $g 0]
    }
    lappend taptb(VSS) 15.765
    if {[dict exists $tb VSSB]} {lappend taptb(VSSB) 14.5} else {lappend taptb(VR2) 14.5}

    # PMOS row: MP1 and MP2 in the well on P, MP3 in its own well on VDD
    set p(MP1) [device sg13_lv_pmos mp1 1.2 $yp w 0.5 {*}$mos_common]
    set p(MP2) [device sg13_lv_pmos mp2 3.5 $yp w 0.5 {*}$mos_common]
    set p(MP3) [device sg13_lv_pmos mp3 7.0 $yp w 0.3 {*}$mos_common]
    set ytap [expr {$yp + 1.4}]
    rect nwell 0.0 [expr {$yp - 0.9}] 4.7 [expr {$ytap + 0.6}]
    rect nwell 5.6 [expr {$yp - 0.9}] 8.4 [expr {$ytap + 0.6}]
    tap nsc nsd 0.3 4.4 $ytap
    tap nsc nsd 6.0 8.0 $ytap
    via 1 0.435 $ytap
    drop [list 0.435 $ytap] [dict get $tm P]
    lappend taptm(P) 0.435
    via 1 6.235 $ytap
    drop [list 6.235 $ytap] [dict get $tm VDDP]
    lappend taptm(VDDP) 6.235
    set conn {MP1 {VDDP P G} MP2 {GP P Y} MP3 {Y VDDP EN}}
    foreach {dev nets} $conn {
        lassign $nets dnet snet gnet
        drop_sd [dict get $p($dev) D] [dict get $tm $dnet] -1
        drop_sd [dict get $p($dev) S] [dict get $tm $snet] 1
        lappend taptm($dnet) [lindex [dict get $p($dev) D] 0]
        lappend taptm($snet) [lindex [dict get $p($dev) S] 0]
        gate_pad [dict get $p($dev) G] $yp
        set g [gate_via [dict get $p($dev) G]]
        drop $g [dict get $tt $gnet]
        lappend taptt($gnet) [lindex $g 0]
    }

    # bootstrap capacitor: bottom plate N on metal5, top plate P on TopMetal1
    device cap_cmim cb [expr {2.0 + $boot_side / 2}] [expr {$ycap + $boot_side / 2}] w $boot_side l $boot_side
    set ybot [expr {$ycap - 0.6}]
    rect metal5 1.8 [expr {$ybot - 1.0}] 2.4 $ybot
    via 4 $rx(N) [expr {$ybot - 0.8}]
    set yi [expr {$ybot - 1.6}]
    rect metal5 [expr {$rx(P) - 0.5}] [expr {$yi - 0.5}] [expr {$rx(P) + 0.5}] [expr {$yi + 0.5}]
    rect via5 [expr {$rx(P) - 0.31}] [expr {$yi - 0.31}] [expr {$rx(P) + 0.31}] [expr {$yi + 0.31}]
    rect metal6 [expr {$rx(P) - 0.82}] [expr {$yi - 0.82}] [expr {$rx(P) + 0.82}] [expr {$ycap + 1.0}]
    via 4 $rx(P) $yi

    # risers: net -> x, then the tracks each one joins; ports leave at the bottom edge, the
    # switch lines at the top edge
    set risers {
        EN  {0.3  {tm EN tt EN}}
        ENB {0.9  {tm ENB}}
        G   {1.5  {tb G tm G tm GP tt G}}
        N   {2.1  {tb N}}
        Y   {2.7  {tb Y tm Y tt Y}}
        P   {3.3  {tm P}}
        A   {16.6 {tb A}}
        VSS {17.2 {tb VSS}}
        B   {17.8 {tb B}}
        VSS2 {18.4 {tb VSS}}
        VR  {19.6 {tb VR}}
        VL  {19.0 {tb VL}}
        VDD {20.2 {tm VDD tm VDDP}}
    }
    if {[dict exists $tb VSSB]} {
        dict set risers VSS {17.2 {tb VSS tb VSSB}}
    } else {
        dict set risers VR {19.6 {tb VR tb VR2}}
    }
    foreach {net spec} $risers {
        lassign $spec x joins
        set ys {}
        foreach {ch tnet} $joins {
            lappend ys [dict get [set $ch] $tnet]
            lappend tap${ch}($tnet) $x
        }
        set ys [lsort -real $ys]
        set lo [lindex $ys 0]
        set hi [lindex $ys end]
        if {$net in {EN ENB}} {set hi [expr {$height - 0.15}]}
        if {$net eq "N"} {set hi [expr {$ybot - 0.8}]}
        if {$net eq "P"} {set hi $yi}
        if {$net in {A B VR VL VDD VSS VSS2}} {set lo 0.15}
        vwire metal4 $x $lo $hi
        foreach y $ys {via 3 $x $y}
        if {$net in {EN ENB}} {port_label $net metal4 $x [expr {$height - 0.15}]}
        if {$net in {A B VR VL VDD VSS}} {port_label $net metal4 $x 0.15}
        if {$net eq "VSS2"} {port_label VSS metal4 $x 0.15}
    }

    # coupling from ENB to the switched capacitor's node (A or B): a metal4 plate on ENB over a
    # metal3 plate on the node, sized to the wanted capacitance
    if {$coupling > 0} {
        set side [coupling_side $coupling]
        set xn 18.1
        set yc 28.0
        lappend taptb($coupled) $xn
        vwire metal2 $xn [dict get $tb $coupled] $yc 0.2
        via 2 $xn [dict get $tb $coupled]
        via 2 $xn $yc
        set x1 [expr {$xn - 0.15 - $side - 0.6}]
        rect metal3 $x1 [expr {$yc - $side / 2 - 0.3}] [expr {$xn + 0.15}] [expr {$yc + $side / 2 + 0.3}]
        set xp [expr {$x1 + 0.3}]
        rect metal4 $xp [expr {$yc - $side / 2}] [expr {$xp + $side}] [expr {$yc + $side / 2}]
        set ye [expr {$height - 0.9}]
        hwire metal4 0.9 [expr {$xp + 0.15}] $ye
        vwire metal4 [expr {$xp + 0.15}] $ye [expr {$yc + $side / 2 - 0.15}]
    }

    foreach ch {tb tm tt} {
        foreach {net y} [set $ch] {
            track $y [set tap${ch}($net)]
        }
    }
    save $out_dir/$name
    return [list $width $height]
}

# metal4-over-metal3 plate side (um) for a coupling capacitance (fF): C = 0.068 s^2 + 0.07 s,
# fitted on the extracted plates
proc coupling_side {c} {
    # small plates are mostly fringe: below 0.3 fF the fit reads 0.03 fF high
    set c [expr {$c < 0.3 ? $c - 0.03 : $c + 0.006}]
    return [expr {(-0.07 + sqrt(0.0049 + 0.272 * $c)) / 0.136}]
}

# ---- capacitor array -------------------------------------------------------------------------------
# 6 x 6 units: the inner 4 x 4 in common centroid (each capacitor once in every row and column),
# a ring of dummies with both plates on VSS. Bottom plates are joined into one VSS mesh. Each top
# plate drops through an island in the gap below it to its node's metal3 line, which runs under
# the bottom plates (a VSS shield) between VSS lines.
set centroid {
    {C0 C1 C2 C3}
    {C2 C3 C0 C1}
    {C1 C0 C3 C2}
    {C3 C2 C1 C0}
}
# offset of each node's line under a row, rotated from row to row so that every node's drops
# are equally long over the array
set line_offsets {-4.5 -1.5 1.5 4.5}
proc node_offset {node j} {
    set k [expr {([lsearch {C0 C1 C2 C3} $node] + $j - 1) % 4}]
    return [lindex $::line_offsets $k]
}
set shield_offsets {-6.0 -3.0 0.0 3.0 6.0}
array set trunk_x {C0 141.0 VSSA 142.0 C1 143.0 VSSB 144.0 C2 145.0 VSSC 146.0 C3 147.0 VSS 148.0}

proc draw_array {} {
    global unit_side unit_pitch centroid shield_offsets trunk_x
    set half [expr {$unit_side / 2 + 0.6}]
    set gap_mid [expr {$unit_pitch / 2}]
    for {set i 0} {$i < 6} {incr i} {
        for {set j 0} {$j < 6} {incr j} {
            set xc [expr {11.5 + $unit_pitch * $i}]
            set yc [expr {11.5 + $unit_pitch * $j}]
            device cap_cmim cu_${i}_$j $xc $yc w $unit_side l $unit_side

            # top plate tab down into the gap
            set xt [expr {$xc - 5.0}]
            set yi [expr {$yc - $gap_mid}]
            rect metal6 [expr {$xt - 0.82}] [expr {$yi - 0.82}] [expr {$xt + 0.82}] [expr {$yc - $half + 1.2}]
            rect via5 [expr {$xt - 0.31}] [expr {$yi - 0.31}] [expr {$xt + 0.31}] [expr {$yi + 0.31}]
            if {$i == 0 || $i == 5 || $j == 0 || $j == 5} {
                rect metal5 [expr {$xt - 0.5}] [expr {$yi - 0.5}] [expr {$xt + 0.5}] [expr {$yc - $half}]
            } else {
                set node [lindex $centroid [expr {$j - 1}] [expr {$i - 1}]]
                rect metal5 [expr {$xt - 0.5}] [expr {$yi - 0.5}] [expr {$xt + 0.5}] [expr {$yi + 0.5}]
                via 4 $xt $yi
                set yl [expr {$yc + [node_offset $node $j]}]
                vwire metal4 $xt $yi $yl
                via 3 $xt $yl
            }

            # bottom plate mesh
            if {$i < 5} {
                rect metal5 [expr {$xc + $half}] [expr {$yc - 2}] [expr {$xc + $unit_pitch - $half}] [expr {$yc + 2}]
            }
            if {$j < 5} {
                rect metal5 [expr {$xc + 3}] [expr {$yc + $half}] [expr {$xc + 7}] [expr {$yc + $unit_pitch - $half}]
            }
        }
    }

    # TopMetal1 VSS shields in the gaps between top plates, tied down to the plate mesh
    set w 1.64
    for {set i 0} {$i < 5} {incr i} {
        set xs [expr {11.5 + $unit_pitch * $i + $gap_mid}]
        rect metal6 [expr {$xs - $w / 2}] 0.0 [expr {$xs + $w / 2}] [expr {6 * $unit_pitch}]
        for {set j 0} {$j < 6} {incr j} {
            set y [expr {11.5 + $unit_pitch * $j}]
            rect via5 [expr {$xs - 0.31}] [expr {$y - 0.31}] [expr {$xs + 0.31}] [expr {$y + 0.31}]
        }
    }
    for {set j 0} {$j < 5} {incr j} {
        set yg [expr {11.5 + $unit_pitch * $j + $gap_mid}]
        for {set i 0} {$i < 6} {incr i} {
            set xc [expr {11.5 + $unit_pitch * $i}]
            # left of the tab of the unit above, then right of it
            set xt [expr {$xc - 5.0}]
            set x1 [expr {$i == 0 ? 0.0 : $xc - $gap_mid}]
            set x2 [expr {$i == 5 ? 6 * $unit_pitch : $xc + $gap_mid}]
            rect metal6 $x1 [expr {$yg - $w / 2}] [expr {$xt - 0.82 - 1.64}] [expr {$yg + $w / 2}]
            rect metal6 [expr {$xt + 0.82 + 1.64}] [expr {$yg - $w / 2}] $x2 [expr {$yg + $w / 2}]
            rect via5 [expr {$xc + 5 - 0.31}] [expr {$yg - 0.31}] [expr {$xc + 5 + 0.31}] [expr {$yg + 0.31}]
        }
    }

    # node lines and VSS lines under the inner rows, trunks at the right. A node line starts at
    # its unit's drop; each node has one unit in every column, so the lines add up to the same
    # length for all four nodes.
    set x0 [expr {11.5 + $unit_pitch - 6.0}]
    set ys(VSS) {}
    for {set j 1} {$j <= 4} {incr j} {
        set yc [expr {11.5 + $unit_pitch * $j}]
        for {set i 1} {$i <= 4} {incr i} {
            set node [lindex $centroid [expr {$j - 1}] [expr {$i - 1}]]
            set y [expr {$yc + [node_offset $node $j]}]
            hwire metal3 [expr {11.5 + $unit_pitch * $i - 5.0}] $trunk_x(C3) $y
            lappend ys($node) $y
        }
        foreach off $shield_offsets {
            set y [expr {$yc + $off}]
            hwire metal3 $x0 $trunk_x(VSS) $y
            lappend ys(VSS) $y
        }
        # plate mesh to the VSS trunk
        rect metal5 [expr {11.5 + $unit_pitch * 5}] [expr {$yc - 0.5}] [expr {$trunk_x(VSS) + 0.5}] [expr {$yc + 0.5}]
        via 4 $trunk_x(VSS) $yc
    }
    return [array get ys]
}

# ---- switch rows and the bus channel -----------------------------------------------------------------
set row_x0    150.0
set cell_w    20.8
set cell_h    33.6
set row1_y    31.1
set channel {BO2 RB BO VSS1 C0 VSS2 C1 VSS3 C2 VSS4 C3 VSS VREFN VREFP FB VDD}
set channel_y0 [expr {$row1_y + $cell_h + 1.2}]
proc channel_y {net} {
    global channel channel_y0
    return [expr {$channel_y0 + 0.8 * [lsearch $channel $net]}]
}
set row2_y [expr {[channel_y VDD] + 1.0}]

# switch: kind, lines (EN, ENB), nets of A B VR
set row1 {
    S01 sh {S01 S01B} {C0 C1 BO}
    S02 sh {S02 S02B} {C0 C2 BO}
    S03 sh {S03 S03B} {C0 C3 BO}
    S12 sh {S12 S12B} {C1 C2 BO}
    S13 sh {S13 S13B} {C1 C3 BO}
    S23 sh {S23 S23B} {C2 C3 BO}
    RD0 rd {RD0 RD0B} {C0 RB BO}
    RD1 rd {RD1 RD1B} {C1 RB BO}
    RD2 rd {RD2 RD2B} {C2 RB BO}
    RD3 rd {RD3 RD3B} {C3 RB BO}
}
set row2 {
    IN0 in {IN0 IN0B} {VREFP C0 VREFP}
    IN1 in {IN1 IN1B} {VREFN C1 VREFN}
    IN2 in {IN2 IN2B} {VREFP C2 VREFP}
    IN3 in {IN3 IN3B} {VREFN C3 VREFN}
    WR0 wr {WR0 WR0B} {BO C0 BO}
    WR1 wr {WR1 WR1B} {BO C1 BO}
    WR2 wr {WR2 WR2B} {BO C2 BO}
    WR3 wr {WR3 WR3B} {BO C3 BO}
    FB  fb {AZB AZ}   {BO FB BO}
}
array set port_x {EN 0.3 ENB 0.9 A 16.6 VSS 17.2 B 17.8 VSS2 18.4 VL 19.0 VR 19.6 VDD 20.2}

# one row of switches; row 1 is turned by 180 degrees so that its ports face the channel
proc draw_row {row y turned} {
    global row_x0 cell_w cell_h port_x
    set k 0
    set taps {}
    foreach {name kind lines nets} $row {
        set x0 [expr {$row_x0 + $cell_w * $k}]
        if {$turned} {
            getcell bsw_$kind 180 child 0 0 parent [expr {$x0 + $cell_w}] [expr {$y + $cell_h}]
        } else {
            getcell bsw_$kind child 0 0 parent $x0 $y
        }
        identify x[string tolower $name]
        select clear
        lassign $nets a b vr
        set vss [expr {$turned ? "VSS1" : "VSS"}]
        # VSS2 runs through the whole channel beside B, as a shield, joined to both outer VSS tracks
        set far [expr {$turned ? "VSS" : "VSS1"}]
        foreach {port net} [list A $a B $b VR $vr VL VREFN VDD VDD VSS $vss VSS2 $far] {
            set ty [channel_y $net]
            if {$port eq "VSS2"} {
                set tx [expr {$turned ? $x0 + $cell_w - $port_x($port) : $x0 + $port_x($port)}]
                via 3 $tx [channel_y $vss]
                lappend taps $vss $tx
            }
            if {$turned} {
                set x [expr {$x0 + $cell_w - $port_x($port)}]
                vwire metal4 $x [expr {$y + $cell_h - 0.15}] $ty
            } else {
                set x [expr {$x0 + $port_x($port)}]
                vwire metal4 $x [expr {$y + 0.15}] $ty
            }
            via 3 $x $ty
            lappend taps $net $x
        }

        # switch lines leave at the outer edge, labelled on a stub of their own
        foreach port {EN ENB} line $lines {
            if {$turned} {
                set x [expr {$x0 + $cell_w - $port_x($port)}]
                vwire metal4 $x [expr {$y + 0.15}] [expr {$y - 0.6}]
                port_label $line metal4 $x [expr {$y - 0.6}]
            } else {
                set x [expr {$x0 + $port_x($port)}]
                vwire metal4 $x [expr {$y + $cell_h - 0.15}] [expr {$y + $cell_h + 0.6}]
                port_label $line metal4 $x [expr {$y + $cell_h + 0.6}]
            }
        }
        incr k
    }
    return $taps
}

# ---- top level ---------------------------------------------------------------------------------------
proc draw_top {} {
    global switch_w switch_coupling row1 row2 row1_y row2_y trunk_x channel out_dir
    foreach kind {rd wr in sh fb} {
        draw_bsw bsw_$kind $switch_w($kind) $switch_coupling($kind) [expr {$kind eq "rd" ? "A" : "B"}]
    }
    load dac_core
    array set lines [draw_array]
    foreach {net x} [concat [draw_row $row1 $row1_y 1] [draw_row $row2 $row2_y 0]] {
        lappend taps($net) $x
    }

    # buffer, joined to the channel (RB, FB, VREFN, VDD, VSS, BO) and to the FB switch's lines
    draw_buffer
    array set inner {INP RB FB FB VAZ VREFN VDD VDD VSS VSS BO BO BO2 BO2}
    foreach {net x} [finish_buffer] {
        if {[info exists inner($net)]} {lappend taps($inner($net)) $x}
    }
    # a BO track beside RB, as long as it, and a Metal2 BO shield under both
    lappend taps(BO2) {*}$taps(RB)
    set xs [lsort -real $taps(RB)]
    set x1 [lindex $xs 0]
    set x2 [lindex $xs end]
    rect metal2 [expr {$x1 - 0.3}] [expr {[channel_y BO2] - 0.15}] [expr {$x2 + 0.3}] [expr {[channel_y RB] + 0.3}]
    foreach x [list $x1 $x2] {via 2 $x [channel_y BO2]}
    set xfb [expr {$::row_x0 + $::cell_w * 8}]
    foreach line {AZB AZ} port {EN ENB} y [list [expr {$::az_y + 0.8}] $::az_y] {
        set x [expr {$xfb + $::port_x($port)}]
        vwire metal4 $x [expr {$row2_y + $::cell_h}] $y
        via 3 $x $y
        hwire metal3 $x [riser_x $line] $y
    }

    # trunks from the array into the channel, all as long as the longest; VSS between them
    set all {}
    foreach net {C0 C1 C2 C3 VSS} {lappend all {*}$lines($net) [channel_y $net]}
    set all [lsort -real $all]
    set lo [lindex $all 0]
    set hi [lindex $all end]
    foreach net {C0 C1 C2 C3} {
        vwire metal4 $trunk_x($net) $lo $hi
        foreach y [concat $lines($net) [channel_y $net]] {via 3 $trunk_x($net) $y}
        lappend taps($net) $trunk_x($net) [expr {$::row_x0 + 10 * $::cell_w}]
    }
    set shields {VSS1 VSS2 VSS3 VSS4 VSS}
    foreach net {VSSA VSSB VSSC VSS} {
        vwire metal4 $trunk_x($net) $lo $hi
        foreach y $lines(VSS) {via 3 $trunk_x($net) $y}
    }
    foreach net $shields {
        via 3 $trunk_x(VSS) [channel_y $net]
        lappend taps($net) $trunk_x(VSS) [expr {$::row_x0 + 10 * $::cell_w}]
    }

    foreach net $channel {
        if {[info exists taps($net)]} {track [channel_y $net] $taps($net)}
    }
    foreach net {VDD VSS VREFP VREFN RB BO} {
        set xs [lsort -real $taps($net)]
        port_label $net metal3 [lindex $xs end] [channel_y $net]
    }
    save $out_dir/dac_core
}

# ---- buffer -----------------------------------------------------------------------------------------
# Rows of devices between metal3 channels, drains and sources on one side of a row and gates on
# the other. Nets that meet in several channels are joined by metal4 risers at the left of the
# block; the booster nodes GX and GD stay in one channel.

# a row of MOS devices from x0; items: inst kind {D G S} (sizes from buffer_size), or gap width
proc mos_row {x0 y items below above {gates_down 0}} {
    global chan taps
    # with gates_down, drains and sources rise to the channel "above" and gates drop to "below"
    if {$gates_down} {lassign [list $above $below] below above}
    set x $x0
    foreach item $items {
        if {[lindex $item 0] eq "gap"} {
            set x [expr {$x + [lindex $item 1]}]
            continue
        }
        lassign $item inst kind nets
        lassign $::buffer_size($inst) wf l nf
        set params [list w $wf l $l nf $nf guard 0 viagate 0]
        if {$nf > 1} {lappend params conn_gates 1}
        set pins [device $kind $inst [list left $x] $y {*}$params]
        lassign $::last_bbox bx1 by1 bx2 by2
        set ::dev_left($inst) $x
        set ::dev_right($inst) [expr {$x + $bx2 - $bx1}]
        lassign $nets dnet gnet snet
        if {$nf == 1} {
            set sd [list [dict get $pins D] $dnet -1 [dict get $pins S] $snet 1]
        } else {
            lassign [dict get $pins D0] fx fy
            set pitch [expr {[lindex [dict get $pins S1] 0] - $fx}]
            set sd {}
            for {set k 0} {$k <= $nf} {incr k} {
                lappend sd [list [expr {$fx + $k * $pitch}] $fy] [expr {$k % 2 ? $snet : $dnet}] 0
            }
        }
        foreach {pin net side} $sd {
            if {$side != 0} {
                drop_sd $pin [dict get $chan($below) $net] $side
            } else {
                drop $pin [dict get $chan($below) $net]
            }
            lappend taps($below,$net) [lindex $pin 0]
        }
        if {$gates_down} {
            lassign [dict get $pins G] gx gy
            set gy [expr {2 * $y - $gy}]
            if {$nf == 1} {gate_pad [list $gx $gy] $y}
            rect metal1 [expr {$gx - 0.15}] [expr {$gy - 0.5}] [expr {$gx + 0.15}] [expr {$gy + 0.08}]
            via 1 $gx [expr {$gy - 0.35}]
            set g [list $gx [expr {$gy - 0.35}]]
        } else {
            if {$nf == 1} {gate_pad [dict get $pins G] $y}
            set g [gate_via [dict get $pins G]]
        }
        drop $g [dict get $chan($above) $gnet]
        lappend taps($above,$gnet) [lindex $g 0]
        set x [expr {$x + $bx2 - $bx1 + 0.8}]
    }
    return $x
}

# well (or substrate) tap strip across x1..x2 at y, joined to a track of net in channel
proc row_tap {kind x1 x2 y net channel} {
    global chan taps
    if {$kind eq "n"} {tap nsc nsd $x1 $x2 $y} else {tap psc psd $x1 $x2 $y}
    set xv [expr {$x1 + 0.25}]
    via 1 $xv $y
    drop [list $xv $y] [dict get $chan($channel) $net]
    lappend taps($channel,$net) $xv
}

# half the widest finger among the given buffer devices
proc half_height {insts} {
    set w 0
    foreach inst $insts {set w [expr {max($w, [lindex $::buffer_size($inst) 0])}]}
    return [expr {$w / 2.0}]
}

# channel: nets from the bottom at 0.8 um pitch
proc make_channel {name y0 nets} {
    global chan
    set chan($name) {}
    set k 0
    foreach net $nets {
        dict set chan($name) $net [expr {$y0 + 0.8 * $k}]
        incr k
    }
    return [expr {$y0 + 0.8 * ($k - 1)}]
}

set buffer_x0 [expr {$row_x0 + 10 * $cell_w + 18.0}]
set buffer_y0 56.5
set riser_order {BO INP FB AZ AZB VAZ VSS VDD IB NB FX FD X DL OUT TAIL TAILA DH DX1 DX2}
proc riser_x {net} {
    return [expr {$::buffer_x0 - 13.5 + 0.6 * [lsearch $::riser_order $net]}]
}

proc draw_buffer {} {
    global chan taps buffer_x0 buffer_y0
    array unset chan
    array unset taps
    set x0 $buffer_x0

    # channels and rows, bottom up; VSSn are shields between nets that must not couple (the
    # output and the sinks' bias, the folding nodes, X and DL, the held C_az and FB). The NMOS
    # row has its gates below it, so that its drains and sources meet those of the input row in
    # one channel and the folding nodes stay short; the NMOS row's band holds the top channel.
    set cg {NB VSS GX GD VDD VSS1 FX VSS2 FD VSS3 AZ AZB VSS4 IB}
    set y0 [expr {[channel_y BO2] - 0.5 - 0.8 * ([llength $cg] - 1)}]
    set buffer_y0 $y0
    # half heights of the rows from their widest fingers; the NMOS row's band must hold the
    # top channel, so it is never under 5 um
    set hn [expr {max(5.0, [half_height {xns1 xns2 xno xnr xnc1 xb1 xb2 xnc2 xsaz xsac xsam xdaz xsfb}])}]
    set hp2 [half_height {xm1a xm2a xm2b xm1b xmc1 xmc2 xa1 xa2 xcl1 xcl2}]
    set hp1 [half_height {xpr xpn xpt xpa xp3 xpc3 xp4 xpc4 xp6}]
    set hb [half_height {xpb1 xpb2}]
    set top [make_channel cg $y0 $cg]
    set yn [expr {$top + $hn + 2.0}]
    set top [make_channel c1l [expr {$yn + $hn + 1.1}] {VSS FX VSS1 FD VSS2 OUT VSS3 NB VSS4 X VSS5 DL VSS6 FB VAZ AZM VDD IB VSS7 CAZ VSS8}]
    set top [make_channel c1u [expr {$top + 0.8}] {DX1 VSS1 FX VSS2 FD VSS3 DX2 TAIL TAILA VSS}]
    set yp2 [expr {$top + $hp2 + 1.0}]
    set top [make_channel c2l [expr {$yp2 + $hp2 + 1.2}] {FBL INP FB VAZ VSS TAIL DX1 DX2 TAILA FX VSS2 FD}]
    set top [make_channel c2u [expr {$top + 0.8}] {IB VDD NB VSS1 TAIL VSS2 TAILA A3 DH A4 VSS3 X VSS4 OUT VSS}]
    # the FB switch's lines arrive over the top PMOS row, clear of every channel
    set ::az_y [expr {$top + 2.0}]
    set yp1 [expr {$top + $hp1 + 1.0}]
    set top [make_channel c3 [expr {$yp1 + $hp1 + 2.0}] {IB DH VDD DL VSS1 X VSS2}]
    set c3top $top

    # NMOS row: sinks, output sink, reference, cascodes with their boosters, auto-zero switches
    set nrow {
        {xns1 sg13_lv_nmos {FX NB VSS}}
        {xns2 sg13_lv_nmos {FD NB VSS}}
        {xno sg13_lv_nmos {OUT NB VSS}}
        {xnr sg13_lv_nmos {NB NB VSS}}
        {xnc1 sg13_lv_nmos {X GX FX}}
    }
    set xe [mos_row $x0 $yn $nrow cg c1l 1]
    # the boosters and their loads face the other way, so that every tap of GX and GD lies in
    # the channel below the row
    set xe [mos_row $xe $yn {
        {xb1 sg13_lv_nmos {GX FX VSS}}
        {gap 2.0}
        {xpb1 sg13_lv_pmos {GX IB VDD}}
        {xpb2 sg13_lv_pmos {GD IB VDD}}
        {gap 2.0}
        {xb2 sg13_lv_nmos {GD FD VSS}}
    } cg c1l 0]
    # the auto-zero chain from OUT to CAZ, in that order, so that the quiet AZM and VAZ stubs
    # stand between the OUT stub and the CAZ stubs
    set xe [mos_row $xe $yn {
        {xnc2 sg13_lv_nmos {DL GD FD}}
        {gap 1.2}
        {xsfb sg13_lv_nmos {FB AZ VAZ}}
        {xsaz sg13_lv_nmos {OUT AZ AZM}}
        {xsam sg13_lv_nmos {AZM AZB VAZ}}
        {xsac sg13_lv_nmos {AZM AZ CAZ}}
        {xdaz sg13_lv_nmos {CAZ AZB CAZ}}
    } cg c1l 1]
    row_tap p [expr {$x0 - 0.6}] $xe [expr {$yn - $hn - 1.2}] VSS cg
    # booster loads in a well of their own beside their boosters, to keep GX and GD short
    set x1 [expr {$::dev_left(xpb1) - 0.8}]
    set x2 [expr {$::dev_right(xpb2) + 0.8}]
    rect nwell $x1 [expr {$yn - $hb - 1.25}] $x2 [expr {$yn + $hb + 2.05}]
    row_tap n [expr {$x1 + 0.4}] [expr {$x2 - 0.4}] [expr {$yn + $hb + 1.35}] VDD c1l

    # PMOS row in wells of their own: input pair (ABBA), input cascodes, nulling pair, clamps
    set groups {
        TAIL  {{xm1a sg13_lv_pmos {DX1 INP TAIL}} {xm2a sg13_lv_pmos {DX2 FB TAIL}}
               {xm2b sg13_lv_pmos {DX2 FB TAIL}} {xm1b sg13_lv_pmos {DX1 INP TAIL}}}
        DX1   {{xmc1 sg13_lv_pmos {FX FB DX1}}}
        DX2   {{xmc2 sg13_lv_pmos {FD FB DX2}}}
        TAILA {{xa1 sg13_lv_pmos {FX VAZ TAILA}} {xa2 sg13_lv_pmos {FD CAZ TAILA}}}
        FX    {{xcl1 sg13_lv_pmos {VSS VSS FX}}}
        FD    {{xcl2 sg13_lv_pmos {VSS VSS FD}}}
    }
    set x $x0
    foreach {well items} $groups {
        if {$well eq "TAILA"} {
            # C_az's device has its gate below, on the CAZ track that runs to C_az alone
            set xe [mos_row $x $yp2 [lrange $items 0 0] c1u c2l]
            set xe [mos_row $xe $yp2 [lrange $items 1 1] c1l c2l 1]
        } else {
            set xe [mos_row $x $yp2 $items c1u c2l]
        }
        rect nwell [expr {$x - 1.0}] [expr {$yp2 - $hp2 - 1.0}] [expr {$xe + 0.6}] [expr {$yp2 + $hp2 + 2.0}]
        row_tap n [expr {$x - 0.6}] $xe [expr {$yp2 + $hp2 + 1.2}] $well c2l
        set x [expr {$xe + 2.5}]
    }

    # PMOS row on VDD: references, tails, cascode mirror, output driver
    set prow {
        {xpr sg13_lv_pmos {IB IB VDD}}
        {xpn sg13_lv_pmos {NB IB VDD}}
        {xpt sg13_lv_pmos {TAIL IB VDD}}
        {xpa sg13_lv_pmos {TAILA IB VDD}}
        {xp3 sg13_lv_pmos {A3 DH VDD}}
        {xpc3 sg13_lv_pmos {DH DL A3}}
        {xp4 sg13_lv_pmos {A4 DH VDD}}
        {xpc4 sg13_lv_pmos {X DL A4}}
        {xp6 sg13_lv_pmos {OUT X VDD}}
    }
    set xe [mos_row $x0 $yp1 $prow c2u c3]
    rect nwell [expr {$x0 - 1.0}] [expr {$yp1 - $hp1 - 1.0}] [expr {$xe + 0.6}] [expr {$yp1 + $hp1 + 2.0}]
    row_tap n [expr {$x0 - 0.6}] $xe [expr {$yp1 + $hp1 + 1.2}] VDD c3

    # resistors beside the upper PMOS rows, capacitors at the right
    set xr [expr {$buffer_x0 + 114.0}]
    lassign $::buffer_passive(xr3) rw rl
    set r [device rppd xr3 $xr $yp1 w $rw l $rl bar 0]
    drop [dict get $r R1] [dict get $chan(c3) DL]
    drop [dict get $r R2] [dict get $chan(c2u) DH]
    lappend taps(c3,DL) [lindex [dict get $r R1] 0]
    lappend taps(c2u,DH) [lindex [dict get $r R2] 0]
    resistor_ring $xr $yp1 $rw c2u
    lassign $::buffer_passive(xrz) rw rl
    set r [device rppd xrz [expr {$xr + 8.0}] $yp1 w $rw l $rl bar 0]
    set ycz [expr {[dict get $chan(c3) IB] - 0.8}]
    drop [dict get $r R1] $ycz
    drop [dict get $r R2] [dict get $chan(c2u) OUT]
    lappend taps(c2u,OUT) [lindex [dict get $r R2] 0]
    resistor_ring [expr {$xr + 8.0}] $yp1 $rw c2u
    set cz [list [lindex [dict get $r R1] 0]]

    # C_az: top plate on CAZ, bottom plate on VSS
    set side $::buffer_passive(xcaz)
    set xc [expr {$buffer_x0 + 149.0}]
    set yc [expr {$buffer_y0 + 30.0}]
    device cap_cmim xcaz $xc $yc w $side l $side
    set xt [top_plate_drop $xc $yc $side [dict get $chan(c1l) CAZ]]
    lappend taps(c1l,CAZ) $xt
    bottom_plate_drop [expr {$xt + 3.0}] $yc $side [dict get $chan(c1l) VSS]
    lappend taps(c1l,VSS) [expr {$xt + 3.0}]

    # C_c in two units: top plate on CZ, bottom plate on X
    set side $::buffer_passive(xcc)
    foreach inst {xcca xccb} xc [list [expr {$buffer_x0 + 142.0}] [expr {$buffer_x0 + 168.0}]] {
        set yc [expr {$c3top + 15.0}]
        device cap_cmim $inst $xc $yc w $side l $side
        set xt [top_plate_drop $xc $yc $side $ycz]
        lappend cz $xt
        bottom_plate_drop [expr {$xt + 3.0}] $yc $side [dict get $chan(c3) X]
        lappend taps(c3,X) [expr {$xt + 3.0}]
    }
    track $ycz $cz
    return [list $yn $yp1 $yp2]
}

# top plate tab down to an island below the bottom plate, then metal4 to a track at y
proc top_plate_drop {xc yc side y} {
    set xt [expr {$xc - $side / 2 + 3.0}]
    set ybot [expr {$yc - $side / 2 - 0.6}]
    set yi [expr {$ybot - 1.5}]
    rect metal6 [expr {$xt - 0.82}] [expr {$yi - 0.82}] [expr {$xt + 0.82}] [expr {$ybot + 1.2}]
    rect via5 [expr {$xt - 0.31}] [expr {$yi - 0.31}] [expr {$xt + 0.31}] [expr {$yi + 0.31}]
    rect metal5 [expr {$xt - 0.5}] [expr {$yi - 0.5}] [expr {$xt + 0.5}] [expr {$yi + 0.5}]
    via 4 $xt $yi
    vwire metal4 $xt $yi $y
    via 3 $xt $y
    return $xt
}

# bottom plate tab down, then metal4 to a track at y
proc bottom_plate_drop {x yc side y} {
    set ybot [expr {$yc - $side / 2 - 0.6}]
    rect metal5 [expr {$x - 0.5}] [expr {$ybot - 2.5}] [expr {$x + 0.5}] $ybot
    via 4 $x [expr {$ybot - 2.2}]
    vwire metal4 $x [expr {$ybot - 2.2}] $y
    via 3 $x $y
}

# resistor guard ring, from its left side at the body's middle, to VSS in a channel
proc resistor_ring {x y w channel} {
    global chan taps
    set xv [expr {$x - $w / 2 - 0.56}]
    via 1 $xv $y
    drop [list $xv $y] [dict get $chan($channel) VSS]
    lappend taps($channel,VSS) $xv
}

# risers at the left of the buffer; joins to the top-level channel returned as {net x ...}
proc finish_buffer {} {
    global chan taps
    set k 0
    foreach net $::riser_order {
        set rx($net) [riser_x $net]
    }
    set rx(GX) [expr {$::dev_right(xb1) + 0.6}]
    set rx(GD) [expr {$::dev_right(xpb2) + 1.4}]
    # joins outside the buffer: net -> {top-level net, y}
    array set outside [list INP [channel_y RB] FB [channel_y FB] VAZ [channel_y VREFN] \
        VDD [channel_y VDD] VSS [channel_y VSS] BO [channel_y BO] AZ $::az_y AZB [expr {$::az_y + 0.8}]]
    # shields run the width of their channel from the VSS riser
    foreach ch [array names chan] {
        set xmax $rx(VSS)
        foreach key [array names taps $ch,*] {
            foreach x $taps($key) {set xmax [expr {max($xmax, $x)}]}
        }
        foreach net [dict keys $chan($ch)] {
            if {[regexp {^VSS\d$} $net]} {set taps($ch,$net) [list $rx(VSS) $xmax]}
        }
    }
    # a line on FB under the input's track, as long as it
    set xmax $rx(INP)
    foreach x $taps(c2l,INP) {set xmax [expr {max($xmax, $x)}]}
    set taps(c2l,FBL) [list $rx(FB) $xmax]

    set joins {}
    foreach net [array names rx] {
        set ys {}
        set keys [array names taps *,$net]
        if {$net eq "FB"} {lappend keys c2l,FBL}
        if {$net eq "VSS"} {set keys [array names taps -regexp {,VSS\d?$}]}
        foreach key $keys {
            lassign [split $key ,] ch tnet
            lappend ys [dict get $chan($ch) $tnet]
            lappend taps($key) $rx($net)
        }

        if {[info exists outside($net)]} {
            lappend ys $outside($net)
            lappend joins $net $rx($net)
        }
        if {$net eq "BO"} {
            lappend ys [channel_y BO2]
            lappend joins BO2 $rx($net)
        }
        if {[llength $ys] < 2 && ![info exists outside($net)]} continue
        set ys [lsort -real $ys]
        # the BO riser is a shield beside the input's riser, as long as it
        set top [expr {$net eq "BO" ? [dict get $chan(c2l) FB] : [lindex $ys end]}]
        vwire metal4 $rx($net) [lindex $ys 0] $top
        foreach y $ys {via 3 $rx($net) $y}
        if {$net eq "IB"} {port_label IB metal4 $rx($net) [lindex $ys end]}
        if {$net eq "OUT"} {port_label BOUT metal4 $rx($net) [lindex $ys end]}
    }
    foreach key [array names taps] {
        lassign [split $key ,] ch net
        track [dict get $chan($ch) $net] $taps($key)
    }
    return $joins
}
