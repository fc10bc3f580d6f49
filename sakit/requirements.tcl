namespace eval sakit::requirements {
    # Searches pool records until they hold this many in-band bins, because
    # one 16384-point record's SQNR moves by about half a dB from seed to
    # seed and the loss allowed is 1 dB. Shorter records take more seeds.
    variable bins 1024
    variable gain_range_db {0.0 160.0}
    variable gain_tolerance_db 0.1
    variable tau_range_s {1e-12 1e-6}
    variable tau_tolerance 0.01
}

# Seeds 1 to N, enough for the pooled bins
proc sakit::requirements::seeds {points osr} {
    variable bins
    set band [sakit::spectrum::band $points $osr]
    set count [expr {($bins + $band - 1) / $band}]
    set seeds {}
    for {set seed 1} {$seed <= $count} {incr seed} {
        lappend seeds $seed
    }
    return $seeds
}

# Signal and noise powers summed over the context's seeds, with one
# integrator's update replaced, as an SQNR
proc sakit::requirements::pooled {context updates} {
    set signal 0.0
    set noise 0.0
    foreach seed [dict get $context seeds] {
        lassign [sakit::system::parts [dict get $context spec] [dict get $context coefficients] \
            [dict get $context osr] [dict get $context level] [dict get $context points] $seed $updates] s n
        set signal [expr {$signal + $s}]
        set noise [expr {$noise + $n}]
    }
    sakit::system::progress "search step pooled over [llength [dict get $context seeds]] seeds"
    expr {10.0 * log10($signal / $noise)}
}

proc sakit::requirements::updates {order index update} {
    set updates [lrepeat $order sakit::loop::ideal]
    lset updates $index $update
    return $updates
}

proc sakit::requirements::loss {context updates} {
    expr {[dict get $context ideal_db] - [sakit::requirements::pooled $context $updates]}
}

# Sum of an integrator's input coefficients, the S of the leak
proc sakit::requirements::inputs {coefficients index} {
    set total [expr {abs([lindex [dict get $coefficients b] $index]) + abs([lindex [dict get $coefficients c] $index])}]
    if {$index % 2 == 0 && $index / 2 < [llength [dict get $coefficients g]]} {
        set total [expr {$total + abs([lindex [dict get $coefficients g] [expr {$index / 2}]])}]
    }
    return $total
}

proc sakit::requirements::gain_passes {context index gain_db} {
    set gain [expr {pow(10.0, $gain_db / 20.0)}]
    lassign [sakit::integrator::leak $gain [sakit::requirements::inputs [dict get $context coefficients] $index]] alpha gamma
    set updates [sakit::requirements::updates [dict get $context order] $index \
        [list sakit::integrator::leaky $alpha $gamma]]
    expr {[sakit::requirements::loss $context $updates] <= [dict get $context allowed_db]}
}

proc sakit::requirements::loop_passes {context index beta gmid window tau} {
    set slew [sakit::integrator::slew $tau $beta $gmid]
    set updates [sakit::requirements::updates [dict get $context order] $index \
        [list sakit::integrator::settling $slew $tau $window]]
    expr {[sakit::requirements::loss $context $updates] <= [dict get $context allowed_db]}
}

# Lowest OTA gain at which the loop loses no more than the allowed SQNR
# with the leak of eq. 3.21 on one integrator
proc sakit::requirements::gain {context index} {
    variable gain_range_db
    variable gain_tolerance_db
    lassign $gain_range_db least most
    lassign [sakit::integrator::bisect "gain of int[expr {$index + 1}]" \
        [list sakit::requirements::gain_passes $context $index] $least $most $gain_tolerance_db] gain_db steps
    return [dict create db $gain_db steps $steps]
}

# Largest tau at which the loop loses no more than the allowed SQNR with
# eq. 3.19 on one integrator over the settling window
proc sakit::requirements::loop {context index beta gmid window} {
    variable tau_range_s
    variable tau_tolerance
    lassign $tau_range_s least most
    lassign [sakit::integrator::bisect "loop settling of int[expr {$index + 1}]" \
        [list sakit::requirements::loop_passes $context $index $beta $gmid $window] \
        $most $least [expr {log(1.0 + $tau_tolerance)}] 1] tau steps
    return [dict create tau_s $tau slew_v_per_s [sakit::integrator::slew $tau $beta $gmid] \
        window_s $window steps $steps]
}

proc sakit::requirements::row_passes {step beta gmid error switch window tau} {
    expr {[sakit::integrator::settle_time $step [sakit::integrator::slew $tau $beta $gmid] $tau $error $switch] <= $window}
}

# Largest tau at which the row's own step settles within the window. Too
# small a tau leaves the switch pole slowest, so the search first steps up
# from the switch's time constant to a tau that settles in time.
proc sakit::requirements::row {step beta gmid error switch window} {
    set predicate [list sakit::requirements::row_passes $step $beta $gmid $error $switch $window]
    set passing [expr {1.05 * max($switch, 1e-15)}]
    set tries 0
    while {![{*}$predicate $passing]} {
        set passing [expr {$passing * 1.25}]
        if {$passing >= $window || [incr tries] > $::sakit::integrator::steps} {
            sakit::fail "search = settling row: no tau settles a step of [format %.4g $step] V within [format %.4g [expr {$window * 1e9}]] ns with a switch time constant of [format %.4g [expr {$switch * 1e9}]] ns"
        }
    }
    lassign [sakit::integrator::bisect "settling row" $predicate $window $passing 1e-6 1] tau steps
    set slew [sakit::integrator::slew $tau $beta $gmid]
    return [dict create step_v $step error $error window_s $window switch_tau_s $switch tau_s $tau \
        slew_v_per_s $slew t_settle_s [sakit::integrator::settle_time $step $slew $tau $error $switch] \
        steps [expr {$steps + $tries}]]
}

