namespace eval sakit::mismatch {
    variable kitname ihp-sg13g2
    variable devices {sg13_lv_nmos sg13_lv_pmos}
    # drawn width and length of the two gate areas, one finger each
    variable geometries {{2.0 0.5} {10.0 2.0}}
    variable samples 200
    variable seed 1
    variable drain 0.05
    variable step 0.005
}

# The named corner of a limits file
proc sakit::mismatch::corner {path name} {
    sakit::corners::get [sakit::corners::read $path] $name $path
}

# Kit coefficients

# One-sigma area coefficients of the kit's mismatch library, in mV um and % um
proc sakit::mismatch::kit_coefficients {kit device} {
    set path [file join [dict get $kit path] libs.tech ngspice models sg13g2_moslv_mismatch.lib]
    if {![file readable $path]} {
        sakit::fail "kit = [dict get $kit name]: has no sg13g2_moslv_mismatch.lib"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set prefix [string map {sg13_ sg13g2_} $device]
    set values {}
    foreach {name scale} {delvto_mm 1e3 factuo_mm 1e2} {
        if {![regexp -line "^\\.param\\s+${prefix}_$name\\s*=\\s*(\\S+)" $text -> value]
                || ![string is double -strict $value]} {
            sakit::fail "kit = [dict get $kit name]: sg13g2_moslv_mismatch.lib has no ${prefix}_$name"
        }
        lappend values [expr {$value * $scale}]
    }
    return $values
}

# Extraction

# Threshold and gain factor of one linear-region sweep by the peak of gm.
# A threshold shift translates the curve and a mobility factor scales it, so
# the peak moves along with the first and scales with the second.
proc sakit::mismatch::extract {gates currents drain} {
    set count [llength $gates]
    if {$count != [llength $currents] || $count < 7} {
        sakit::fail "sweep = $count gate voltages: too short to find the peak of gm"
    }
    set step [expr {([lindex $gates end] - [lindex $gates 0]) / double($count - 1)}]
    if {!($step > 0)} {
        sakit::fail "sweep = [lindex $gates 0] to [lindex $gates end] V: gate voltages not rising"
    }
    set gm {}
    for {set index 1} {$index < $count - 1} {incr index} {
        lappend gm [expr {([lindex $currents [expr {$index + 1}]] - [lindex $currents [expr {$index - 1}]]) / (2.0 * $step)}]
    }
    set peak 0
    for {set index 1} {$index < [llength $gm]} {incr index} {
        if {[lindex $gm $index] > [lindex $gm $peak]} {
            set peak $index
        }
    }
    if {$peak == 0 || $peak == [llength $gm] - 1} {
        sakit::fail "sweep = [lindex $gates 0] to [lindex $gates end] V: gm peaks at the edge of the sweep"
    }

    # Parabola through the peak and its neighbours
    lassign [lrange $gm [expr {$peak - 1}] [expr {$peak + 1}]] before top after
    set curvature [expr {$before - 2.0 * $top + $after}]
    if {!($curvature < 0)} {
        sakit::fail "sweep = [lindex $gates 0] to [lindex $gates end] V: gm has no rounded peak"
    }
    set offset [expr {0.5 * ($before - $after) / $curvature}]
    set gmax [expr {$top - 0.25 * ($before - $after) * $offset}]
    set centre [expr {$peak + 1}]
    set shift [expr {$offset * $step}]
    set current [expr {[lindex $currents $centre] + $shift * [lindex $gm $peak]
        + 0.5 * $shift * $shift * ([lindex $currents [expr {$centre + 1}]] - 2.0 * [lindex $currents $centre]
        + [lindex $currents [expr {$centre - 1}]]) / ($step * $step)}]
    set gate [expr {[lindex $gates $centre] + $shift}]
    return [dict create vt [expr {$gate - $current / $gmax - $drain / 2.0}] beta [expr {$gmax / $drain}]]
}

proc sakit::mismatch::mean {values} {
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc sakit::mismatch::spread {values} {
    set count [llength $values]
    if {$count < 2} {
        sakit::fail "samples = $count: a spread needs two"
    }
    set mean [sakit::mismatch::mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

# Area law

# Least-squares fit of sigma^2 = A^2/area + floor^2 through points of
# {area sigma}. A negative floor^2 means the area term alone explains the
# points within their noise, so the floor is set to zero and A is fitted
# through the origin rather than written as an imaginary number.
proc sakit::mismatch::fit {points what} {
    set areas [lsort -real -unique [lmap point $points {lindex $point 0}]]
    if {[llength $areas] < 2} {
        sakit::fail "$what = [llength $areas] gate areas: the area law needs two different areas"
    }
    set xs {}
    set ys {}
    foreach point $points {
        lassign $point area sigma
        if {!($area > 0) || !($sigma >= 0)} {
            sakit::fail "$what = $area um2, $sigma: not an area and a spread"
        }
        lappend xs [expr {1.0 / $area}]
        lappend ys [expr {$sigma * $sigma}]
    }
    set mx [sakit::mismatch::mean $xs]
    set my [sakit::mismatch::mean $ys]
    set sxy 0.0
    set sxx 0.0
    foreach x $xs y $ys {
        set sxy [expr {$sxy + ($x - $mx) * ($y - $my)}]
        set sxx [expr {$sxx + ($x - $mx) ** 2}]
    }
    set slope [expr {$sxy / $sxx}]
    set intercept [expr {$my - $slope * $mx}]
    if {$intercept < 0} {
        set intercept 0.0
        set sxy 0.0
        set sxx 0.0
        foreach x $xs y $ys {
            set sxy [expr {$sxy + $x * $y}]
            set sxx [expr {$sxx + $x * $x}]
        }
        set slope [expr {$sxy / $sxx}]
    }
    if {!($slope > 0)} {
        sakit::fail "$what = [join [lmap point $points {format %.4g [lindex $point 1]}] {, }]: the spread does not fall with the gate area"
    }
    return [list [expr {sqrt($slope)}] [expr {sqrt($intercept)}]]
}

# Monte Carlo

# Every instance draws its own threshold, mobility, width and length from
# the kit's agauss expressions, so one deck holds all samples of one area.
proc sakit::mismatch::deck {device corner width length count seed} {
    variable drain
    variable step
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    set top [dict get $corner vdd]
    set lines [list "Mismatch of $device, W/L $width/$length um, $count samples, seed $seed" \
        ".lib cornerMOSlv.lib mos_[dict get $corner process]_mismatch" \
        ".option seed=$seed" \
        ".temp [dict get $corner temp]" \
        "Vg g 0 dc 0" \
        "Vd d 0 dc [expr {$sign * $drain}]"]
    for {set index 1} {$index <= $count} {incr index} {
        lappend lines "Vd$index d d$index 0" "X$index d$index g 0 0 $device w=${width}u l=${length}u ng=1"
    }
    set currents {}
    set drawn {}
    for {set index 1} {$index <= $count} {incr index} {
        lappend currents i(vd$index)
        lappend drawn @n.x$index.n$device\[w\] @n.x$index.n$device\[l\]
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames" "option numdgt=10" \
        "dc Vg 0 [expr {$sign * $top}] [expr {$sign * $step}]" \
        "wrdata sweep.txt [join $currents]" \
        "print [join $drawn]" \
        .endc .end
    return "[join $lines \n]\n"
}

# Gate voltages and each sample's drain currents, as magnitudes
proc sakit::mismatch::sweep {path count} {
    if {![file readable $path]} {
        sakit::fail "sweep = $path: ngspice wrote no sweep"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set gates {}
    set columns [lrepeat $count {}]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count + 1} {
            sakit::fail "sweep = $path: line $number has [llength $fields] fields, not [expr {$count + 1}]"
        }
        foreach field $fields {
            if {![sakit::isreal $field]} {
                sakit::fail "sweep = $path: line $number holds '$field', not a number"
            }
        }
        lappend gates [expr {abs([lindex $fields 0])}]
        for {set index 0} {$index < $count} {incr index} {
            lset columns $index end+1 [expr {abs([lindex $fields [expr {$index + 1}]])}]
        }
    }
    return [list $gates $columns]
}

# Samples of one area: {vt beta w l} each, with the drawn width and length
# that the instance received
proc sakit::mismatch::samples {kit corner device width length count seed out} {
    variable drain
    set folder [sakit::ngspice::folder $kit $out mismatch]
    set name mismatch
    set output [sakit::ngspice::run $kit $folder $name [sakit::mismatch::deck $device $corner $width $length $count $seed]]
    set deck [file join $folder $name.sp]
    lassign [sakit::mismatch::sweep [file join $folder sweep.txt] $count] gates columns
    set samples {}
    for {set index 1} {$index <= $count} {incr index} {
        set result [sakit::mismatch::extract $gates [lindex $columns [expr {$index - 1}]] $drain]
        set drawn {}
        foreach key {w l} {
            lappend drawn [sakit::ngspice::value $output "@n.x$index.n$device\[$key\]" $deck]
        }
        lappend samples [list [dict get $result vt] [dict get $result beta] {*}$drawn]
    }
    file delete -force $folder
    return $samples
}

# Spreads of one area. The kit draws width and length apart from the
# mobility, so each gain factor is divided by its own drawn W/L before the
# spread is taken. sigma_beta_total_pct keeps them in.
proc sakit::mismatch::point {width length samples} {
    set vts [lmap sample $samples {lindex $sample 0}]
    set betas [lmap sample $samples {lindex $sample 1}]
    set own [lmap sample $samples {
        lassign $sample vt beta w l
        expr {$beta / ($w / $l) * ($width / $length)}
    }]
    set widths [lmap sample $samples {expr {([lindex $sample 2] - $width * 1e-6) * 1e9}}]
    set lengths [lmap sample $samples {expr {([lindex $sample 3] - $length * 1e-6) * 1e9}}]
    set area [expr {$width * $length}]
    return [dict create w_um $width l_um $length area_um2 $area \
        sigma_vt_mv [format %.4g [expr {[sakit::mismatch::spread $vts] * 1e3}]] \
        sigma_beta_pct [format %.4g [expr {[sakit::mismatch::spread $own] / [sakit::mismatch::mean $own] * 100}]] \
        sigma_beta_total_pct [format %.4g [expr {[sakit::mismatch::spread $betas] / [sakit::mismatch::mean $betas] * 100}]] \
        sigma_w_nm [format %.4g [sakit::mismatch::spread $widths]] \
        sigma_l_nm [format %.4g [sakit::mismatch::spread $lengths]]]
}

# Coefficients of one device from its points
proc sakit::mismatch::device {device corner points count seed} {
    lassign [sakit::mismatch::fit [lmap point $points {list [dict get $point area_um2] [dict get $point sigma_vt_mv]}] \
        $device.sigma_vt_mv] avt floor_vt
    lassign [sakit::mismatch::fit [lmap point $points {list [dict get $point area_um2] [dict get $point sigma_beta_pct]}] \
        $device.sigma_beta_pct] abeta floor_beta
    set widths [lmap point $points {dict get $point sigma_w_nm}]
    set lengths [lmap point $points {dict get $point sigma_l_nm}]
    return [dict create \
        avt_mv_um [format %.4g $avt] \
        abeta_pct_um [format %.4g $abeta] \
        vt_floor_mv [format %.4g $floor_vt] \
        beta_floor_pct [format %.4g $floor_beta] \
        dw_nm [format %.3g [sakit::mismatch::mean $widths]] \
        dl_nm [format %.3g [sakit::mismatch::mean $lengths]] \
        corner $corner samples $count seed $seed points $points]
}

proc sakit::mismatch::text {limits result} {
    set lines [list "# Written by sakit mismatch from $limits; rerun it rather than edit" \
        "# One-sigma spreads of a single device, from the peak of gm at a drain voltage of 50 mV:" \
        "# sigma(VT)^2 = avt^2/(W L) + vt_floor^2 and sigma(beta)^2 = abeta^2/(W L) + beta_floor^2" \
        "# + (dw/W)^2 + (dl/L)^2, with W and L in um. A floor of zero means the area term alone" \
        "# explained both areas. Pairs of devices differ by sqrt(2) times these."]
    dict for {device entry} $result {
        lappend lines "$device \{"
        dict for {key value} $entry {
            if {$key eq "points"} {
                lappend lines "    points \{"
                foreach point $value {
                    lappend lines "        [list $point]"
                }
                lappend lines "    \}"
            } else {
                lappend lines "    [list $key $value]"
            }
        }
        lappend lines "\}"
    }
    return "[join $lines \n]\n"
}

proc sakit::mismatch::run {settings} {
    variable kitname
    variable devices
    variable geometries
    variable samples
    variable seed
    set limits [dict get $settings limits]
    set out [dict get $settings out]
    set corner [sakit::mismatch::corner $limits tt]
    set kit [sakit::kit::find $kitname]
    set target [file join $out gmid mismatch.tcl]
    sakit::output::distinct [list limits $limits] [list out $target]
    set scratch [sakit::output::start $out mismatch {gmid}]

    set result [dict create]
    foreach device $devices {
        set points {}
        foreach geometry $geometries {
            lassign $geometry width length
            set found [sakit::mismatch::samples $kit $corner $device $width $length $samples $seed $scratch]
            lappend points [sakit::mismatch::point $width $length $found]
        }
        set entry [sakit::mismatch::device $device tt $points $samples $seed]
        dict set result $device $entry
        lassign [sakit::mismatch::kit_coefficients $kit $device] kitvt kitbeta
        puts [format "mismatch %s A_VT %.3g mV um (kit %.3g), A_beta %.3g %% um (kit %.3g), floors %.3g mV and %.3g %%" \
            $device [dict get $entry avt_mv_um] $kitvt [dict get $entry abeta_pct_um] $kitbeta \
            [dict get $entry vt_floor_mv] [dict get $entry beta_floor_pct]]
    }

    sakit::system::write [file join $scratch mismatch.tcl] [sakit::mismatch::text $limits $result]
    sakit::output::place [list [file join $scratch mismatch.tcl] $target]
    sakit::output::finish $scratch
    puts "sakit: wrote [file join $out gmid mismatch.tcl] ($samples samples a device and area, seed $seed, [format %.1f $::sakit::ngspice::seconds] s of ngspice)"
}
