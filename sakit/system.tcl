namespace eval sakit::system {
    # second-order prototype of the thesis (section 3.3, figure 3.1)
    variable thesis {osr 96 peak_db 112.0 level_dbfs -1.5}
    variable warmup 1024
    variable taps 64
}

proc sakit::system::settings {settings} {
    sakit::checkvalue points [dict get $settings points] {int 1024 1048576}
    set points [dict get $settings points]
    if {($points & ($points - 1)) != 0} {
        sakit::fail "points = $points: not a power of two"
    }
    sakit::checkvalue seed [dict get $settings seed] {int 1 2147483646}
}

# Coefficients of the specification's loop with c_k = 1, checked against
# the target NTF before anything is simulated
proc sakit::system::coefficients {spec} {
    set order [dict get $spec order]
    set target [sakit::loop::differentiator $order]
    set c [lrepeat $order 1.0]
    set g [lrepeat [expr {$order / 2}] 0.0]
    set coefficients [sakit::loop::coefficients $target $c $g]
    return [list $coefficients [sakit::system::ntf_check $coefficients $target]]
}

proc sakit::system::ntf_check {coefficients target} {
    variable taps
    set error [sakit::loop::ntf_error $coefficients $target $taps]
    if {$error > 1e-9} {
        sakit::fail "coefficients = $coefficients: NTF impulse response off the target by $error"
    }
    return $error
}

# The tone sits on an odd bin near a fifth of the band, so its period
# never divides the record and the lobe stays clear of DC and the edge.
proc sakit::system::tone {band} {
    expr {2 * ($band / 10) + 1}
}

# In-band bins and tone bin of a record
proc sakit::system::record {points osr} {
    set band [sakit::spectrum::band $points $osr]
    if {$band < 10} {
        sakit::fail "points = $points: only $band in-band bins at OSR $osr, 10 needed"
    }
    return [list $band [sakit::system::tone $band]]
}

# Input of one run: a sine on an FFT bin, preceded by a warm-up that is
# thrown away. The seed sets the sine's phase and the integrators' start
# states.
proc sakit::system::stimulus {spec osr level points seed} {
    variable warmup
    lassign [sakit::system::record $points $osr] band tone
    set levels [expr {1 << [dict get $spec bits]}]
    set fullscale [dict get $spec full_scale_v]

    expr {srand($seed)}
    set phase [expr {2.0 * acos(-1) * rand()}]
    set lsb [expr {2.0 * $fullscale / ($levels - 1)}]
    set states {}
    for {set k 0} {$k < [dict get $spec order]} {incr k} {
        lappend states [expr {$lsb * (rand() - 0.5)}]
    }

    set amplitude [expr {$fullscale * pow(10.0, $level / 20.0)}]
    set step [expr {2.0 * acos(-1) * $tone / $points}]
    set inputs {}
    for {set n -$warmup} {$n < $points} {incr n} {
        lappend inputs [expr {$amplitude * sin($step * $n + $phase)}]
    }
    return [dict create inputs $inputs states $states band $band tone $tone \
        quantizer [list sakit::loop::quantize $levels $fullscale]]
}

proc sakit::system::simulate {spec coefficients osr level points seed} {
    variable warmup
    set stimulus [sakit::system::stimulus $spec $osr $level $points $seed]
    set band [dict get $stimulus band]
    set tone [dict get $stimulus tone]
    set result [sakit::loop::run $coefficients [dict get $stimulus inputs] \
        [dict get $stimulus quantizer] {} [dict get $stimulus states]]
    set v [lrange [dict get $result v] $warmup end]
    set codes [lrange [dict get $result code] $warmup end]
    set power [sakit::spectrum::power $v]
    set sqnr [sakit::spectrum::sqnr $power $band $tone]
    return [dict create sqnr_db $sqnr tone $tone band $band codes $codes power $power]
}

proc sakit::system::levels {} {
    set levels {}
    for {set i 0} {$i <= 40} {incr i} {
        lappend levels [format %.1f [expr {-60.0 + 1.5 * $i}]]
    }
    return $levels
}

# Greatest value and its level; the first of equal values wins
proc sakit::system::peak {levels values} {
    if {[llength $levels] == 0 || [llength $levels] != [llength $values]} {
        sakit::fail "sweep = [llength $levels] levels, [llength $values] values: cannot take a peak"
    }
    set best 0
    for {set i 1} {$i < [llength $values]} {incr i} {
        if {[lindex $values $i] > [lindex $values $best]} {
            set best $i
        }
    }
    return [list [lindex $levels $best] [lindex $values $best]]
}

