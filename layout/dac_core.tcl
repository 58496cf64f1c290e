# ------------------------------------------------------------------------------------------------
# dac_core.tcl : DAC core with its buffer, drawn on the PDK's own device generators
# ------------------------------------------------------------------------------------------------

# ---- sizes ---------------------------------------------------------------------------------------
# switch kind     main w (um)  coupling from ENB to the capacitor node (fF, 0 = none)
array set switch_w        {rd 0.15  wr 1.0   in 0.8   sh 0.3   fb 1.0}
array set switch_coupling {rd 0.10  wr 0.85  in 0.66  sh 0     fb 0}

set unit_side   18.25   ;# capacitor unit, four a 2 pF capacitor
set unit_pitch  23.0
set boot_side   8.0     ;# bootstrap capacitor of bsw

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out_dir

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
# name -> {x y}; multi-finger drains and sources keep the generator's names (D0, S1, ...).
proc device {kind inst x y args} {
    global out_dir
    box 0 0 0 0
    magic::gencell sg13g2::$kind $inst {*}$args
    set child [instance list celldef $inst]
    cellname filepath $child $out_dir
    writeall force $child
    select cell $inst
    delete
    getcell $child child 0 0 parent $x $y
    identify $inst
    select clear
    set f [open $out_dir/$child.mag]; set text [read $f]; close $f
    set scale [expr {[regexp {magscale 1 2} $text] ? 0.005 : 0.01}]
    set pins {}
    foreach {all lx ly name} [regexp -all -inline {rlabel \S+ (-?\d+) (-?\d+) -?\d+ -?\d+ \d+ (\S+)} $text] {
        dict set pins $name [list [expr {$x + $lx * $scale}] [expr {$y + $ly * $scale}]]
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

proc draw_bsw {name w} {
    global mos_common boot_side
    load $name
    set width 20.0
    set height 33.0

    # tracks: below the NMOS row (drains and sources), above it (NMOS gates, then PMOS drains
    # and sources), above the PMOS row (PMOS gates and the bootstrap capacitor)
    set tb {VSS 0.8 A 1.4 B 2.0 VR 2.6 VL 3.2 NC 3.8 N 4.4 Y 5.0 G 5.6}
    set yn 7.6
    set tm {G 9.6 ENB 10.2 VDD 10.8 EN 11.4 VDDP 12.2 P 12.8 GP 13.4 Y 14.0}
    set yp 15.6
    set tt {G 17.6 Y 18.2 EN 18.8}
    set ycap 22.6

    # risers and ports (x)
    array set rx {EN 0.3 ENB 0.9 G 1.5 N 2.1 Y 2.7 P 3.3
                  A 16.6 B 17.2 VR 17.8 VL 18.4 VDD 19.0 VSS 19.6}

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

    # NMOS drains (left) and sources (right): D, S nets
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
    set c [device cap_cmim cb [expr {2.0 + $boot_side / 2}] [expr {$ycap + $boot_side / 2}] w $boot_side l $boot_side]
    set ybot [expr {$ycap - 0.6}]
    rect metal5 1.8 [expr {$ybot - 1.0}] 2.4 $ybot
    via 4 $rx(N) [expr {$ybot - 0.8}]
    set yi [expr {$ybot - 1.6}]
    rect metal5 [expr {$rx(P) - 0.5}] [expr {$yi - 0.5}] [expr {$rx(P) + 0.5}] [expr {$yi + 0.5}]
    rect via5 [expr {$rx(P) - 0.31}] [expr {$yi - 0.31}] [expr {$rx(P) + 0.31}] [expr {$yi + 0.31}]
    rect metal6 [expr {$rx(P) - 0.82}] [expr {$yi - 0.82}] [expr {$rx(P) + 0.82}] [expr {$ycap + 1.0}]
    via 4 $rx(P) $yi

    # risers: net -> x, then the tracks each one joins
    set risers {
        EN  {0.3  {tm EN tt EN}}
        ENB {0.9  {tm ENB}}
        G   {1.5  {tb G tm G tm GP tt G}}
        N   {2.1  {tb N}}
        Y   {2.7  {tb Y tm Y tt Y}}
        P   {3.3  {tm P}}
        A   {16.6 {tb A}}
        B   {17.2 {tb B}}
        VR  {17.8 {tb VR}}
        VL  {18.4 {tb VL}}
        VDD {19.0 {tm VDD tm VDDP}}
        VSS {19.6 {tb VSS}}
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
        if {$net in {EN ENB}} {set lo 0.15}
        if {$net eq "N"} {set hi [expr {$ybot - 0.8}]}
        if {$net eq "P"} {set hi $yi}
        if {$net in {A B VR VL VDD VSS}} {set hi [expr {$height - 0.15}]}
        vwire metal4 $x $lo $hi
        foreach y $ys {via 3 $x $y}
        if {$net in {EN ENB}} {port_label $net metal4 $x 0.15}
        if {$net in {A B VR VL VDD VSS}} {port_label $net metal4 $x [expr {$height - 0.15}]}
    }
    foreach ch {tb tm tt} {
        foreach {net y} [set $ch] {
            track $y [set tap${ch}($net)]
        }
    }
    save $name
    return [list $width $height]
}
