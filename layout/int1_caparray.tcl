# Capacitor array of one integrator side, with Cs, the DAC units and Ci on cap_cmim

# The plan dict comes from the plan file that sakit plan writes.
proc params_int1_caparray {plan} {
    set w [format %ge-6 [dict get $plan unit_w]]
    set l [format %ge-6 [dict get $plan unit_l]]
    set last [expr {[dict get $plan dac] - 1}]
    return [dict create \
        CS [list w $w l $l m [dict get $plan cs]] \
        CI [list w $w l $l m [dict get $plan ci]] \
        CD\[14..0\] [list name CD\[$last..0\] w $w l $l m 1] \
        PBD [list lab BD\[$last..0\]]]
}

# Magic drawing

proc draw_int1_caparray {plan} {
    dict with plan {}
    set rules [dict get $plan rules]

    set master [device_master sg13g2::cap_cmim [list w $unit_w l $unit_l doports 0]]
    lassign [layer_bbox $master m5] x0 y0 x1 y1
    if {abs(($x1 - $x0) - $plate_w) > 0.001 || abs(($y1 - $y0) - $plate_l) > 0.001} {
        error "cap_cmim plate is [expr {$x1 - $x0}] x [expr {$y1 - $y0}] um, the plan expects $plate_w x $plate_l"
    }
    lassign [layer_bbox $master mimcc] x0 y0 x1 y1
    set stack [expr {[dict get $rules stack_via] / 2.0}]
    set contact_half_w [expr {max(($x1 - $x0) / 2.0, $stack)}]
    set contact_half_l [expr {max(($y1 - $y0) / 2.0, $stack)}]
    set widen [expr {($x1 - $x0) / 2.0 < $stack || ($y1 - $y0) / 2.0 < $stack}]

    set half_w [expr {$plate_w / 2.0}]
    set half_l [expr {$plate_l / 2.0}]
    set overlap [dict get $rules overlap]
    set pad [dict get $rules pad_margin]

    # Unit centres
    for {set i 0} {$i < $columns} {incr i} {
        lappend centre_x [snap [expr {($i - ($columns - 1) / 2.0) * $pitch_x}]]
    }
    for {set j 0} {$j < $rows} {incr j} {
        lappend centre_y [snap [expr {($j - ($rows - 1) / 2.0) * $pitch_y}]]
    }

    # Units, dummies included. Small units get a wider top plate, because
    # their MIM contact is narrower than TopMetal1 and the TopVia2 landing.
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set x [lindex $centre_x $i]
            set y [lindex $centre_y $j]
            place $master $x $y
            if {$widen} {
                rect m6 [expr {$x - $contact_half_w}] [expr {$y - $contact_half_l}] \
                    [expr {$x + $contact_half_w}] [expr {$y + $contact_half_l}]
            }
        }
    }

    # Dummies merged whole on both plates, so the ring has no notches
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            set dummy($i,$j) [expr {[lindex $grid $j $i] in {R F}}]
        }
    }
    for {set j 0} {$j < $rows} {incr j} {
        for {set i 0} {$i < $columns} {incr i} {
            if {!$dummy($i,$j)} {
                continue
            }
            set x [lindex $centre_x $i]
            set y [lindex $centre_y $j]
            if {$i + 1 < $columns && $dummy([expr {$i + 1}],$j)} {
                set next [lindex $centre_x [expr {$i + 1}]]
                rect m6 [expr {$x + $contact_half_w - $overlap}] [expr {$y - $contact_half_l}] \
                    [expr {$next - $contact_half_w + $overlap}] [expr {$y + $contact_half_l}]
                rect m5 [expr {$x + $half_w - $overlap}] [expr {$y - $half_l}] \
                    [expr {$next - $half_w + $overlap}] [expr {$y + $half_l}]
            }
            if {$j + 1 < $rows && $dummy($i,[expr {$j + 1}])} {
                set next [lindex $centre_y [expr {$j + 1}]]
                rect m6 [expr {$x - $contact_half_w}] [expr {$y + $contact_half_l - $overlap}] \
                    [expr {$x + $contact_half_w}] [expr {$next - $contact_half_l + $overlap}]
                rect m5 [expr {$x - $half_w}] [expr {$y + $half_l - $overlap}] \
                    [expr {$x + $half_w}] [expr {$next - $half_l + $overlap}]
            }
        }
    }

    # Top plates reach TOP through TopVia2 and TopMetal2 straps along the
    # rows. TopMetal1 bridges would each add about 0.1 fF from TOP to the
    # unit's own bottom plate, and edge units would have fewer of them.
    set strap [expr {[dict get $rules strap_width] / 2.0}]
    set trunk_left [expr {[lindex $centre_x end] + $half_w + [dict get $rules trunk_space]}]
    set trunk_right [expr {$trunk_left + [dict get $rules strap_width]}]
    for {set j 1} {$j < $rows - 1} {incr j} {
        set y [lindex $centre_y $j]
        rect m7 [lindex $centre_x 0] [expr {$y - $strap}] $trunk_right [expr {$y + $strap}]
        for {set i 1} {$i < $columns - 1} {incr i} {
            if {!$dummy($i,$j)} {
                set x [lindex $centre_x $i]
                rect via6 [expr {$x - $stack}] [expr {$y - $stack}] [expr {$x + $stack}] [expr {$y + $stack}]
            }
        }
    }
    pin TOP m7 $trunk_left [expr {[lindex $centre_y 1] - $strap}] \
        $trunk_right [expr {[lindex $centre_y end-1] + $strap}]

    # Bottom-plate tabs with Via4 in the channel below each active unit.
    # Via4 must stay 0.81 um from any MIM edge, so it cannot land on the plate.
    set track_width [dict get $rules track_width]
    set track_pitch [expr {$track_width + [dict get $rules track_space]}]
    set half_track [expr {$track_width / 2.0}]
    set via_x [expr {[dict get $rules via_width] / 2.0}]
    set via_y [expr {[dict get $rules via_length] / 2.0}]
    set channel [dict get $rules channel]
    for {set i 1} {$i < $columns - 1} {incr i} {
        set nets [lindex $tracks [expr {$i - 1}]]
        set count [llength $nets]
        foreach net $nets {
            set slot [lsearch -exact $nets $net]
            set track_x($i,$net) [expr {[lindex $centre_x $i] + ($slot - ($count - 1) / 2.0) * $track_pitch}]
        }
        for {set j [expr {$rows - 1}]} {$j >= 0} {incr j -1} {
            set code [lindex $grid $j $i]
            switch -glob -- $code {
                S {set net BS}
                I {set net BI}
                D* {set net BD[string range $code 1 end]}
                default {continue}
            }
            set x $track_x($i,$net)
            set edge [expr {[lindex $centre_y $j] - $half_l}]
            set y [expr {$edge - $channel / 2.0}]
            set plate_left [expr {[lindex $centre_x $i] - $half_w}]
            set plate_right [expr {[lindex $centre_x $i] + $half_w}]
            set tab_left [expr {min($x - $via_x - $pad, $plate_right - $track_width)}]
            set tab_right [expr {max($x + $via_x + $pad, $plate_left + $track_width)}]
            rect m5 $tab_left [expr {$y - $via_y - $pad}] $tab_right $edge
            rect m5 [expr {max($tab_left, $plate_left)}] [expr {$edge - $overlap}] [expr {min($tab_right, $plate_right)}] $edge
            rect via4 [expr {$x - $via_x}] [expr {$y - $via_y}] [expr {$x + $via_x}] [expr {$y + $via_y}]
            if {![info exists track_start($i,$net)]} {
                set track_start($i,$net) [expr {$y + $via_y + $pad}]
            }
        }
    }

    # Tracks down to the buses and the DAC pins below the array
    set bottom [expr {[lindex $centre_y 0] - $half_l}]
    set bus_width [dict get $rules bus_width]
    set bus_top(BS) [expr {$bottom - [dict get $rules bus_clearance]}]
    set bus_top(BI) [expr {$bus_top(BS) - $bus_width - [dict get $rules bus_space]}]
    set pin_top [expr {$bus_top(BI) - $bus_width - [dict get $rules bus_space]}]
    set pin_bottom [expr {$pin_top - [dict get $rules pin_length]}]
    set left_track {}
    set right_track {}
    foreach name [lsort -dictionary [array names track_start]] {
        lassign [split $name ,] i net
        set x $track_x($i,$net)
        if {$net in {BS BI}} {
            set end [expr {$bus_top($net) - $bus_width}]
            set y [expr {$bus_top($net) - $bus_width / 2.0}]
            rect via3 [expr {$x - $via_x}] [expr {$y - $via_y}] [expr {$x + $via_x}] [expr {$y + $via_y}]
        } else {
            set end $pin_bottom
            pin $net m4 [expr {$x - $half_track}] $pin_bottom [expr {$x + $half_track}] $pin_top
        }
        rect m4 [expr {$x - $half_track}] $end [expr {$x + $half_track}] $track_start($name)
        if {$left_track eq "" || $x < $left_track} {
            set left_track $x
        }
        if {$right_track eq "" || $x > $right_track} {
            set right_track $x
        }
    }
    foreach net {BS BI} {
        pin $net m3 [expr {$left_track - $half_track}] [expr {$bus_top($net) - $bus_width}] \
            [expr {$right_track + $half_track}] $bus_top($net)
    }

    # VSS strip on the left, where TopVia1 ties the dummy top plates to
    # their bottom plates well clear of the MIM contacts
    set strip [dict get $rules strip_width]
    set clearance [dict get $rules topvia_clearance]
    set topvia [dict get $rules topvia_size]
    set x [lindex $centre_x 0]
    set low [expr {[lindex $centre_y 0] - $half_l}]
    set high [expr {[lindex $centre_y end] + $half_l}]
    set outer [expr {$x - $half_w - $strip}]
    rect m5 $outer $low [expr {$x - $half_w + $overlap}] $high
    rect via5 [expr {$x - $contact_half_w - $clearance - $topvia}] [expr {$low + $clearance}] \
        [expr {$x - $contact_half_w - $clearance}] [expr {$high - $clearance}]
    pin VSS m6 $outer $low [expr {$x - $contact_half_w + $overlap}] $high
}