proc sakit::system::sweep {spec coefficients osr points seed} {
    set levels [sakit::system::levels]
    set values {}
    foreach level $levels {
        set run [sakit::system::simulate $spec $coefficients $osr $level $points $seed]
        lappend values [format %.2f [dict get $run sqnr_db]]
    }
    lassign [sakit::system::peak $levels $values] level best
    return [dict create osr $osr points $points seed $seed tone [dict get $run tone] \
        levels $levels sqnr_db $values peak_db $best peak_level_dbfs $level]
}

proc sakit::system::run {settings} {
    variable thesis
    sakit::system::settings $settings
    set specpath [dict get $settings spec]
    set spec [sakit::spec::read $specpath]
    set name [file rootname [file tail $specpath]]
    set points [dict get $settings points]
    set seed [dict get $settings seed]
    set order [dict get $spec order]
    set bits [dict get $spec bits]
    set osr [dict get $spec osr]

    set bound [sakit::bounds::sqnr $order $bits $osr]
    set target [dict get $spec thermal_snr_db]
    set least [sakit::bounds::bits $order $osr $target]
    lassign [sakit::system::coefficients $spec] coefficients error
    sakit::system::record $points $osr
    sakit::system::record $points [dict get $thesis osr]

    set own [sakit::system::sweep $spec $coefficients $osr $points $seed]
    set prototype [sakit::system::sweep $spec $coefficients [dict get $thesis osr] $points $seed]

    set result [dict create \
        spec $spec \
        bound [dict create sqnr_db [format %.2f $bound] least_bits_for_thermal_target $least] \
        coefficients $coefficients \
        ntf_error $error \
        sweep $own \
        prototype $prototype \
        thesis $thesis]
    set report [sakit::system::report $name $specpath $result]

    # write into a scratch folder and move, so a failure leaves build/ as it was
    set out [dict get $settings out]
    set scratch [sakit::layout::scratch [file join $out tmp] system-$name]
    sakit::system::write [file join $scratch $name.tcl] \
        "# Written by sakit system from $specpath; rerun it rather than edit\n[sakit::system::pretty $result]"
    sakit::system::write [file join $scratch $name.txt] $report
    sakit::system::write [file join $scratch ${name}_sqnr.tsv] [sakit::system::table $own $prototype]
    file mkdir [file join $out system]
    foreach file [list $name.tcl $name.txt ${name}_sqnr.tsv] {
        file rename -force [file join $scratch $file] [file join $out system $file]
    }
    file delete -force $scratch
    puts -nonewline $report
    puts "sakit: wrote [file join $out system $name.tcl]"
}

proc sakit::system::single {settings} {
    sakit::system::settings $settings
    set spec [sakit::spec::read [dict get $settings spec]]
    set osr [dict get $settings osr]
    if {$osr eq ""} {
        set osr [dict get $spec osr]
    }
    sakit::checkvalue osr $osr {int 2 4096}
    set level [dict get $settings level]
    sakit::checkvalue level $level {real -120 0}
    set points [dict get $settings points]
    set seed [dict get $settings seed]
    lassign [sakit::system::coefficients $spec] coefficients
    set run [sakit::system::simulate $spec $coefficients $osr $level $points $seed]

    set sqnr [format %.4f [dict get $run sqnr_db]]
    set heading "# sakit loop: order [dict get $spec order], bits [dict get $spec bits],\
        osr $osr, level $level dBFS, points $points, seed $seed, tone bin [dict get $run tone]"
    if {[dict get $settings codes] ne ""} {
        sakit::system::write [dict get $settings codes] \
            "$heading\n# sqnr_db $sqnr\n[join [dict get $run codes] \n]\n"
    }
    if {[dict get $settings spectrum] ne ""} {
        set fs [dict get $spec fs_hz]
        set lines [list $heading "# bin\tfrequency_hz\tdbfs"]
        # A full-scale sine on a bin gives (N/4)^2 full scale^2 in its own
        # bin with the Hann window, which is the 0 dBFS reference.
        set reference [expr {pow($points / 4.0 * [dict get $spec full_scale_v], 2)}]
        set bin 0
        foreach value [dict get $run power] {
            set db [expr {$value > 0 ? 10.0 * log10($value / $reference) : -400.0}]
            lappend lines [format "%d\t%.6g\t%.2f" $bin [expr {$bin * $fs / $points}] $db]
            incr bin
        }
        sakit::system::write [dict get $settings spectrum] "[join $lines \n]\n"
    }
    puts "sqnr_db = $sqnr (level $level dBFS, osr $osr, points $points, seed $seed, tone bin [dict get $run tone])"
}

