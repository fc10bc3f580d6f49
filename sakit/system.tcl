namespace eval sakit::system {
    # second-order prototype of the thesis (section 3.3, figure 3.1)
    variable thesis {osr 96 peak_db 112.0 level_dbfs -1.5}
    variable warmup 1024
    variable taps 64

    # The loop runs in Tcl at about 21 us a sample, so a run of 50 million
    # samples takes about 18 minutes, and a longer one is refused.
    variable sample_limit 50000000

    # loop runs of this system run, done and planned
    variable done 0
    variable planned 0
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

proc sakit::system::simulate {spec coefficients osr level points seed {updates {}}} {
    variable warmup
    variable done
    incr done
    set stimulus [sakit::system::stimulus $spec $osr $level $points $seed]
    set band [dict get $stimulus band]
    set tone [dict get $stimulus tone]
    set result [sakit::loop::run $coefficients [dict get $stimulus inputs] \
        [dict get $stimulus quantizer] $updates [dict get $stimulus states]]
    set v [lrange [dict get $result v] $warmup end]
    set codes [lrange [dict get $result code] $warmup end]
    set power [sakit::spectrum::power $v]
    lassign [sakit::spectrum::parts $power $band $tone] signal noise
    return [dict create sqnr_db [expr {10.0 * log10($signal / $noise)}] signal $signal noise $noise \
        tone $tone band $band codes $codes power $power]
}

proc sakit::system::parts {spec coefficients osr level points seed updates} {
    set run [sakit::system::simulate $spec $coefficients $osr $level $points $seed $updates]
    return [list [dict get $run signal] [dict get $run noise]]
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

proc sakit::system::sweep {spec coefficients osr points seed {label sweep}} {
    set levels [sakit::system::levels]
    set values {}
    foreach level $levels {
        set run [sakit::system::simulate $spec $coefficients $osr $level $points $seed]
        lappend values [format %.2f [dict get $run sqnr_db]]
        sakit::system::progress "OSR $osr $label at $level dBFS"
    }
    lassign [sakit::system::peak $levels $values] level best
    return [dict create osr $osr points $points seed $seed tone [dict get $run tone] \
        levels $levels sqnr_db $values peak_db $best peak_level_dbfs $level]
}

# One line on standard error for each step of a long run
proc sakit::system::progress {what} {
    variable done
    variable planned
    if {$planned == 0} {
        return
    }
    puts stderr [format "sakit: system: %s, %d of %d loop runs done, %d to go" \
        $what $done $planned [expr {$planned - $done}]]
}

# Bisection steps until a gap halves below the tolerance, as
# sakit::integrator::bisect takes them
proc sakit::system::halvings {gap tolerance} {
    set steps 0
    while {$gap > $tolerance} {
        set gap [expr {$gap / 2.0}]
        incr steps
    }
    return $steps
}

# Loop runs of a system run: three sweeps, then the pooled seeds of the
# ideal loop and of each search step, where every search also tries both
# of its ends first
proc sakit::system::runs {order points osr} {
    set seeds [llength [sakit::requirements::seeds $points $osr]]
    lassign $::sakit::requirements::gain_range_db least most
    set gain [expr {2 + [sakit::system::halvings [expr {$most - $least}] $::sakit::requirements::gain_tolerance_db]}]
    lassign $::sakit::requirements::tau_range_s least most
    set loop [expr {2 + [sakit::system::halvings [expr {log($most / $least)}] \
        [expr {log(1.0 + $::sakit::requirements::tau_tolerance)}]]}]
    expr {3 * [llength [sakit::system::levels]] + $seeds * (1 + $order * ($gain + $loop))}
}

# Every loop sample of a run, warm-up included, with the two runs of the scaling
proc sakit::system::samples {order points osr} {
    variable warmup
    expr {([sakit::system::runs $order $points $osr] + 2) * ($points + $warmup)}
}

proc sakit::system::run {settings} {
    variable thesis
    variable sample_limit
    variable done
    variable planned
    sakit::system::settings $settings
    set specpath [dict get $settings spec]
    set spec [sakit::spec::read $specpath]
    set circuitpath [dict get $settings circuit]
    set circuit [sakit::circuit::read $circuitpath [dict get $spec order]]
    sakit::circuit::window $spec $circuit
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
    set samples [sakit::system::samples $order $points $osr]
    if {$samples > $sample_limit} {
        sakit::fail "points = $points: the run would take $samples loop samples, more than the limit of $sample_limit (see sakit help)"
    }

    # outputs are checked before the first run
    set out [dict get $settings out]
    set files [list $name.tcl $name.txt ${name}_sqnr.tsv]
    set targets {}
    foreach file $files {
        lappend targets out [file join $out system $file]
    }
    sakit::output::distinct [list spec $specpath circuit $circuitpath] $targets
    set scratch [sakit::output::start $out system-$name {system}]
    set done 0
    set planned [sakit::system::runs $order $points $osr]

    set own [sakit::system::sweep $spec $coefficients $osr $points $seed]
    set prototype [sakit::system::sweep $spec $coefficients [dict get $thesis osr] $points $seed]

    # Scaling and unit counts at the level of peak SQNR
    set level [dict get $own peak_level_dbfs]
    set scaling [sakit::scaling::run $spec $coefficients $level $points $seed]
    set quantized [sakit::scaling::quantize $spec $circuit [dict get $scaling coefficients]]
    set exact [dict get $quantized coefficients]
    set again [sakit::system::sweep $spec $exact $osr $points $seed "sweep with quantized coefficients"]
    dict set quantized sweep $again
    dict set quantized loss_db [format %.2f [expr {[dict get $own peak_db] - [dict get $again peak_db]}]]

    # Capacitors, configurations and requirements
    set sized [sakit::ktc::size $spec $circuit [dict get $quantized counts] $exact]
    set capacitors [dict get $sized capacitors]
    set table [dict get $sized table]
    set context [dict create spec $spec coefficients $exact order $order osr $osr \
        level [dict get $again peak_level_dbfs] points $points allowed_db [dict get $spec sqnr_loss_db] \
        seeds [sakit::requirements::seeds $points $osr]]
    dict set context ideal_db [sakit::requirements::pooled $context {}]
    set requirements [sakit::requirements::all $context $circuit $capacitors $table]
    set search [dict create seeds [dict get $context seeds] points $points \
        level_dbfs [dict get $context level] ideal_db [dict get $context ideal_db] \
        allowed_loss_db [dict get $spec sqnr_loss_db] steps $::sakit::integrator::steps]

    set result [dict create \
        spec $spec \
        circuit $circuit \
        bound [dict create sqnr_db [format %.2f $bound] least_bits_for_thermal_target $least] \
        coefficients $coefficients \
        ntf_error $error \
        sweep $own \
        prototype $prototype \
        thesis $thesis \
        scaling $scaling \
        quantized $quantized \
        units [dict get $sized units] \
        ktc [dict get $sized noise] \
        capacitors $capacitors \
        table $table \
        search $search \
        requirements $requirements \
        c1_sweep [sakit::requirements::c1_sweep $spec $circuit $capacitors]]
    set report [sakit::system::report $name $specpath $result]

    # write into a scratch folder and move, so a failure leaves build/ as it was
    sakit::system::write [file join $scratch $name.tcl] \
        "# Written by sakit system from $specpath and $circuitpath; rerun it rather than edit\n[sakit::system::pretty $result]"
    sakit::system::write [file join $scratch $name.txt] $report
    sakit::system::write [file join $scratch ${name}_sqnr.tsv] [sakit::system::table $own $prototype $again]
    set moves {}
    foreach file $files {
        lappend moves [file join $scratch $file] [file join $out system $file]
    }
    sakit::output::place $moves
    sakit::output::finish $scratch
    set planned 0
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
    set outputs {}
    foreach key {codes spectrum} {
        if {[dict get $settings $key] ne ""} {
            sakit::output::target $key [dict get $settings $key]
            lappend outputs $key [dict get $settings $key]
        }
    }
    sakit::output::distinct [list spec [dict get $settings spec]] $outputs
    lassign [sakit::system::coefficients $spec] coefficients
    set run [sakit::system::simulate $spec $coefficients $osr $level $points $seed]

    set sqnr [format %.4f [dict get $run sqnr_db]]
    set heading "# sakit loop: order [dict get $spec order], bits [dict get $spec bits],\
        osr $osr, level $level dBFS, points $points, seed $seed, tone bin [dict get $run tone]"
    set files {}
    if {[dict get $settings codes] ne ""} {
        lappend files codes [dict get $settings codes] \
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
        lappend files spectrum [dict get $settings spectrum] "[join $lines \n]\n"
    }
    sakit::output::write $files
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

# One key a line, nested dicts indented to the depth that each section
# needs, and lists of rows one row a line, so results diff cleanly
namespace eval sakit::system {
    variable depths {
        spec 1 circuit 1 bound 1 coefficients 1 sweep 1 prototype 1 thesis 1 scaling 1
        quantized 1 units 1 ktc 1 capacitors 2 table 2 search 1 requirements 2 c1_sweep 1
    }
}

proc sakit::system::pretty {result} {
    variable depths
    set lines {}
    dict for {key value} $result {
        set depth [expr {[dict exists $depths $key] ? [dict get $depths $key] : 0}]
        sakit::system::emit lines $key $value $depth ""
    }
    return "[join $lines \n]\n"
}

proc sakit::system::emit {linesname key value depth indent} {
    upvar 1 $linesname lines
    if {$key eq "rows"} {
        lappend lines "$indent$key \{"
        foreach item $value {
            lappend lines "$indent    [list $item]"
        }
        lappend lines "$indent\}"
    } elseif {$depth > 0} {
        lappend lines "$indent$key \{"
        dict for {inner item} $value {
            sakit::system::emit lines $inner $item [expr {$depth - 1}] "$indent    "
        }
        lappend lines "$indent\}"
    } else {
        lappend lines "$indent[list $key $value]"
    }
}

proc sakit::system::table {own prototype quantized} {
    set lines [list "# level_dbfs\tsqnr_osr[dict get $own osr]_db\tsqnr_osr[dict get $prototype osr]_db\tquantized_osr[dict get $quantized osr]_db"]
    foreach level [dict get $own levels] a [dict get $own sqnr_db] b [dict get $prototype sqnr_db] c [dict get $quantized sqnr_db] {
        lappend lines "$level\t$a\t$b\t$c"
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
    append text "\n[sakit::system::report_design $result]"
    return $text
}

proc sakit::system::listed {values} {
    join [lmap value $values {format %.4g $value}] {, }
}

proc sakit::system::report_design {result} {
    set spec [dict get $result spec]
    set scaling [dict get $result scaling]
    set quantized [dict get $result quantized]
    set counts [dict get $quantized counts]
    set units [dict get $result units]
    set noise [dict get $result ktc]
    set order [dict get $spec order]

    set text [format "Dynamic-range scaling at %s dBFS (3-sigma swing: six standard deviations, peak to peak)\n" \
        [dict get $scaling level_dbfs]]
    append text [format "  %-6s %12s %8s %8s %8s %-6s %12s\n" integrator unscaled swing step factor bound scaled]
    for {set k 0} {$k < $order} {incr k} {
        append text [format "  %-10s %8.3f Vpp %8.3f %8s %8.4f %-6s %8.3f Vpp\n" int[expr {$k + 1}] \
            [lindex [dict get $scaling unscaled_swing_vpp] $k] [lindex [dict get $scaling swing_factors] $k] \
            [expr {$k == 0 ? [format %.4f [dict get $scaling step_factor]] : "-"}] \
            [lindex [dict get $scaling factors] $k] [lindex [dict get $scaling bounds] $k] \
            [lindex [dict get $scaling swing_vpp] $k]]
    }
    append text [format "  targets: %g Vpp of swing, and int1's full-scale step c1 x %g V held to %g Vpp\n" \
        [dict get $scaling swing_target_vpp] [dict get $spec full_scale_v] [dict get $scaling step_limit_vpp]]
    append text "  the scaled loop gives [expr {[dict get $scaling same_codes] ? {the same} : {different}}] codes as the unscaled one\n"
    foreach key {a b c} {
        append text "  scaled $key = [sakit::system::listed [dict get $scaling coefficients $key]]\n"
    }

    append text "\nUnit capacitors (an exact half rounds to the smaller coefficient)\n"
    dict for {bank unit} $units {
        append text [format "  %-6s %5.2f um square, %6.2f fF: " $bank [dict get $unit side_um] [expr {[dict get $unit farads] * 1e15}]]
        set own [dict get $counts $bank]
        if {$bank eq "adder"} {
            set parts {}
            dict for {key value} $own {
                if {$key ne "feedback"} {
                    lappend parts "$key $value"
                }
            }
            append text "[join $parts {, }] over [dict get $own feedback]\n"
        } elseif {$bank eq "int1"} {
            append text "Cs [dict get $own cs], DAC [dict get $own dac] x 1, Ci [dict get $own ci], g [dict get $own g]\n"
        } else {
            append text "Cs [dict get $own cs], Ci [dict get $own ci], b [dict get $own b]\n"
        }
    }
    foreach key {a b c} {
        append text "  quantized $key = [sakit::system::listed [dict get $quantized coefficients $key]]\n"
    }
    append text [format "  peak SQNR at OSR %d: %.1f dB quantized against %.1f dB, a loss of %.2f dB\n" \
        [dict get $spec osr] [dict get $quantized sweep peak_db] [dict get $result sweep peak_db] [dict get $quantized loss_db]]

    set own [dict get $result capacitors int1]
    append text [format "\nkT/C of int1 at %g C, input-referred in band, signal %.4g V^2 at %g dBFS\n" \
        [dict get $spec thermal_temp_c] [dict get $noise signal_v2] [dict get $spec thermal_level_dbfs]]
    append text [format "  Cs %.4g pF, DAC unit %.4g fF (%d units), Ci %.4g pF\n" \
        [expr {[dict get $own cs farads] * 1e12}] [expr {[dict get $units int1 farads] * 1e15}] \
        [dict get $counts int1 dac] [expr {[dict get $own ci farads] * 1e12}]]
    foreach {key label} {sampling_v2 "input sampling switches" dac_v2 "DAC switches" ota_v2 "OTA in phase 2" total_v2 total} {
        set value [dict get $noise $key]
        append text [format "  %-24s %.4g V^2 (%.2f dB)\n" $label $value [expr {10.0 * log10([dict get $noise signal_v2] / $value)}]]
    }
    append text [format "  OTA term at beta %.4f and C_L %.4g pF of phase 2 (gamma and alpha are estimates)\n" \
        [dict get $noise beta] [expr {[dict get $noise cl_f] * 1e12}]]
    append text [format "  SNR %.2f dB against the target of %g dB\n" [dict get $noise snr_db] [dict get $noise target_db]]
    if {[dict exists $noise next_v2]} {
        append text [format "  int2's sampling branch, referred: %.3g V^2 (%.1f%% of the switch noise)\n" \
            [dict get $noise next_v2] [expr {100.0 * [dict get $noise next_v2] / ([dict get $noise sampling_v2] + [dict get $noise dac_v2])}]]
    }

    dict for {name table} [dict get $result table] {
        append text "\nConfigurations of $name (beta = Cf / (Cf + Cin), C_L = Cout + Cf (1 - beta))\n"
        append text [format "  %-8s %-9s %6s %8s %10s %13s\n" configuration role corner beta "C_L pF" "C_L/beta pF"]
        foreach row [dict get $table rows] {
            append text [format "  %-13s %-9s %6.1f %8.4f %10.4f %13.4f\n" [dict get $row configuration] \
                [dict get $row role] [dict get $row corner] [dict get $row beta] \
                [expr {[dict get $row cl_f] * 1e12}] [expr {[dict get $row cl_over_beta_f] * 1e12}]]
        }
        set least [dict get $table cl_min]
        set most [dict get $table cl_over_beta_max]
        append text [format "  C_L,min %.4g pF in %s at %s, beta %.4f\n" [expr {[dict get $least cl_f] * 1e12}] \
            [dict get $least configuration] [dict get $least corner] [dict get $least beta]]
        append text [format "  largest C_L/beta %.4g pF in %s at %s, beta %.4f, C_L %.4g pF\n" \
            [expr {[dict get $most cl_over_beta_f] * 1e12}] [dict get $most configuration] [dict get $most corner] \
            [dict get $most beta] [expr {[dict get $most cl_f] * 1e12}]]
        set capacitors {}
        set estimates {}
        dict for {capacitor entry} [dict get $result capacitors $name] {
            lappend capacitors [format "%s %.4g fF" $capacitor [expr {[dict get $entry farads] * 1e15}]]
            if {[dict get $entry estimate]} {
                lappend estimates $capacitor
            }
        }
        append text "  capacitors: [join $capacitors {, }]\n"
        append text "  estimates until sizing: [join $estimates {, }]\n"
    }

    set search [dict get $result search]
    append text [format "\nRequirements (searches pool seeds %s to %s at %s dBFS, %g dB of SQNR allowed, ideal %.2f dB)\n" \
        [lindex [dict get $search seeds] 0] [lindex [dict get $search seeds] end] [dict get $search level_dbfs] \
        [dict get $search allowed_loss_db] [dict get $search ideal_db]]
    dict for {name entry} [dict get $result requirements] {
        set gain [dict get $entry gain]
        set loop [dict get $entry loop]
        append text [format "  %s gain: %.1f dB (eq. 3.21, %d steps), beside the specification's %g dB\n" $name \
            [dict get $gain db] [dict get $gain steps] [dict get $entry spec_gain_db]]
        append text [format "  %s loop settling: tau %.4g ns, gm %.4g mS (eq. 3.19 over %g ns, %d steps)\n" $name \
            [expr {[dict get $loop tau_s] * 1e9}] [expr {[dict get $loop gm_s] * 1e3}] \
            [expr {[dict get $loop window_s] * 1e9}] [dict get $loop steps]]
        if {[dict exists $entry row]} {
            set row [dict get $entry row]
            append text [format "  %s settling row: step %.4g V to %g within %g ns with a switch tau of %.3g ns: tau %.4g ns, gm %.4g mS (%d steps)\n" \
                $name [dict get $row step_v] [dict get $row error] [expr {[dict get $row window_s] * 1e9}] \
                [expr {[dict get $row switch_tau_s] * 1e9}] [expr {[dict get $row tau_s] * 1e9}] \
                [expr {[dict get $row gm_s] * 1e3}] [dict get $row steps]]
        }
        append text [format "  %s governed by the %s: gm %.4g mS through C_L/beta %.4g pF, slew %.4g V/us, tail %.4g mA at gm/ID %g\n" \
            $name [expr {[dict get $entry governs] eq "row" ? "settling row" : "loop"}] [expr {[dict get $entry gm_s] * 1e3}] \
            [expr {[dict get $entry cl_over_beta_f] * 1e12}] [expr {[dict get $entry slew_v_per_s] * 1e-6}] \
            [expr {[dict get $entry tail_a] * 1e3}] [dict get $entry gm_id]]
    }

    set sweep [dict get $result c1_sweep]
    append text [format "\nSettling of the full-scale step against c1, at the budget's gm %.4g mS (tail %.4g mA)\n" \
        [expr {[dict get $sweep gm_s] * 1e3}] [expr {[dict get $sweep tail_a] * 1e3}]]
    append text [format "  %4s %8s %8s %13s %8s %10s\n" c1 "Ci pF" beta "C_L/beta pF" "step V" "settle ns"]
    foreach row [dict get $sweep rows] {
        append text [format "  %4.1f %8.4f %8.4f %13.4f %8.3f %10.3f\n" [dict get $row c1] [expr {[dict get $row ci_f] * 1e12}] \
            [dict get $row beta] [expr {[dict get $row cl_over_beta_f] * 1e12}] [dict get $row step_v] \
            [expr {[dict get $row t_settle_s] * 1e9}]]
    }
    return $text
}
