# int1_pair: PMOS input pair of the first integrator's OTA

# ABBA over BAAB, so both devices share one centroid in x and in y
proc pair_plan {sizes} {
    set fingers [dict get $sizes fingers]
    return [dict create \
        rows {{A B B A} {B A A B}} \
        unit_fingers [expr {$fingers / 4}] \
        dummy_fingers [dict get $sizes dummy_fingers]]
}

proc params_int1_pair {sizes} {
    set width [dict get $sizes finger_w]
    set length [dict get $sizes l]
    set fingers [dict get $sizes fingers]
    set total [format %.3fu [expr {$width * $fingers}]]
    set device [dict create w $total l [format %.3fu $length] ng $fingers m 1]
    return [dict create MA $device MB $device]
}

proc draw_int1_pair {sizes} {
    set plan [pair_plan $sizes]
    set width [dict get $sizes finger_w]
    set length [dict get $sizes l]
    set unit [dict get $plan unit_fingers]
    set dummy [dict get $plan dummy_fingers]

    # masters: gates down for the upper row, gates up for the lower row
    set common [list w $width l $length m 1 viasrc 0 viadrn 0 viagate 0]
    foreach {key fingers gates} [list unit_down $unit {topc 0 botc 1} unit_up $unit {topc 1 botc 0} \
                                        dummy_down $dummy {topc 0 botc 1} dummy_up $dummy {topc 1 botc 0}] {
        set master [device_master sg13g2::sg13_lv_pmos [concat $common [list nf $fingers] $gates]]
        set shape [dict create master $master fingers $fingers \
            diff [layer_bbox $master pdiff] \
            contacts [layer_bbox $master pdc] \
            gate [layer_bbox $master pc]]
        dict set masters $key $shape
    }

    set gap 0.6
    set track 0.4
    set unitwidth [expr {[lindex [dict get $masters unit_down diff] 2] - [lindex [dict get $masters unit_down diff] 0]}]
    set dummywidth [expr {[lindex [dict get $masters dummy_down diff] 2] - [lindex [dict get $masters dummy_down diff] 0]}]

    # column edges of the diffusion, dummy at each end
    set columns {}
    set x 0.0
    lappend columns [list dummy $x [expr {$x + $dummywidth}]]
    set x [expr {$x + $dummywidth + $gap}]
    for {set index 0} {$index < 4} {incr index} {
        lappend columns [list unit $x [expr {$x + $unitwidth}]]
        set x [expr {$x + $unitwidth + $gap}]
    }
    lappend columns [list dummy $x [expr {$x + $dummywidth}]]

    # rows and gate channel
    set lower [dict get $masters unit_up]
    set upper [dict get $masters unit_down]
    set lowerdiff 0.0
    set lowerbar [expr {$lowerdiff + [lindex [dict get $lower gate] 3] + 0.025 - [lindex [dict get $lower diff] 1]}]
    set trackB [expr {$lowerbar + 0.5}]
    set trackA [expr {$trackB + 0.8}]
    set upperbar [expr {$trackA + 0.5}]
    set upperdiff [expr {$upperbar + [lindex [dict get $upper diff] 1] - [lindex [dict get $upper gate] 1] + 0.025}]

    set rowdiff [list $upperdiff $lowerdiff]
    set rowkind {down up}
    set gatetrack [dict create A $trackA B $trackB]
    set drainnet [dict create A DP B DN]

    # source and drain tracks over each row
    set sdwidth [expr {min(0.6, $width / 3.0 - 0.3)}]
    set sdtracks {}
    foreach base $rowdiff {
        lappend sdtracks [dict create \
            TAIL [expr {$base + $width * 5.0 / 6.0}] \
            DP [expr {$base + $width * 3.0 / 6.0}] \
            DN [expr {$base + $width / 6.0}]]
    }

    set boxes {}
    foreach row {0 1} {
        set kind [lindex $rowkind $row]
        set base [lindex $rowdiff $row]
        set pattern [lindex [dict get $plan rows] $row]
        set unitindex 0
        foreach column $columns {
            lassign $column role x0 x1
            set shape [dict get $masters ${role}_$kind]
            lassign [dict get $shape diff] dx0 dy0 dx1 dy1
            lassign [dict get $shape gate] gx0 gy0 gx1 gy1
            lassign [dict get $shape contacts] cx0 cy0 cx1 cy1
            set originx [expr {$x0 - $dx0}]
            set originy [expr {$base - $dy0}]
            place [dict get $shape master] $originx $originy
            lappend boxes [box values]

            # gate contacts joined into one bar
            set barx0 [expr {$originx + $gx0 - 0.135}]
            set barx1 [expr {$originx + $gx1 + 0.135}]
            set bary0 [expr {$originy + $gy0 - 0.025}]
            set bary1 [expr {$originy + $gy1 + 0.025}]
            rect m1 $barx0 $bary0 $barx1 $bary1

            if {$role eq "dummy"} {
                # gate, source and drain of a dummy all tie to the well
                rect m1 $x0 [expr {min($bary0, $base)}] $x1 [expr {max($bary1, $base + $width)}]
                continue
            }

            set device [lindex $pattern $unitindex]
            incr unitindex

            # gate stub into the channel, offset by row so stubs never meet
            set quarter [expr {$row == 0 ? 0.25 : 0.75}]
            set stubx [expr {$x0 + ($x1 - $x0) * $quarter}]
            set target [dict get $gatetrack $device]
            if {$row == 0} {
                rect m1 [expr {$stubx - 0.2}] [expr {$target - 0.2}] [expr {$stubx + 0.2}] $bary1
            } else {
                rect m1 [expr {$stubx - 0.2}] $bary0 [expr {$stubx + 0.2}] [expr {$target + 0.2}]
            }
            rect via1 [expr {$stubx - 0.13}] [expr {$target - 0.13}] [expr {$stubx + 0.13}] [expr {$target + 0.13}]

            # source strips to TAIL, drain strips to this device's drain
            set fingers [dict get $shape fingers]
            set pitch [expr {($cx1 - $cx0 - 0.16) / $fingers}]
            set tracks [lindex $sdtracks $row]
            for {set strip 0} {$strip <= $fingers} {incr strip} {
                set net [expr {$strip % 2 == 0 ? "TAIL" : [dict get $drainnet $device]}]
                set center [expr {$originx + $cx0 + 0.08 + $strip * $pitch}]
                set y [dict get $tracks $net]
                rect via1 [expr {$center - 0.1}] [expr {$y - $sdwidth / 2.0 + 0.05}] \
                    [expr {$center + 0.1}] [expr {$y + $sdwidth / 2.0 - 0.05}]
            }
        }
    }

    # array extent from the placed devices
    set ax0 1e9; set ay0 1e9; set ax1 -1e9; set ay1 -1e9
    foreach placed $boxes {
        lassign $placed bx0 by0 bx1 by1
        set ax0 [expr {min($ax0, $bx0)}]
        set ay0 [expr {min($ay0, $by0)}]
        set ax1 [expr {max($ax1, $bx1)}]
        set ay1 [expr {max($ay1, $by1)}]
    }

    # ntap guard ring in the pair's own N-well, ptap ring outside
    set ring 0.6
    set inner [list [expr {$ax0 - 0.5}] [expr {$ay0 - 0.5}] [expr {$ax1 + 0.5}] [expr {$ay1 + 0.5}]]
    set ntap [ring_box $inner $ring]
    draw_ring nsd nsc $inner $ring
    lassign $ntap nx0 ny0 nx1 ny1
    set well [list [expr {$nx0 - 0.5}] [expr {$ny0 - 0.5}] [expr {$nx1 + 0.5}] [expr {$ny1 + 0.5}]]
    rect nwell {*}$well
    lassign $well wx0 wy0 wx1 wy1
    set pinner [list [expr {$wx0 - 0.6}] [expr {$wy0 - 0.6}] [expr {$wx1 + 0.6}] [expr {$wy1 + 0.6}]]
    draw_ring psd psc $pinner $ring
    lassign [ring_box $pinner $ring] px0 py0 px1 py1

    # dummies to the ntap ring
    foreach column [list [lindex $columns 0] [lindex $columns end]] {
        lassign $column role x0 x1
        foreach base $rowdiff {
            if {$x0 == 0.0} {
                rect m1 [expr {$nx0 + 0.1}] $base $x0 [expr {$base + $width}]
            } else {
                rect m1 $x1 $base [expr {$nx1 - 0.1}] [expr {$base + $width}]
            }
        }
    }

    # gate tracks out to the left
    set pinx [expr {$px0 - 1.0}]
    foreach {device net} {A INP B INN} {
        set y [dict get $gatetrack $device]
        set lastx [expr {[lindex [lindex $columns 4] 2] - 0.1}]
        rect m2 $pinx [expr {$y - $track / 2}] $lastx [expr {$y + $track / 2}]
        pin $net m2 $pinx [expr {$y - $track / 2}] [expr {$pinx + 0.6}] [expr {$y + $track / 2}]
    }

    # source and drain tracks out to vertical Metal3 on the right
    set vertical 0.6
    set verticalx [dict create TAIL [expr {$px1 + 0.8}] DP [expr {$px1 + 1.8}] DN [expr {$px1 + 2.8}]]
    set firstx [expr {[lindex [lindex $columns 1] 1]}]
    foreach net {TAIL DP DN} {
        set vx [dict get $verticalx $net]
        set ys {}
        foreach tracks $sdtracks {
            set y [dict get $tracks $net]
            lappend ys $y
            rect m2 $firstx [expr {$y - $sdwidth / 2}] [expr {$vx + $vertical / 2}] [expr {$y + $sdwidth / 2}]
            rect via2 [expr {$vx - 0.14}] [expr {$y - 0.14}] [expr {$vx + 0.14}] [expr {$y + 0.14}]
        }
        set vy0 [expr {min(0.0, [tcl::mathfunc::min {*}$ys]) - 0.5}]
        set vy1 [expr {[tcl::mathfunc::max {*}$ys] + 0.5}]
        rect m3 [expr {$vx - $vertical / 2}] $vy0 [expr {$vx + $vertical / 2}] $vy1
        pin $net m3 [expr {$vx - $vertical / 2}] [expr {$vy1 - 0.6}] [expr {$vx + $vertical / 2}] $vy1
    }

    # well and substrate pins on the rings
    pin BODY m1 $nx0 [expr {($ny0 + $ny1) / 2 - 0.3}] [expr {$nx0 + $ring}] [expr {($ny0 + $ny1) / 2 + 0.3}]
    pin VSS m1 $px0 [expr {($py0 + $py1) / 2 - 0.3}] [expr {$px0 + $ring}] [expr {($py0 + $py1) / 2 + 0.3}]
}

proc ring_box {inner width} {
    lassign $inner x0 y0 x1 y1
    return [list [expr {$x0 - $width}] [expr {$y0 - $width}] [expr {$x1 + $width}] [expr {$y1 + $width}]]
}

# Tap ring: diffusion, a centred line of contacts, full Metal1
proc draw_ring {diffusion contact inner width} {
    lassign $inner x0 y0 x1 y1
    set inset [expr {($width - 0.16) / 2.0}]
    foreach {layer grow} [list $diffusion 0.0 m1 0.0 $contact $inset] {
        set ix0 [expr {$x0 - $grow}]
        set iy0 [expr {$y0 - $grow}]
        set ix1 [expr {$x1 + $grow}]
        set iy1 [expr {$y1 + $grow}]
        set band [expr {$width - 2 * $grow}]
        lassign [ring_box [list $ix0 $iy0 $ix1 $iy1] $band] ox0 oy0 ox1 oy1
        rect $layer $ox0 $oy0 $ox1 $iy0
        rect $layer $ox0 $iy1 $ox1 $oy1
        rect $layer $ox0 $iy0 $ix0 $iy1
        rect $layer $ix1 $iy0 $ox1 $iy1
    }
}