# Switch time constant of the DAC step at a corner: each unit's reference
# switch, and the summing-node switch that all of Cs and the DAC share
proc sakit::requirements::switch_tau {circuit capacitors corner} {
    set unit [expr {[dict get $capacitors dac farads] / [dict get $capacitors dac count] * $corner}]
    set shared [expr {([dict get $capacitors cs farads] + [dict get $capacitors dac farads]) * $corner}]
    expr {[dict get $circuit int1 reference_switch_ohm] * $unit + [dict get $circuit int1 summing_switch_ohm] * $shared}
}

# The record that needs the greater gm; the first wins a tie
proc sakit::requirements::stricter {records} {
    if {[dict size $records] == 0} {
        sakit::fail "requirements = (none): nothing to choose from"
    }
    set best ""
    dict for {name record} $records {
        if {$best eq "" || [dict get $record gm_s] > [dict get $records $best gm_s]} {
            set best $name
        }
    }
    return $best
}

# Gain, loop and row requirements of every integrator. gm comes from tau
# through the largest C_L/beta (eq. 3.20), and the stricter of the loop and
# the row governs.
proc sakit::requirements::all {context circuit capacitors table} {
    set spec [dict get $context spec]
    set window [expr {[dict get $spec settle_ns] * 1e-9}]
    set coefficients [dict get $context coefficients]
    set result {}
    for {set index 0} {$index < [dict get $context order]} {incr index} {
        set name int[expr {$index + 1}]
        set worst [dict get $table $name cl_over_beta_max]
        set beta [dict get $worst beta]
        set load [dict get $worst cl_f]
        set ratio [dict get $worst cl_over_beta_f]
        set gmid [dict get $circuit $name gm_id]
        set entry [dict create gm_id $gmid beta $beta cl_f $load cl_over_beta_f $ratio]

        # the row first, because it is quick and fails early
        set probe [expr {[lindex [dict get $coefficients c] 0] * [dict get $spec full_scale_v]}]
        set records {}
        if {$index == 0} {
            set switch [sakit::requirements::switch_tau $circuit [dict get $capacitors $name] [dict get $worst corner]]
            set row [sakit::requirements::row $probe $beta $gmid [dict get $spec settle_error] $switch $window]
            dict set row gm_s [expr {$ratio / [dict get $row tau_s]}]
            dict set entry row $row
            dict set records row $row
        }

        dict set entry gain [sakit::requirements::gain $context $index]

        set loop [sakit::requirements::loop $context $index $beta $gmid $window]
        dict set loop gm_s [expr {$ratio / [dict get $loop tau_s]}]
        dict set loop probe_step_v $probe
        dict set loop probe_settled_v [sakit::integrator::settled [dict get $loop slew_v_per_s] \
            [dict get $loop tau_s] $window $probe]
        dict set entry loop $loop
        dict set records loop $loop

        set governs [sakit::requirements::stricter $records]
        dict set entry governs $governs
        set governing [dict get $records $governs]
        set gm [dict get $governing gm_s]
        dict set entry tau_s [dict get $governing tau_s]
        dict set entry gm_s $gm
        dict set entry slew_v_per_s [dict get $governing slew_v_per_s]
        dict set entry tail_a [expr {2.0 * $gm / $gmid}]
        dict set entry spec_gain_db [dict get $spec dc_gain_db]
        dict set result $name $entry
    }
    return $result
}

# Settling of the full-scale step for c1 from 0.4 to 1.3 at the budget's
# gm and tail, with Ci = Cs / c1 and everything else as sized, so that the
# choice of c1 can be seen
proc sakit::requirements::c1_sweep {spec circuit capacitors} {
    set own [dict get $capacitors int1]
    set section [dict get $circuit int1]
    set gmid [dict get $section gm_id]
    set gm [expr {$gmid * [dict get $section tail_a] / 2.0}]
    set window [expr {[dict get $spec settle_ns] * 1e-9}]
    set sweep {}
    for {set tenth 4} {$tenth <= 13} {incr tenth} {
        set c1 [expr {$tenth / 10.0}]
        set list $own
        dict set list ci farads [expr {[dict get $own cs farads] / $c1}]
        dict unset list ci unit
        dict unset list ci count
        set rows [sakit::integrator::rows $list [dict get $section integrate]]
        set worst [sakit::integrator::pick $rows cl_over_beta_f greatest]
        set tau [expr {[dict get $worst cl_over_beta_f] / $gm}]
        set slew [sakit::integrator::slew $tau [dict get $worst beta] $gmid]
        set step [expr {$c1 * [dict get $spec full_scale_v]}]
        set switch [sakit::requirements::switch_tau $circuit $own [dict get $worst corner]]
        lappend sweep [dict create c1 $c1 ci_f [dict get $list ci farads] beta [dict get $worst beta] \
            cl_f [dict get $worst cl_f] cl_over_beta_f [dict get $worst cl_over_beta_f] step_v $step \
            t_settle_s [sakit::integrator::settle_time $step $slew $tau [dict get $spec settle_error] $switch]]
    }
    return [dict create gm_s $gm tail_a [dict get $section tail_a] window_s $window rows $sweep]
}
