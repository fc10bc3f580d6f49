namespace eval sakit::gmid {
    # kit, model library and each swept device with the sign of its voltages
    variable technology {
        kit ihp-sg13g2
        library cornerMOSlv.lib
        devices {sg13_lv_nmos 1 sg13_lv_pmos -1}
    }

    # sweep, µm and V
    variable lengths {0.13 0.18 0.25 0.35 0.5 0.75 1.0 2.0}
    variable drains {0.05 0.075 0.1 0.125 0.15 0.2 0.3 0.6}
    variable step 0.01
    variable width 10.0
    variable fingers 2
    variable frequency 1e6

    # vdsat_eff is where gm/gds falls to half its value at this drain voltage
    variable reference 0.3

    variable columns {l_um vds_v vgs_v id_per_um gm_id gm_gds ft_hz vdsat_v vdsat_eff_v cgg_per_um cdd_per_um gm_per_um gds_per_um sid_per_um}
}

proc sakit::gmid::devices {} {
    variable technology
    dict keys [dict get $technology devices]
}

proc sakit::gmid::checkdevice {device} {
    if {$device ni [sakit::gmid::devices]} {
        sakit::fail "device = $device: not a swept device ([join [sakit::gmid::devices] {, }])"
    }
}

# Gate grid

# The highest supply of all corners on the step grid, so every corner's
# table holds the same gate voltages
proc sakit::gmid::top {corners} {
    variable step
    set highest 0.0
    dict for {name corner} $corners {
        set highest [expr {max($highest, [dict get $corner vdd])}]
    }
    expr {round($highest / $step) * $step}
}

proc sakit::gmid::grid {top} {
    variable step
    set count [expr {round($top / $step)}]
    set grid {}
    for {set index 0} {$index <= $count} {incr index} {
        lappend grid [format %.6g [expr {$index * $step}]]
    }
    return $grid
}

# Each pair of length and drain voltage, in table order
proc sakit::gmid::curves {} {
    variable lengths
    variable drains
    set curves {}
    foreach l [lsort -real $lengths] {
        foreach vds [lsort -real $drains] {
            lappend curves [list $l $vds]
        }
    }
    return $curves
}

# Deck

