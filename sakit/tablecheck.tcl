namespace eval sakit::tablecheck {
    variable kitname ihp-sg13g2
    variable devices {sg13_lv_nmos sg13_lv_pmos}
    # 20 um in four fingers of 5 um, against the table's two fingers of 5 um;
    # the gate capacitance is compared after the model's fringe share for
    # four fingers is put in place of the table's
    variable width 20.0
    variable fingers 4
    variable quantities {id_per_um gm_id cgg_per_um}
    variable tolerance_pct 1.0
    variable frequency 1e6
}

# Error of a simulated figure against the table, in percent of the smaller
# of the two, so that a ratio of 1.0101 fails whichever side is larger
proc sakit::tablecheck::deviation {device quantity table simulated} {
    foreach {what value} [list table $table simulated $simulated] {
        if {![string is double -strict $value] || $value != $value || !($value > 0) || $value == Inf} {
            sakit::fail "$device.$quantity = $what $value: not a positive number"
        }
    }
    expr {100.0 * ($simulated - $table) / min($simulated, $table)}
}

proc sakit::tablecheck::line {device quantity table simulated} {
    format "tablecheck %s %s table %.6g simulated %.6g error %+.3f%%" $device $quantity $table $simulated \
        [sakit::tablecheck::deviation $device $quantity $table $simulated]
}

# The printed line, or a failure past the tolerance
proc sakit::tablecheck::compare {device quantity table simulated} {
    variable tolerance_pct
    set error [sakit::tablecheck::deviation $device $quantity $table $simulated]
    if {abs($error) > $tolerance_pct} {
        sakit::fail [format "%s.%s = table %.6g, simulated %.6g: differ by %+.3f%%, more than %g%%" \
            $device $quantity $table $simulated $error $tolerance_pct]
    }
    sakit::tablecheck::line $device $quantity $table $simulated
}

# The table must hold the device at the corner's process and temperature,
# swept at another width than the one simulated here
proc sakit::tablecheck::table {folder device corner values} {
    variable width
    variable fingers
    set table [sakit::table::read [file join $folder $corner-$device.tsv]]
    set sweep [dict get $table sweep]
    set path [dict get $table path]
    if {[dict get $sweep device] ne $device || [dict get $sweep corner] ne $corner} {
        sakit::fail "table = $path: holds [dict get $sweep device] at [dict get $sweep corner], not $device at $corner"
    }
    if {[dict get $sweep process] ne [dict get $values process]
            || ![string is double -strict [dict get $sweep temp]]
            || abs([dict get $sweep temp] - [dict get $values temp]) > 1e-9} {
        sakit::fail "table = $path: swept at [dict get $sweep process], [dict get $sweep temp] C, not as the limits file's $corner"
    }
    if {[dict get $sweep width_um] == $width && [dict get $sweep fingers] == $fingers} {
        sakit::fail "table = $path: swept at the check's own $width um in $fingers fingers, so the check would repeat it"
    }
    return $table
}

proc sakit::tablecheck::deck {device values l vgs vds} {
    variable width
    variable fingers
    variable frequency
    set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
    return [join [list "Second simulation of $device at $vgs V gate, $vds V drain, L $l um" \
        ".lib cornerMOSlv.lib mos_[dict get $values process]" \
        ".temp [dict get $values temp]" \
        "Vg g 0 dc [expr {$sign * $vgs}] ac 1" \
        "Vd d 0 dc [expr {$sign * $vds}]" \
        "X1 d g 0 0 $device w=${width}u l=${l}u ng=$fingers" \
        .control \
        "option numdgt=10" \
        op \
        "let idrain = abs(i(vd))" \
        "print idrain" \
        "ac lin 1 $frequency $frequency" \
        "let gmac = abs(real(i(vd)))" \
        "let cgate = abs(imag(i(vg))) / (2 * pi * $frequency)" \
        "print gmac cgate" \
        .endc .end] \n]\n
}

# Simulated figures of one device: {id_per_um gm_id cgg_per_um}
proc sakit::tablecheck::simulate {kit device values l vgs vds out} {
    variable width
    set folder [sakit::ngspice::folder $kit $out tablecheck]
    set name check
    set output [sakit::ngspice::run $kit $folder $name [sakit::tablecheck::deck $device $values $l $vgs $vds]]
    set deck [file join $folder $name.sp]
    set current [sakit::ngspice::value $output idrain $deck]
    set gm [sakit::ngspice::value $output gmac $deck]
    set cgg [sakit::ngspice::value $output cgate $deck]
    if {!($current > 0)} {
        sakit::fail "deck = $deck: drain current $current A, so gm/ID has no value"
    }
    file delete -force $folder
    return [dict create id_per_um [expr {$current / $width}] gm_id [expr {$gm / $current}] cgg_per_um [expr {$cgg / $width}]]
}

proc sakit::tablecheck::settings {settings} {
    sakit::checkvalue l [dict get $settings l] {real 0.13 10}
    sakit::checkvalue vds [dict get $settings vds] {real 0.01 1.5}
    sakit::checkvalue gm-id [dict get $settings gm-id] {real 1 40}
}

proc sakit::tablecheck::run {settings} {
    variable kitname
    variable devices
    variable quantities
    sakit::tablecheck::settings $settings
    set corner [dict get $settings corner]
    set values [sakit::mismatch::corner [dict get $settings limits] $corner]
    set l [dict get $settings l]
    set vds [dict get $settings vds]
    set gmid [dict get $settings gm-id]
    set tables [dict create]
    foreach device $devices {
        dict set tables $device [sakit::tablecheck::table [dict get $settings gmid] $device $corner $values]
    }
    set kit [sakit::kit::find $kitname]
    set scratch [sakit::output::start [dict get $settings out] tablecheck]

    set misses {}
    foreach device $devices {
        set table [dict get $tables $device]
        set vgs [sakit::table::at $table $l $vds $gmid vgs_v]
        set simulated [sakit::tablecheck::simulate $kit $device $values $l $vgs $vds $scratch]
        foreach quantity $quantities {
            set expected [sakit::table::at $table $l $vds $gmid $quantity]
            if {$quantity eq "cgg_per_um"} {
                set expected [sakit::kit::per_finger $device $quantity $expected \
                    [dict get $table sweep fingers] $::sakit::tablecheck::fingers]
            }
            set value [dict get $simulated $quantity]
            puts [sakit::tablecheck::line $device $quantity $expected $value]
            if {[catch {sakit::tablecheck::compare $device $quantity $expected $value} message options]} {
                if {[lindex [dict get $options -errorcode] 0] ne "SAKIT"} {
                    return -options $options $message
                }
                lappend misses $message
            }
        }
    }
    sakit::output::finish $scratch
    if {[llength $misses] > 0} {
        set more [expr {[llength $misses] > 1 ? " ([expr {[llength $misses] - 1}] more above)" : ""}]
        sakit::fail "[lindex $misses 0]$more"
    }
    puts [format "sakit: tablecheck passed at %s, L %g um, vds %g V, gm/ID %g (%d figures, %.1f s of ngspice)" \
        $corner $l $vds $gmid [expr {[llength $devices] * [llength $quantities]}] $::sakit::ngspice::seconds]
}