proc sakit::system::write {path text} {
    if {[catch {
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
    } message]} {
        sakit::fail "file = $path: cannot be written ($message)"
    }
}

# One key a line, nested dicts indented, so results diff cleanly
proc sakit::system::pretty {result} {
    set lines {}
    dict for {key value} $result {
        if {$key in {spec bound coefficients sweep prototype thesis}} {
            lappend lines "$key \{"
            dict for {inner item} $value {
                lappend lines "    [list $inner $item]"
            }
            lappend lines "\}"
        } else {
            lappend lines [list $key $value]
        }
    }
    return "[join $lines \n]\n"
}

proc sakit::system::table {own prototype} {
    set lines [list "# level_dbfs\tsqnr_osr[dict get $own osr]_db\tsqnr_osr[dict get $prototype osr]_db"]
    foreach level [dict get $own levels] a [dict get $own sqnr_db] b [dict get $prototype sqnr_db] {
        lappend lines "$level\t$a\t$b"
    }
    return "[join $lines \n]\n"
}

proc sakit::system::report {name specpath result} {
    set spec [dict get $result spec]
    set own [dict get $result sweep]
    set prototype [dict get $result prototype]
    set thesis [dict get $result thesis]
    set coefficients [dict get $result coefficients]
    set fs [dict get $spec fs_hz]
    set osr [dict get $spec osr]
    set bound [dict get $result bound sqnr_db]
    set least [dict get $result bound least_bits_for_thermal_target]
    set target [dict get $spec thermal_snr_db]

    set text "Sakit system layer for $name ($specpath)\n"
    append text [format "Order %d %s loop, %d-bit quantizer, fs %.4g MHz, OSR %d, band %.4g kHz\n\n" \
        [dict get $spec order] [string toupper [dict get $spec topology]] [dict get $spec bits] \
        [expr {$fs / 1e6}] $osr [expr {$fs / (2.0 * $osr) / 1e3}]]

    append text "SQNR bound (thesis eqs. 3.1 and 3.2)\n"
    append text [format "  order %d, %d bits, OSR %d: %.1f dB\n" \
        [dict get $spec order] [dict get $spec bits] $osr $bound]
    append text [format "  least bits for the thermal-noise target of %g dB: %d\n\n" $target $least]

    append text "CRFF coefficients for NTF = (1 - z^-1)^[dict get $spec order]\n"
    foreach key {a b c g} {
        set values {}
        foreach value [dict get $coefficients $key] {
            lappend values [format %.6g $value]
        }
        append text "  $key = [join $values {, }]\n"
    }
    append text [format "  NTF impulse response against the target over 64 taps: largest error %.2g\n\n" \
        [dict get $result ntf_error]]

    append text "Peak SQNR against input level (Hann window, tone on bin [dict get $own tone] at OSR $osr\
        and bin [dict get $prototype tone] at OSR [dict get $prototype osr],\
        [dict get $own points] points, seed [dict get $own seed])\n"
    append text [format "  %-12s %10s %10s\n" "level dBFS" "OSR $osr" "OSR [dict get $prototype osr]"]
    foreach level [dict get $own levels] a [dict get $own sqnr_db] b [dict get $prototype sqnr_db] {
        append text [format "  %-12s %10.1f %10.1f\n" $level $a $b]
    }
    append text [format "  peak at OSR %d: %.1f dB at %s dBFS\n" $osr \
        [dict get $own peak_db] [dict get $own peak_level_dbfs]]
    append text [format "  peak at OSR %d: %.1f dB at %s dBFS\n" [dict get $prototype osr] \
        [dict get $prototype peak_db] [dict get $prototype peak_level_dbfs]]
    append text [format "  thesis prototype (section 3.3): %.0f dB at %s dBFS, so Sakit is %+.1f dB from it (not gated)\n" \
        [dict get $thesis peak_db] [dict get $thesis level_dbfs] \
        [expr {[dict get $prototype peak_db] - [dict get $thesis peak_db]}]]
    return $text
}