# Two copies of every curve's device sit in one circuit. Copy A has its
# gate excited for cgg and sums its drain current into RSUM for the noise
# run, and copy B has its drain excited for cdd. Each has its own sources,
# so one AC run per gate voltage gives every device's currents apart.
proc sakit::gmid::deck {corner name device grid} {
    variable technology
    variable width
    variable fingers
    variable frequency
    variable step
    set sign [dict get $technology devices $device]
    set model n$device
    set lines [list "sakit gmid sweep of $device at $name" \
        "* Written by sakit gmid; regenerated on every run" \
        ".lib [dict get $technology library] mos_[dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "VGATE ga 0 0 ac 1" \
        "VBIAS gb 0 0" \
        "RSUM sum 0 1"]
    set saves {}
    set index 0
    foreach curve [sakit::gmid::curves] {
        lassign $curve l vds
        incr index
        set drain [expr {$sign * $vds}]
        set size "w=${width}u l=${l}u ng=$fingers"
        lappend lines \
            "VG$index ga ga$index 0" \
            "VD$index da$index 0 $drain" \
            "XA$index da$index ga$index 0 0 $device $size" \
            "FS$index 0 sum VD$index 1" \
            "VE$index db$index 0 $drain ac 1" \
            "XB$index db$index gb 0 0 $device $size"
        foreach quantity {ids gm gds vdss} {
            lappend saves "@n.xa$index.$model\[$quantity\]"
        }
    }

    # writing whole plots is far quicker in ngspice than naming vectors
    set last [expr {$sign * [lindex $grid end]}]
    lappend lines .control "set filetype=ascii" "set appendwrite" \
        "save [join $saves]" \
        "dc VGATE 0 $last [expr {$sign * $step}]" \
        "write dc.raw" "destroy all" "delete all"

    # The noise run's last argument (one point per summary) makes ngspice
    # keep each device's own contribution to the summed drain current, so
    # one run per gate voltage serves every device.
    foreach vgs $grid {
        set gate [format %.6g [expr {$sign * $vgs}]]
        lappend lines "alter VGATE dc = $gate" "alter VBIAS dc = $gate" \
            "ac lin 1 $frequency $frequency" "write ac.raw" "destroy all" \
            "noise v(sum) VGATE lin 1 $frequency $frequency 1" "write noise.raw" "destroy all"
    }
    lappend lines .endc .end
    return "[join $lines \n]\n"
}

# ngspice output

# Blocks of an ASCII raw file as a list of dicts {names values ...}: names
# maps each vector name to its indices and values holds one list of words
# per point. Every block must be the expected plot and whole.
proc sakit::gmid::raw {path plot blocks points} {
    if {![file readable $path]} {
        sakit::fail "raw = $path: ngspice wrote no $plot"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel

    set starts {}
    for {set at [string first Title: $text]} {$at >= 0} {set at [string first "\nTitle:" $text $at]} {
        lappend starts [incr at [expr {$at > 0}]]
    }
    if {[llength $starts] != $blocks || [lindex $starts 0] != 0} {
        sakit::fail "raw = $path: holds [llength $starts] plots, not $blocks"
    }
    lappend starts [string length $text]

    set result {}
    set previous ""
    for {set block 0} {$block < $blocks} {incr block} {
        set label "raw = $path: plot [expr {$block + 1}]"
        set first [lindex $starts $block]
        set last [expr {[lindex $starts $block+1] - 1}]
        set split [string first "\nValues:\n" $text $first]
        if {$split < 0 || $split > $last} {
            sakit::fail "$label has no values"
        }

        # the header is the same in every block of a run, so it is read once
        set header [string range $text [string first "\nPlotname:" $text $first] $split]
        if {$header ne $previous} {
            foreach {key pattern} {plotname {^Plotname: (.*)$} flags {^Flags: (real|complex)$}
                    count {^No. Variables: (\d+)$} length {^No. Points: (\d+)$}} {
                if {![regexp -line $pattern $header -> $key]} {
                    sakit::fail "$label has no $key"
                }
            }
            if {$plotname ne $plot || $length != $points} {
                sakit::fail "$label is '$plotname' of $length points, not '$plot' of $points"
            }
            set names [dict create]
            set found 0
            foreach {line column name} [regexp -all -inline -line {^\t(\d+)\t(\S+)\t\S+$} $header] {
                if {$column != $found} {
                    sakit::fail "$label lists vector $column in place of $found"
                }
                # ngspice wraps saved device quantities in i() or v() by their unit
                regsub {^[iv]\((@.*)\)$} $name {\1} name
                dict lappend names $name $column
                incr found
            }
            if {$found != $count} {
                sakit::fail "$label lists $found vectors, not $count"
            }
            set previous $header
        }

        # With only digits, signs, points, e, commas and blanks the values
        # parse as a list and hold no nan or inf. Each value is checked as
        # a number where it is used.
        set values [string range $text $split+9 $last]
        if {[regexp {\S*[^-+0-9.e,\s]\S*} $values bad]} {
            sakit::fail "$label holds '$bad', not a number"
        }
        if {[llength $values] != $points * ($count + 1)} {
            sakit::fail "$label holds [llength $values] words, not $points points of $count vectors"
        }
        set rows {}
        for {set point 0} {$point < $points} {incr point} {
            set offset [expr {$point * ($count + 1)}]
            if {[lindex $values $offset] ne $point} {
                sakit::fail "$label has '[lindex $values $offset]' where point $point starts"
            }
            lappend rows [lrange $values $offset+1 $offset+$count]
        }
        lappend result [dict create names $names values $rows flags $flags path $path block [expr {$block + 1}]]
    }
    return $result
}

# Column of one vector in a block; a missing or repeated name fails
proc sakit::gmid::column {block name} {
    set names [dict get $block names]
    if {![dict exists $names $name] || [llength [dict get $names $name]] != 1} {
        sakit::fail "raw = [dict get $block path]: plot [dict get $block block] has no single vector $name"
    }
    dict get $names $name
}

# One number of a block, or the imaginary part (part 1) of a complex one
proc sakit::gmid::value {block point column {part 0}} {
    set word [lindex [dict get $block values] $point $column]
    set complex [expr {[dict get $block flags] eq "complex"}]
    set parts [expr {$complex ? [split $word ,] : [list $word]}]
    set value [lindex $parts $part]
    if {[llength $parts] != $complex + 1 || ![string is double -strict $value]} {
        sakit::fail "raw = [dict get $block path]: plot [dict get $block block] holds '$word', not a number"
    }
    return $value
}

# vdsat_eff

# Walk down from the reference drain voltage to the first one where gm/gds
# is below half its reference value and interpolate with the one above.
# A curve that stays at or above half down to the lowest drain voltage,
# including one that never rises to its reference value (gm/gds falling
# with vds), gives the lowest drain voltage as an upper bound.
proc sakit::gmid::vdsat_eff {drains ratios} {
    variable reference
    set at [lsearch -real $drains $reference]
    if {$at < 0} {
        sakit::fail "vds = [join $drains { }]: holds no $reference V, the reference of vdsat_eff"
    }
    if {[llength $ratios] != [llength $drains]} {
        sakit::fail "gm_gds = [join $ratios { }]: [llength $ratios] values for [llength $drains] drain voltages"
    }
    set top [lindex $ratios $at]
    if {!($top > 0)} {
        sakit::fail "gm_gds = $top: not positive at vds $reference V"
    }
    set half [expr {$top / 2.0}]
    for {set index [expr {$at - 1}]} {$index >= 0} {incr index -1} {
        set low [lindex $ratios $index]
        if {$low < $half} {
            set high [lindex $ratios $index+1]
            set vlow [lindex $drains $index]
            set vhigh [lindex $drains $index+1]
            return [expr {$vlow + ($half - $low) * ($vhigh - $vlow) / ($high - $low)}]
        }
    }
    return [lindex $drains 0]
}

# Table

# Rows of one sweep from the raw files in its run folder, sorted by l,
# vds and vgs
proc sakit::gmid::collect {folder device grid} {
    variable drains
    variable width
    variable frequency
    variable step
    set model n$device
    set count [llength $grid]
    set omega [expr {2.0 * acos(-1.0) * $frequency}]

    set dc [lindex [sakit::gmid::raw [file join $folder dc.raw] "DC transfer characteristic" 1 $count] 0]
    set ac [sakit::gmid::raw [file join $folder ac.raw] "AC Analysis" $count 1]
    set noise [sakit::gmid::raw [file join $folder noise.raw] "Noise Spectral Density Curves" $count 1]

    # every plot at its gate voltage or frequency, with the same vectors
    set sweep [sakit::gmid::column $dc v(v-sweep)]
    for {set point 0} {$point < $count} {incr point} {
        set swept [sakit::gmid::value $dc $point $sweep]
        if {abs(abs($swept) - [lindex $grid $point]) > 1e-6 * $step} {
            sakit::fail "raw = [file join $folder dc.raw]: swept $swept V where [lindex $grid $point] V was due"
        }
    }
    foreach blocks [list $ac $noise] {
        set names [dict get [lindex $blocks 0] names]
        set column [sakit::gmid::column [lindex $blocks 0] frequency]
        foreach block $blocks {
            if {[dict get $block names] ne $names} {
                sakit::fail "raw = [dict get $block path]: plot [dict get $block block] lists other vectors than plot 1"
            }
            set at [sakit::gmid::value $block 0 $column]
            if {abs($at / $frequency - 1.0) > 1e-9} {
                sakit::fail "raw = [dict get $block path]: plot [dict get $block block] is at $at Hz, not $frequency"
            }
        }
    }

    # quantities by curve and gate voltage
    set points [dict create]
    set index 0
    foreach curve [sakit::gmid::curves] {
        lassign $curve l vds
        incr index
        set columns [lmap quantity {ids gm gds vdss} {
            sakit::gmid::column $dc "@n.xa$index.$model\[$quantity\]"
        }]
        set gate [sakit::gmid::column [lindex $ac 0] i(vg$index)]
        set drain [sakit::gmid::column [lindex $ac 0] i(ve$index)]
        set source [sakit::gmid::column [lindex $noise 0] onoise_n.xa$index.$model]
        for {set point 0} {$point < $count} {incr point} {
            lassign [lmap column $columns {
                expr {abs([sakit::gmid::value $dc $point $column])}
            }] id gm gds vdsat
            set cgg [expr {[sakit::gmid::value [lindex $ac $point] 0 $gate 1] / $omega}]
            set cdd [expr {-[sakit::gmid::value [lindex $ac $point] 0 $drain 1] / $omega}]
            set density [sakit::gmid::value [lindex $noise $point] 0 $source]
            foreach {quantity value} [list id $id gds $gds cgg $cgg cdd $cdd] {
                if {!($value > 0)} {
                    sakit::fail "$quantity = $value: not positive for $device at l $l um, vds $vds V, vgs [lindex $grid $point] V (see $folder)"
                }
            }
            dict set points $curve $point [list $id $gm $gds $vdsat $cgg $cdd [expr {$density * $density}]]
        }
    }

    # vdsat_eff of each length and gate voltage over the drain voltages
    set sorted [lsort -real $drains]
    set effective [dict create]
    foreach l [lsort -unique -real [lmap curve [sakit::gmid::curves] {lindex $curve 0}]] {
        for {set point 0} {$point < $count} {incr point} {
            set ratios [lmap vds $sorted {
                lassign [dict get $points [list $l $vds] $point] id gm gds
                expr {$gm / $gds}
            }]
            dict set effective $l $point [sakit::gmid::vdsat_eff $sorted $ratios]
        }
    }

    set rows {}
    foreach curve [sakit::gmid::curves] {
        lassign $curve l vds
        for {set point 0} {$point < $count} {incr point} {
            lassign [dict get $points $curve $point] id gm gds vdsat cgg cdd sid
            lappend rows [list $l $vds [lindex $grid $point] \
                [expr {$id / $width}] [expr {$gm / $id}] [expr {$gm / $gds}] \
                [expr {$gm / (2.0 * acos(-1.0) * $cgg)}] $vdsat [dict get $effective $l $point] \
                [expr {$cgg / $width}] [expr {$cdd / $width}] [expr {$gm / $width}] \
                [expr {$gds / $width}] [expr {$sid / $width}]]
        }
    }
    return $rows
}

proc sakit::gmid::text {limits name corner device rows} {
    variable columns
    variable width
    variable fingers
    set lines [list "# Written by sakit gmid from $limits; rerun it rather than edit" \
        "# sweep device $device corner $name process [dict get $corner process] temp [dict get $corner temp] vdd [dict get $corner vdd] width_um $width fingers $fingers" \
        [join $columns \t]]
    foreach row $rows {
        set fields [lrange $row 0 2]
        foreach value [lrange $row 3 end] {
            lappend fields [format %.6g $value]
        }
        lappend lines [join $fields \t]
    }
    return "[join $lines \n]\n"
}

# The table of one run folder, written whole into that folder
proc sakit::gmid::tabulate {folder limits name corner device grid} {
    set rows [sakit::gmid::collect $folder $device $grid]
    set path [file join $folder $name-$device.tsv]
    sakit::system::write $path [sakit::gmid::text $limits $name $corner $device $rows]
    return [list $path [llength $rows]]
}

# Sweep one corner and device in its own run folder; returns the folder,
# the table's path in it and its row count
proc sakit::gmid::sweep {kit limits name corner device grid out} {
    set folder [sakit::ngspice::folder $kit $out gmid-$name-$device]
    set output [sakit::ngspice::run $kit $folder gmid [sakit::gmid::deck $corner $name $device $grid]]
    if {[regexp -line -nocase {^.*(error|aborted).*$} $output line]} {
        sakit::fail "deck = [file join $folder gmid.sp]: ngspice printed '[string trim $line]'"
    }
    return [list $folder {*}[sakit::gmid::tabulate $folder $limits $name $corner $device $grid]]
}

proc sakit::gmid::names {corners devices} {
    set names {}
    foreach name [dict keys $corners] {
        foreach device $devices {
            lappend names $name-$device.tsv
        }
    }
    return $names
}

# Every table is written whole into its run folder, and all of them move
# into OUT/gmid only when the last one is done
proc sakit::gmid::run {settings} {
    variable technology
    set limits [dict get $settings limits]
    set out [dict get $settings out]
    set corners [sakit::corners::read $limits]
    if {[dict get $settings list]} {
        foreach name [sakit::gmid::names $corners [sakit::gmid::devices]] {
            puts [file join $out gmid $name]
        }
        return
    }

    set chosen $corners
    if {[dict get $settings corner] ne ""} {
        set name [dict get $settings corner]
        set chosen [dict create $name [sakit::corners::get $corners $name $limits]]
    }
    set devices [sakit::gmid::devices]
    if {[dict get $settings device] ne ""} {
        set devices [dict get $settings device]
        sakit::gmid::checkdevice $devices
    }
    set kit [sakit::kit::find [dict get $technology kit]]
    set grid [sakit::gmid::grid [sakit::gmid::top $corners]]
    set targets {}
    dict for {name corner} $chosen {
        foreach device $devices {
            lappend targets out [file join $out gmid $name-$device.tsv]
        }
    }
    sakit::output::distinct [list limits $limits] $targets
    set scratch [sakit::output::start $out gmid {gmid}]

    # a failed sweep keeps its own run folder for a look and drops the others
    set done {}
    try {
        dict for {name corner} $chosen {
            foreach device $devices {
                set start $::sakit::ngspice::seconds
                lassign [sakit::gmid::sweep $kit $limits $name $corner $device $grid $scratch] folder path rows
                lappend done $folder $path $rows [expr {$::sakit::ngspice::seconds - $start}]
            }
        }
    } on error {message options} {
        foreach {folder path rows seconds} $done {
            file delete -force $folder
        }
        return -options $options $message
    }
    set moves {}
    foreach {folder path rows seconds} $done {
        lappend moves $path [file join $out gmid [file tail $path]]
    }
    sakit::output::place $moves
    sakit::output::finish $scratch
    foreach {folder path rows seconds} $done {
        puts [format "sakit: wrote %s (%d rows, %.1f s of ngspice)" [file join $out gmid [file tail $path]] $rows $seconds]
    }
}
