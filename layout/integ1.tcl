# integ1 layout

set row_gap 2.0
set track_pitch 1.0

# snap to the 5 nm grid
proc fmt {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

# Terminals of a flipped device are worked out in its unflipped frame and mirrored here.
set mirror ""
proc rect {layer x1 y1 x2 y2} {
    if {$::mirror ne ""} {
        set y1 [expr {2.0 * $::mirror - $y1}]
        set y2 [expr {2.0 * $::mirror - $y2}]
    }
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [fmt $x1]um [fmt $y1]um [fmt $x2]um [fmt $y2]um
    paint $layer
}

proc square {layer x y half} {
    set x [expr {round($x * 200.0) / 200.0}]
    set y [expr {round($y * 200.0) / 200.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    square m1 $x $y 0.16
    square m2 $x $y 0.16
    square via1 $x $y 0.13
}

proc via2 {x y} {
    square m2 $x $y 0.185
    square m3 $x $y 0.2
    square via2 $x $y 0.14
}

proc via3 {x y} {
    square m3 $x $y 0.2
    square m4 $x $y 0.2
    square via3 $x $y 0.16
}

proc via4 {x y} {
    square m4 $x $y 0.65
    square m5 $x $y 0.85
    square via4 $x $y 0.59
}

# read a cell's rectangles by layer, in um
proc read_mag {cell} {
    set f [open $cell.mag]
    set layer ""
    set shapes [dict create]
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend shapes $layer [list [expr {$a / 200.0}] [expr {$b / 200.0}] \
                [expr {$c / 200.0}] [expr {$d / 200.0}]]
        }
    }
    close $f
    return $shapes
}

# read instance placements
proc read_uses {cell} {
    set f [open $cell.mag]
    set uses [dict create]
    set name ""
    while {[gets $f line] >= 0} {
        if {[regexp {^use (\S+) +(\S+)} $line -> child name]} continue
        if {$name ne "" && [regexp {^transform 1 0 (-?\d+) 0 (-?1) (-?\d+)} $line -> dx sy dy]} {
            dict set uses $name [list $child [expr {$dx / 200.0}] [expr {$dy / 200.0}] [expr {$sy < 0}]]
            set name ""
        }
    }
    close $f
    return $uses
}

proc shifted {r dx dy} {
    lassign $r x1 y1 x2 y2
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

proc bounds {rects} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach r $rects {
        lassign $r a b c d
        set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

# Place a generator cell with its drawn bounds starting at x, with its bottom at y in the
# upper row or flipped with its top at y in the lower row; return its right edge.
set row upper
set row_low 0.0
set row_high 0.0
proc place {inst gen x y params} {
    box [fmt $x]um [fmt $y]um [fmt $x]um [fmt $y]um
    magic::gencell sky130::$gen $inst {*}$params
    select cell $inst
    if {$::row eq "lower"} {upsidedown}
    lassign [box values] bx1 by1 bx2 by2
    set dx [expr {$x - $bx1 / 200.0}]
    set dy [expr {$::row eq "lower" ? $y - $by2 / 200.0 : $y - $by1 / 200.0}]
    if {$dx > 0} {move e [fmt $dx]um} elseif {$dx < 0} {move w [fmt [expr {-$dx}]]um}
    if {$dy > 0} {move n [fmt $dy]um} elseif {$dy < 0} {move s [fmt [expr {-$dy}]]um}
    select clear
    set ::row_low [expr {min($::row_low, $by1 / 200.0 + $dy)}]
    set ::row_high [expr {max($::row_high, $by2 / 200.0 + $dy)}]
    return [expr {$x + ($bx2 - $bx1) / 200.0}]
}

# record a stub into the channel
set stubs {}
proc stub {net x y} {
    set half upper
    if {$::mirror ne ""} {
        set y [expr {2.0 * $::mirror - $y}]
        set half lower
    }
    lappend ::stubs [list $net $x $y $half]
}

# collect devices
set devices {}
set cursor 0.0

proc mos {inst gen w l nf d g s b} {
    set split [expr {$l < 0.3 && $nf > 1}]
    set fw [expr {double($w) / $nf}]
    set count [expr {$split ? $nf : 1}]
    set fingers [expr {$split ? 1 : $nf}]
    for {set i 0} {$i < $count} {incr i} {
        set name [expr {$split ? "${inst}_$i" : $inst}]
        set params [list w $fw l $l nf $fingers topc 0 botc 1 viagb 100]
        set right [place $name $gen $::cursor $::row_y $params]
        set ::cursor [expr {$right + $::row_gap}]
        lappend ::devices [list mos $name $d $g $s $b]
    }
}

proc res {inst l a b} {
    set right [place $inst sky130_fd_pr__res_high_po_0p35 $::cursor $::row_y [list l $l]]
    set ::cursor [expr {$right + 0.5}]
    lappend ::devices [list res $inst $a $b]
}

# Draw a resistor as a serpentine of equal segments joined at their ends.
proc res_chain {inst l count a b} {
    set names {}
    for {set i 0} {$i < $count} {incr i} {
        set right [place ${inst}_$i sky130_fd_pr__res_high_po_0p35 $::cursor $::row_y [list l [expr {$l / $count}]]]
        set ::cursor [expr {$right + 0.5}]
        lappend names ${inst}_$i
    }
    lappend ::devices [list chain $inst $a $b $names]
}

# The channel is given room for a fixed number of tracks, so that the lower row and the
# capacitors can be placed before the stubs are known.
set max_tracks 52
set channel_top -2.0
proc track_y {t} {
    return [expr {$::channel_top - 0.5 - $t * $::track_pitch}]
}

# place the upper row
cellname rename (UNNAMED) integ1
set row_y 0.0

# place Rin and Rfb in the listed order
foreach {inst a b} {
    XDP0 VSS VSS  XFP1 FBP FP1  XFP2 FP1 FP2  XRP INP SP  XFP3 FP2 FP3  XFP4 FP3 SP  XDP1 VSS VSS
    XDN0 VSS VSS  XFN1 FBN FN1  XFN2 FN1 FN2  XRN INN SN  XFN3 FN2 FN3  XFN4 FN3 SN  XDN1 VSS VSS
} {
    res $inst 90.4 $a $b
}
set cursor [expr {$cursor + 2.0}]

# place amplifier resistors
# Amplifier nets are named as at this level, where the outputs are crossed.
res XA_XRZP 4 ZP OUTN
res XA_XRZN 4 ZN OUTP
set cursor [expr {$cursor + 2.0}]
res_chain XA_XRSP 730 10 OUTN CMS
set cursor [expr {$cursor + 2.0}]
res_chain XA_XRSN 730 10 OUTP CMS
set cursor [expr {$cursor + 2.0}]

# place amplifier NMOS, matched pairs ABBA
set amp_left $cursor
set row_high 0.0
mos XA_XMB sky130_fd_pr__nfet_01v8 16 4 2 IB IB VSS VSS
mos XA_XM5 sky130_fd_pr__nfet_01v8 48 4 6 TAIL IB VSS VSS
mos XA_XM1a sky130_fd_pr__nfet_01v8_lvt 20 2 4 XP SP TAIL VSS
mos XA_XM2a sky130_fd_pr__nfet_01v8_lvt 20 2 4 XN SN TAIL VSS
mos XA_XM2b sky130_fd_pr__nfet_01v8_lvt 20 2 4 XN SN TAIL VSS
mos XA_XM1b sky130_fd_pr__nfet_01v8_lvt 20 2 4 XP SP TAIL VSS
mos XA_XM10 sky130_fd_pr__nfet_01v8 4 4 1 XP IB VSS VSS
mos XA_XM11 sky130_fd_pr__nfet_01v8 4 4 1 XN IB VSS VSS
mos XA_XM8a sky130_fd_pr__nfet_01v8 48 4 6 OUTN IB VSS VSS
mos XA_XM9a sky130_fd_pr__nfet_01v8 48 4 6 OUTP IB VSS VSS
mos XA_XM9b sky130_fd_pr__nfet_01v8 48 4 6 OUTP IB VSS VSS
mos XA_XM8b sky130_fd_pr__nfet_01v8 48 4 6 OUTN IB VSS VSS
mos XA_XMC5 sky130_fd_pr__nfet_01v8 32 4 4 CTAIL IB VSS VSS
mos XA_XMC1 sky130_fd_pr__nfet_01v8 8 0.5 2 CMB CMS CTAIL VSS
mos XA_XMC2 sky130_fd_pr__nfet_01v8 8 0.5 2 CMR VCM CTAIL VSS

# place reset gates and clamps
set reset_left $cursor
mos XRI sky130_fd_pr__nfet_01v8 0.42 0.15 1 RSTB RST VSS VSS
mos XRIP sky130_fd_pr__pfet_01v8 0.84 0.15 1 RSTB RST VDD VDD
mos XSNP sky130_fd_pr__nfet_01v8_lvt 1 0.15 1 SP RST OUTP VSS
mos XSPP sky130_fd_pr__pfet_01v8_lvt 4 0.35 1 SP RSTB OUTP VDD
mos XSNN sky130_fd_pr__nfet_01v8_lvt 1 0.15 1 SN RST OUTN VSS
mos XSPN sky130_fd_pr__pfet_01v8_lvt 4 0.35 1 SN RSTB OUTN VDD
set reset_right [expr {$cursor - $row_gap}]
mos XKS sky130_fd_pr__pfet_01v8 48 0.35 12 SP OUTP SN VDDA
mos XKT sky130_fd_pr__pfet_01v8 48 0.35 12 SN OUTN SP VDDA

set amp_top $row_high

# flip the lower row toward the channel
set row lower
set row_y [expr {[track_y [expr {$max_tracks - 1}]] - 2.0}]
set row_low $row_y
set cursor 0.0

# place amplifier PMOS, matched pairs ABBA
mos XA_XM3a sky130_fd_pr__pfet_01v8_lvt 3.5 4 1 XP CMB VDDA VDDA
mos XA_XM4a sky130_fd_pr__pfet_01v8_lvt 3.5 4 1 XN CMB VDDA VDDA
mos XA_XM4b sky130_fd_pr__pfet_01v8_lvt 3.5 4 1 XN CMB VDDA VDDA
mos XA_XM3b sky130_fd_pr__pfet_01v8_lvt 3.5 4 1 XP CMB VDDA VDDA
mos XA_XM6a sky130_fd_pr__pfet_01v8_lvt 45 1.5 9 OUTN XP VDDA VDDA
mos XA_XM7a sky130_fd_pr__pfet_01v8_lvt 45 1.5 9 OUTP XN VDDA VDDA
mos XA_XM7b sky130_fd_pr__pfet_01v8_lvt 45 1.5 9 OUTP XN VDDA VDDA
mos XA_XM6b sky130_fd_pr__pfet_01v8_lvt 45 1.5 9 OUTN XP VDDA VDDA
mos XA_XMC3 sky130_fd_pr__pfet_01v8_lvt 4 4 1 CMB CMB VDDA VDDA
mos XA_XMC4 sky130_fd_pr__pfet_01v8_lvt 4 4 1 CMR CMR VDDA VDDA

# place bank switches per side
foreach side {P N} {
    set top S$side
    foreach bit {0 1 2 3} units {1 2 4 8} {
        set s ${side}S$bit
        set tb ${side}T${bit}B
        mos X${side}_XIN$bit sky130_fd_pr__nfet_01v8 0.42 0.15 1 $tb T$bit VSS VSS
        mos X${side}_XIP$bit sky130_fd_pr__pfet_01v8 0.84 0.15 1 $tb T$bit VDD VDD
        mos X${side}_XSN$bit sky130_fd_pr__nfet_01v8_lvt $units 0.15 $units $top T$bit $s VSS
        mos X${side}_XSP$bit sky130_fd_pr__pfet_01v8_lvt [expr {8 * $units}] 0.35 [expr {2 * $units}] $top $tb $s VDD
    }
}

# place a capacitor cell by its top edge, or by its bottom edge
proc cap {inst x ytop w l nx ny {bconnect 1} {ybottom ""}} {
    set params [list w $w l $l nx $nx ny $ny bconnect $bconnect wmax 40 lmax 40]
    box [fmt $x]um 0um [fmt $x]um 0um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $inst {*}$params
    select cell $inst
    lassign [box values] bx1 by1 bx2 by2
    set dx [expr {$x - $bx1 / 200.0}]
    set dy [expr {$ybottom eq "" ? $ytop - $by2 / 200.0 : $ybottom - $by1 / 200.0}]
    if {$dx > 0} {move e [fmt $dx]um} elseif {$dx < 0} {move w [fmt [expr {-$dx}]]um}
    if {$dy > 0} {move n [fmt $dy]um} elseif {$dy < 0} {move s [fmt [expr {-$dy}]]um}
    select clear
    return [list [expr {$x + ($bx2 - $bx1) / 200.0}] [expr {$by1 / 200.0 + $dy}]]
}

# place amplifier capacitors
# They sit over the amplifier's transistors, and their stubs pass down over them.
set caps {}
set capx [expr {$amp_left + 10.0}]
foreach {inst top bottom w} {
    XA_XCCP XP ZP 31.47  XA_XCCN XN ZN 31.47  XA_XCSP OUTN CMS 8  XA_XCSN OUTP CMS 8
} {
    lassign [cap $inst $capx 0 $w $w 1 1 1 [expr {$amp_top + 4.0}]] right bottomy
    lappend caps [list single $inst $top $bottom]
    set capx [expr {$right + 10.0}]
}

# place banks under the lower row
set cap_top [expr {$row_low - 14.0}]
set capx 2.0

# Each bank is an 8 by 4 array of units placed about a common centroid inside a ring of
# shorted dummy units: F fixed, 3 to 0 the switched bits, D an inner dummy. Rows are 3 um
# apart to leave room for the vias that lift each top plate to its group's metal 5 line.
# A unit is drawn smaller than the 15.66 um of a bare 0.5 pF MIM, because the extraction adds
# about 28 fF of fringe and wiring to each one. The schematic of integ1 passes the same size.
set unit 15.22
set pitch [expr {$unit + 3.06}]
set bank_gap 3.0
set bank_map {
    {F F F 3 3 F F F}
    {F 3 2 0 1 2 3 F}
    {F 3 2 1 D 2 3 F}
    {F F F 3 3 F F F}
}
set bank_rows [expr {[llength $bank_map] + 2}]
set bank_columns [expr {[llength [lindex $bank_map 0]] + 2}]
foreach side {P N} {
    set capx [expr {$capx + 14.0}]
    set left $capx
    set y $cap_top
    for {set r 0} {$r < $bank_rows} {incr r} {
        for {set c 0} {$c < $bank_columns} {incr c} {
            lassign [cap X${side}_U${r}_$c [expr {$left + $c * $pitch}] $y $unit $unit 1 1 0] right low
        }
        set y [expr {$low - $bank_gap}]
    }
    lappend caps [list bank $side $left $right $low $cap_top S$side OUT$side]
    set capx [expr {$right + 3.0}]
}

# read back what was generated
select top cell
save integ1
writeall force
set uses [read_uses integ1]
set geometry [dict create]
proc shapes_of {inst} {
    lassign [dict get $::uses $inst] cell dx dy flipped
    if {![dict exists $::geometry $cell]} {
        dict set ::geometry $cell [read_mag $cell]
    }
    if {$flipped} {set dy 0.0}
    set out [dict create]
    dict for {layer rects} [dict get $::geometry $cell] {
        foreach r $rects {dict lappend out $layer [shifted $r $dx $dy]}
    }
    return $out
}

# find a flipped instance's mirror axis
proc axis_of {inst} {
    lassign [dict get $::uses $inst] cell dx dy flipped
    return [expr {$flipped ? $dy / 2.0 : ""}]
}

# wire transistor terminals
proc wire_mos {inst d g s b} {
    set shapes [shapes_of $inst]
    set vias [dict get $shapes viali]
    set ymin 1e9
    foreach r $vias {set ymin [expr {min($ymin, [lindex $r 1])}]}
    set ring {}; set stripes {}; set gates {}
    foreach r $vias {
        lassign $r x1 y1 x2 y2
        if {$y1 < $ymin + 0.05} {
            lappend ring $r
        } elseif {$y2 - $y1 > 0.2} {
            lappend stripes $r
        } else {
            lappend gates $r
        }
    }
    set stripes [lsort -real -index 0 $stripes]
    lassign [bounds $ring] rx1 ry1 rx2 ry2
    set ry [expr {($ry1 + $ry2) / 2.0}]
    lassign [lindex $stripes 0] -> yb -> yt
    set yb [expr {$yb - 0.06}]
    set yt [expr {$yt + 0.06}]
    set yd [expr {$yb + 0.16}]
    set ys [expr {max($yb + 0.62, $yt - 0.16)}]

    # strap sources and drains on metal 2
    set sx {}; set dxs {}
    set i 0
    foreach r $stripes {
        set x [expr {([lindex $r 0] + [lindex $r 2]) / 2.0}]
        if {$i % 2 == 0} {
            lappend sx $x
            if {$ys + 0.16 > $yt} {rect m1 [expr {$x - 0.115}] $yt [expr {$x + 0.115}] [expr {$ys + 0.16}]}
            via1 $x $ys
        } else {
            lappend dxs $x
            via1 $x $yd
        }
        incr i
    }
    rect m2 [expr {[lindex $sx 0] - 0.16}] [expr {$ys - 0.16}] [expr {[lindex $sx end] + 0.16}] [expr {$ys + 0.16}]
    rect m2 [expr {[lindex $dxs 0] - 0.16}] [expr {$yd - 0.16}] [expr {[lindex $dxs end] + 0.16}] [expr {$yd + 0.16}]
    stub $s [lindex $sx 0] $ys
    stub $d [lindex $dxs end] $yd

    # strap gates and lead them left
    lassign [bounds $gates] gx1 gy1 gx2 gy2
    foreach r $gates {
        if {[lindex $r 1] > $yt} {error "$inst has a gate contact on its upper side"}
    }
    set gy [expr {($gy1 + $gy2) / 2.0}]
    set xg [expr {$rx1 - 0.52}]
    rect m1 [expr {$xg - 0.16}] [expr {$gy1 - 0.03}] [expr {$gx2 + 0.06}] [expr {$gy2 + 0.03}]
    via1 $xg $gy
    stub $g $xg $gy

    # tap the body at the ring
    set xb [expr {$rx2 + 0.02}]
    via1 $xb $ry
    stub $b $xb $ry
}

# wire resistor terminals
# The upper end's stub runs down over the body, so the lower end's steps right.
proc res_ends {inst} {
    set shapes [shapes_of $inst]
    set ends [lsort -real -index 1 [dict get $shapes viali]]
    set out {}
    foreach r $ends {
        lassign $r x1 y1 x2 y2
        lappend out [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
    }
    return $out
}

proc wire_res {inst a b} {
    lassign [res_ends $inst] low high
    lassign $low xl yl
    lassign $high xh yh
    via1 $xh $yh
    stub $a $xh $yh
    rect m1 $xl [expr {$yl - 0.16}] [expr {$xl + 0.86}] [expr {$yl + 0.16}]
    via1 [expr {$xl + 0.7}] $yl
    stub $b [expr {$xl + 0.7}] $yl
}

proc wire_chain {a b names} {
    set n [llength $names]
    for {set i 0} {$i < $n - 1} {incr i} {
        lassign [res_ends [lindex $names $i]] low1 high1
        lassign [res_ends [lindex $names [expr {$i + 1}]]] low2 high2
        set end [expr {$i % 2 == 0 ? 1 : 0}]
        set p [lindex [list $low1 $high1] $end]
        set q [lindex [list $low2 $high2] $end]
        rect m1 [lindex $p 0] [expr {[lindex $p 1] - 0.16}] [lindex $q 0] [expr {[lindex $p 1] + 0.16}]
    }
    foreach inst [list [lindex $names 0] [lindex $names end]] net [list $a $b] {
        lassign [lindex [res_ends $inst] 0] x y
        rect m1 $x [expr {$y - 0.16}] [expr {$x + 0.86}] [expr {$y + 0.16}]
        via1 [expr {$x + 0.7}] $y
        stub $net [expr {$x + 0.7}] $y
    }
}

# wire every device
foreach dev $devices {
    switch [lindex $dev 0] {
        mos {
            set mirror [axis_of [lindex $dev 1]]
            wire_mos {*}[lrange $dev 1 end]
            set mirror ""
        }
        res {wire_res {*}[lrange $dev 1 end]}
        chain {wire_chain {*}[lrange $dev 2 end]}
    }
}

# find capacitor plates and strips
proc plates {inst} {
    set shapes [shapes_of $inst]
    set tops [dict get $shapes mimcapcontact]
    set strips {}
    if {[dict exists $shapes via3]} {set strips [dict get $shapes via3]}
    return [list [bounds $tops] [bounds $strips] $tops $strips]
}

# record a metal 4 stub from a capacitor
set cap_stubs {}
proc cap_stub {net x y} {
    lappend ::cap_stubs [list $net $x $y]
}

# wire capacitors
foreach c $caps {
    if {[lindex $c 0] eq "single"} {
        lassign $c -> inst top bottom
        lassign [plates $inst] tb sb
        lassign $tb tx1 ty1 tx2 ty2
        lassign $sb sx1 sy1 sx2 sy2
        cap_stub $top [expr {($tx1 + $tx2) / 2.0}] [expr {$ty1 + 1.0}]
        cap_stub $bottom [expr {($sx1 + $sx2) / 2.0}] [expr {$sy1 + 1.0}]
        continue
    }
    lassign $c -> side left right low top topnet botnet

    # join every bottom plate in one metal 3 plane, led up on the right
    rect m3 [expr {$left - 1.0}] [expr {$low - 1.0}] [expr {$right + 3.0}] [expr {$top + 0.5}]
    set xbot [expr {$right + 1.5}]
    via3 $xbot [expr {$top - 3.0}]
    cap_stub $botnet $xbot [expr {$top - 3.0}]

    # offset each group's line in its column
    set offset [dict create F -6.6 3 -3.3 2 0.0 1 3.3 0 6.6]
    set level [dict create F 0 3 1 2 2 1 3 0 4]
    set nets [dict create F $topnet 3 ${side}S3 2 ${side}S2 1 ${side}S1 0 ${side}S0]
    set lines [dict create]
    for {set r 0} {$r < $bank_rows} {incr r} {
        for {set c 0} {$c < $bank_columns} {incr c} {
            set inst X${side}_U${r}_$c
            lassign [plates $inst] tb -> units strips
            lassign $tb ux1 uy1 ux2 uy2
            set group D
            if {$r > 0 && $r < $bank_rows - 1 && $c > 0 && $c < $bank_columns - 1} {
                set group [lindex $bank_map [expr {$r - 1}] [expr {$c - 1}]]
            }

            # short a dummy's top plate to the bottom-plate strip beside it
            if {$group eq "D"} {
                lassign [bounds $strips] sx1 sy1 sx2 sy2
                set yc [expr {($uy1 + $uy2) / 2.0}]
                rect m4 [expr {$ux2 - 0.5}] [expr {$yc - 0.5}] $sx2 [expr {$yc + 0.5}]
                continue
            }

            # lift the top plate into the gap above and onto the group's line
            set edge [lindex [bounds [dict get [shapes_of $inst] metal3]] 3]
            set xl [expr {($ux1 + $ux2) / 2.0 + [dict get $offset $group]}]
            set yv [expr {$edge + 1.2}]
            rect m4 [expr {$xl - 0.5}] [expr {$uy2 - 0.5}] [expr {$xl + 0.5}] $yv
            via4 $xl $yv
            set key $group,$c
            if {![dict exists $lines $key] || [lindex [dict get $lines $key] 1] > $yv} {
                dict set lines $key [list $xl $yv]
            }
        }
    }

    # Join each group's lines in a metal 4 bar above the bank. The bars are staggered on
    # the left so that each one's stub to the channel passes clear of the bars above it.
    set xmin [tcl::mathfunc::min {*}[lmap line [dict values $lines] {lindex $line 0}]]
    foreach group {F 3 2 1 0} {
        set k [dict get $level $group]
        set yb [expr {$top + 1.5 + $k * 2.0}]
        set xs {}
        dict for {key line} $lines {
            lassign [split $key ,] g c
            if {$g ne $group} continue
            lassign $line xl yv
            rect m5 [expr {$xl - 0.8}] $yv [expr {$xl + 0.8}] $yb
            via4 $xl $yb
            lappend xs $xl
        }
        set xleft [expr {$xmin - 2.0 - (4 - $k) * 2.0}]
        rect m4 $xleft [expr {$yb - 0.4}] [expr {[tcl::mathfunc::max {*}$xs] + 0.65}] [expr {$yb + 0.4}]
        cap_stub [dict get $nets $group] [expr {$xleft + 0.5}] $yb
    }
}

# The channel has an upper half for the upper row and a lower half for the lower row and the
# capacitors, so stubs from the two rows never meet. A net in both halves has a track in each,
# joined by a metal 4 link placed clear of the capacitor stubs.
set spans [dict create]
foreach s $stubs {
    lassign $s net x y half
    dict lappend spans $net,$half $x
}
foreach s $cap_stubs {
    lassign $s net x
    dict lappend spans $net,lower $x
}
set taken [lmap s $cap_stubs {lindex $s 1}]
set links [dict create]
foreach key [lsort [dict keys $spans *,upper]] {
    set net [lindex [split $key ,] 0]
    if {![dict exists $spans $net,lower]} continue
    set up [dict get $spans $net,upper]
    set low [dict get $spans $net,lower]
    set a [expr {max([tcl::mathfunc::min {*}$up], [tcl::mathfunc::min {*}$low])}]
    set b [expr {min([tcl::mathfunc::max {*}$up], [tcl::mathfunc::max {*}$low])}]
    if {$a > $b} {lassign [list $b $a] a b}
    set x [expr {($a + $b) / 2.0}]
    for {set i 0} {$i < 400} {incr i} {
        set candidate [expr {$x + ($i % 2 ? 1 : -1) * ($i / 2) * 0.5}]
        set clear 1
        foreach t $taken {
            if {abs($t - $candidate) < 2.0} {set clear 0; break}
        }
        if {$clear} break
    }
    lappend taken $candidate
    dict set links $net $candidate
    dict lappend spans $net,upper $candidate
    dict lappend spans $net,lower $candidate
}

# Assign tracks by the left-edge rule: nets whose spans do not overlap share one.
proc pack {keys first} {
    set order {}
    foreach key $keys {
        set xs [dict get $::spans $key]
        lappend order [list $key [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set ends {}
    foreach item [lsort -real -index 1 $order] {
        lassign $item key a b
        set chosen -1
        for {set t 0} {$t < [llength $ends]} {incr t} {
            if {[lindex $ends $t] < $a - 1.2} {set chosen $t; break}
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $b
        } else {
            lset ends $chosen $b
        }
        dict set ::track_of $key [expr {$first + $chosen}]
    }
    return [llength $ends]
}

# Each P/N pair is given one span, the union of theirs, on two adjacent tracks between shields,
# so that both nets see the same neighbours over the same length. Pairs listed together share
# the two tracks, as their spans do not overlap.
proc stack {half layers first} {
    set t $first
    foreach layer $layers {
        if {$t > $first} {
            lappend ::shields $t
            incr t
        }
        foreach {a b} $layer {
            set xs [concat [dict get $::spans $a,$half] [dict get $::spans $b,$half]]
            set ends [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
            dict lappend ::spans $a,$half {*}$ends
            dict lappend ::spans $b,$half {*}$ends
            dict set ::track_of $a,$half $t
            dict set ::track_of $b,$half [expr {$t + 1}]
        }
        incr t 2
    }
    return [expr {$t - $first}]
}

# The reset nets get the two tracks nearest the upper row, each across the whole reset group,
# so that the stubs of both sides cross them alike. The short resistor nets share those tracks,
# and as the N resistors repeat the P ones further right, their tracks repeat too.
foreach net {RST RSTB} {
    dict lappend spans $net,upper $reset_left $reset_right
}
set track_of [dict create]
set shields {}
set resistor_nets {RST RSTB FBP FBN FP1 FN1 FP2 FN2 FP3 FN3 INP INN}
set t [pack [lmap net $resistor_nets {set net $net,upper}] 0]

# Return the keys of a half whose nets are in none of the given lists.
proc singles {half args} {
    set taken [concat {*}$args]
    set keys {}
    foreach key [dict keys $::spans *,$half] {
        if {[lindex [split $key ,] 0] ni $taken} {lappend keys $key}
    }
    return $keys
}

# upper half, from the upper row down
set upper_pairs {{OUTP OUTN} {SP SN} {ZP ZN XP XN}}
dict set track_of VSS,upper $t
incr t
incr t [stack upper $upper_pairs $t]
lappend shields $t
incr t
incr t [pack [singles upper $resistor_nets VSS {*}$upper_pairs] $t]
set upper_tracks $t

# Lower half, down to the lower row. The bank switch inverters' outputs sit next to the lower
# row, where P and N repeat. The N track of each pair lies above the P one here, because the stub
# of XA_XCSP down to OUTN and that of the P bank's bottom plate up to OUTP share an x.
set lower_pairs {{OUTN OUTP} {SN SP} {NS3 PS3} {NS2 PS2} {NS1 PS1} {NS0 PS0} {XN XP} {ZN ZP}}
set inverters {PT0B NT0B PT1B NT1B PT2B NT2B PT3B NT3B}
incr t [pack [singles lower VSS $inverters {*}$lower_pairs] $t]
lappend shields $t
incr t
incr t [stack lower $lower_pairs $t]
dict set track_of VSS,lower $t
incr t
incr t [pack [dict keys $spans {[PN]T[0-3]B,lower}] $t]
set lower_tracks [expr {$t - $upper_tracks}]
set tracks $t
if {$tracks > $max_tracks} {error "the channel needs $tracks tracks, more than $max_tracks"}

# Run the VSS tracks and shields across the whole channel, joined by a bar at its left end
# clear of every other track.
set all [concat {*}[dict values $spans]]
set channel_left [expr {[tcl::mathfunc::min {*}$all] - 2.0}]
set channel_right [tcl::mathfunc::max {*}$all]
dict lappend spans VSS,upper $channel_left $channel_right
dict lappend spans VSS,lower $channel_left $channel_right
set grounded [concat $shields [dict get $track_of VSS,upper] [dict get $track_of VSS,lower]]
foreach t $shields {
    set y [track_y $t]
    rect m3 [expr {$channel_left - 0.3}] [expr {$y - 0.2}] [expr {$channel_right + 0.3}] [expr {$y + 0.2}]
}
set bar_top [track_y [tcl::mathfunc::min {*}$grounded]]
set bar_bottom [track_y [tcl::mathfunc::max {*}$grounded]]
rect m3 [expr {$channel_left - 0.3}] [expr {$bar_bottom - 0.2}] [expr {$channel_left + 0.1}] [expr {$bar_top + 0.2}]

# draw tracks, stubs and links
dict for {key xs} $spans {
    set y [track_y [dict get $track_of $key]]
    rect m3 [expr {[tcl::mathfunc::min {*}$xs] - 0.3}] [expr {$y - 0.2}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.3}] [expr {$y + 0.2}]
}
foreach s $stubs {
    lassign $s net x y0 half
    set y [track_y [dict get $track_of $net,$half]]
    rect m2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $y0
    via2 $x $y
}
foreach s $cap_stubs {
    lassign $s net x y0
    set y [track_y [dict get $track_of $net,lower]]
    rect m4 [expr {$x - 0.4}] $y0 [expr {$x + 0.4}] $y
    via3 $x $y
}
dict for {net x} $links {
    set y1 [track_y [dict get $track_of $net,upper]]
    set y2 [track_y [dict get $track_of $net,lower]]
    rect m4 [expr {$x - 0.2}] $y1 [expr {$x + 0.2}] $y2
    via3 $x $y1
    via3 $x $y2
}

# label ports in the schematic's order
set index 1
foreach net {INP INN FBP FBN OUTP OUTN VCM IB RST T0 T1 T2 T3 VDDA VDD VSS} {
    set key [expr {[dict exists $spans $net,upper] ? "$net,upper" : "$net,lower"}]
    set a [tcl::mathfunc::min {*}[dict get $spans $key]]
    set y [track_y [dict get $track_of $key]]
    box [fmt [expr {$a - 0.2}]]um [fmt [expr {$y - 0.15}]]um [fmt [expr {$a + 0.2}]]um [fmt [expr {$y + 0.15}]]um
    label $net c metal3
    port make $index
    incr index
}

# label the internal nets without making them ports
foreach net {SP SN RSTB FP1 FN1 FP2 FN2 FP3 FN3 XP XN ZP ZN TAIL CTAIL CMB CMR CMS
        PS0 PS1 PS2 PS3 NS0 NS1 NS2 NS3 PT0B PT1B PT2B PT3B NT0B NT1B NT2B NT3B} {
    set key [expr {[dict exists $spans $net,upper] ? "$net,upper" : "$net,lower"}]
    set a [tcl::mathfunc::min {*}[dict get $spans $key]]
    set y [track_y [dict get $track_of $key]]
    box [fmt [expr {$a - 0.2}]]um [fmt [expr {$y - 0.15}]]um [fmt [expr {$a + 0.2}]]um [fmt [expr {$y + 0.15}]]um
    label $net c metal3
}

select top cell
puts "integ1: [llength $devices] devices, $upper_tracks + $lower_tracks tracks"
save integ1
writeall force
gds write integ1.gds
quit -noprompt
