namespace eval sakit::scaling {
    # A count this close to a half is taken as exactly half
    variable half_tolerance 1e-9
}

# 3-sigma swing of each integrator, peak to peak: six standard deviations
# of its output about the mean, over the record after the warm-up
proc sakit::scaling::swings {traces warmup} {
    set swings {}
    foreach trace $traces {
        set values [lrange $trace $warmup end]
        set count [llength $values]
        if {$count < 2} {
            sakit::fail "record = $count samples: too short for a swing"
        }
        set sum 0.0
        foreach value $values {
            set sum [expr {$sum + $value}]
        }
        set mean [expr {$sum / $count}]
        set squares 0.0
        foreach value $values {
            set squares [expr {$squares + ($value - $mean) ** 2}]
        }
        lappend swings [expr {6.0 * sqrt($squares / $count)}]
    }
    return $swings
}

# Scaling integrator k by factor k multiplies its inputs (b_k, c_k and the
# g that feeds it) and divides its outputs (a_k, c_(k+1) and the g it
# drives), so the NTF and STF stay as they were (thesis section 3.6).
proc sakit::scaling::apply {coefficients factors} {
    set a [dict get $coefficients a]
    set b [dict get $coefficients b]
    set c [dict get $coefficients c]
    set g [dict get $coefficients g]
    set order [llength $a]
    if {[llength $factors] != $order} {
        sakit::fail "scale factors = $factors: one factor per integrator is needed for $order"
    }
    foreach factor $factors {
        if {![string is double -strict $factor] || $factor <= 0} {
            sakit::fail "scale factors = $factors: each must be a positive number"
        }
    }
    for {set k 0} {$k < $order} {incr k} {
        set factor [lindex $factors $k]
        lset a $k [expr {[lindex $a $k] / $factor}]
        lset b $k [expr {[lindex $b $k] * $factor}]
        lset c $k [expr {[lindex $c $k] * $factor}]
        if {$k + 1 < $order} {
            lset c [expr {$k + 1}] [expr {[lindex $c $k+1] / $factor}]
        }
    }
    for {set j 0} {$j < [llength $g]} {incr j} {
        set fed [lindex $factors [expr {2 * $j}]]
        set driving [lindex $factors [expr {2 * $j + 1}]]
        lset g $j [expr {[lindex $g $j] * $fed / $driving}]
    }
    return [dict create a $a b $b c $c g $g]
}

# Each integrator is scaled to the swing target. The first one is also held
# to its full-scale feedback step, c1 times the full scale, and takes the
# smaller of the two factors.
proc sakit::scaling::factors {spec coefficients swings} {
    set target [dict get $spec scale_swing_vpp]
    set factors {}
    set bounds {}
    set swing_factors {}
    foreach swing $swings {
        if {!($swing > 0)} {
            sakit::fail "swing = $swing: an integrator does not move, so it cannot be scaled"
        }
        lappend swing_factors [expr {$target / $swing}]
    }
    set c1 [lindex [dict get $coefficients c] 0]
    set step_factor [expr {[dict get $spec scale_step_vpp] / ($c1 * [dict get $spec full_scale_v])}]
    set k 0
    foreach factor $swing_factors {
        if {$k == 0 && $step_factor < $factor} {
            lappend factors $step_factor
            lappend bounds step
        } else {
            lappend factors $factor
            lappend bounds swing
        }
        incr k
    }
    return [dict create factors $factors bounds $bounds swing_factors $swing_factors step_factor $step_factor]
}

# Whole count nearest to a ratio. An exact half goes to the count that
# gives the smaller coefficient, so a coefficient that sits on a bound (as
# c1 on the step bound) stays inside it after rounding: the denominator
# rounds up and a numerator rounds down.
proc sakit::scaling::count {value role} {
    variable half_tolerance
    if {![string is double -strict $value] || $value < 0 || $value != $value} {
        sakit::fail "count = $value: not a ratio that units can make"
    }
    set floor [expr {floor($value)}]
    set fraction [expr {$value - $floor}]
    if {abs($fraction - 0.5) <= $half_tolerance * max(1.0, $value)} {
        switch -- $role {
            denominator {return [expr {int($floor) + 1}]}
            numerator {return [expr {int($floor)}]}
            default {error "count role $role"}
        }
    }
    return [expr {int(round($value))}]
}

proc sakit::scaling::within {name count least greatest what} {
    if {$count < $least || $count > $greatest} {
        sakit::fail "$name needs $count $what units, and the array allows $least to $greatest"
    }
}

# Unit counts of every coefficient. int1's sampling capacitor equals its
# DAC, one unit per level step (thesis section 3.9.1), so Ci carries c1.
# Later integrators keep a fixed Ci and the adder a fixed feedback count,
# as the thesis's banks do. Each coefficient is quantized after the ones
# it multiplies along its path, with its target set so that the path's
# product keeps its value. For a resonator that means c before g (thesis
# eq. 3.6).
proc sakit::scaling::quantize {spec circuit coefficients} {
    set a [dict get $coefficients a]
    set b [dict get $coefficients b]
    set c [dict get $coefficients c]
    set g [dict get $coefficients g]
    set order [llength $a]
    set dac [expr {(1 << [dict get $spec bits]) - 1}]

    # int1: Ci from c1, then b1 and g1 on that Ci
    set c1 [lindex $c 0]
    set ci1 [sakit::scaling::count [expr {$dac / $c1}] denominator]
    sakit::scaling::within "c1 = [format %.6g $c1]:" $ci1 1 [dict get $circuit int1 ci_max] Ci
    set cs1 [sakit::scaling::count [expr {[lindex $b 0] * $ci1}] numerator]
    sakit::scaling::within "b1 = [format %.6g [lindex $b 0]]:" $cs1 0 [dict get $circuit int1 ci_max] Cs
    set counts [dict create int1 [dict create cs $cs1 dac $dac ci $ci1 g 0]]
    set quantized [dict create a $a b $b c $c g $g]
    dict set quantized c [lreplace [dict get $quantized c] 0 0 [expr {double($dac) / $ci1}]]
    dict set quantized b [lreplace [dict get $quantized b] 0 0 [expr {double($cs1) / $ci1}]]

    # Later integrators: a fixed Ci, c_k and b_k on it
    for {set k 1} {$k < $order} {incr k} {
        set name int[expr {$k + 1}]
        set ci [dict get $circuit $name ci_units]
        set most [dict get $circuit $name cs_max]
        set path [expr {[lindex $c $k] * [lindex $c $k-1]}]
        set target [expr {$path / [lindex [dict get $quantized c] $k-1]}]
        set cs [sakit::scaling::count [expr {$target * $ci}] numerator]
        sakit::scaling::within "c[expr {$k + 1}] = [format %.6g $target]:" $cs 1 $most Cs
        set bs [sakit::scaling::count [expr {[lindex $b $k] * $ci}] numerator]
        sakit::scaling::within "b[expr {$k + 1}] = [format %.6g [lindex $b $k]]:" $bs 0 $most Cs
        dict set counts $name [dict create cs $cs ci $ci b $bs]
        dict set quantized c [lreplace [dict get $quantized c] $k $k [expr {double($cs) / $ci}]]
        dict set quantized b [lreplace [dict get $quantized b] $k $k [expr {double($bs) / $ci}]]
    }

    # Resonators after their c: g_j keeps the product c_(2j) g_j
    for {set j 0} {$j < [llength $g]} {incr j} {
        set partner [expr {2 * $j + 1}]
        set target [expr {[lindex $c $partner] * [lindex $g $j] / [lindex [dict get $quantized c] $partner]}]
        set fed int[expr {2 * $j + 1}]
        set denominator [dict get $counts $fed ci]
        set units [sakit::scaling::count [expr {$target * $denominator}] numerator]
        sakit::scaling::within "g[expr {$j + 1}] = [format %.6g $target]:" $units 0 $denominator Cg
        dict set counts $fed g $units
        dict set quantized g [lreplace [dict get $quantized g] $j $j [expr {double($units) / $denominator}]]
    }

    # Adder: a_k keeps the product along c_1 ... c_k, and b_(N+1) is direct
    set feedback [dict get $circuit adder feedback_units]
    set most [dict get $circuit adder max_units]
    set adder [dict create feedback $feedback]
    set exact 1.0
    set made 1.0
    for {set k 0} {$k < $order} {incr k} {
        set exact [expr {$exact * [lindex $c $k]}]
        set made [expr {$made * [lindex [dict get $quantized c] $k]}]
        set target [expr {[lindex $a $k] * $exact / $made}]
        set units [sakit::scaling::count [expr {$target * $feedback}] numerator]
        sakit::scaling::within "a[expr {$k + 1}] = [format %.6g $target]:" $units 1 $most feedforward
        dict set adder a[expr {$k + 1}] $units
        dict set quantized a [lreplace [dict get $quantized a] $k $k [expr {double($units) / $feedback}]]
    }
    set direct [sakit::scaling::count [expr {[lindex $b $order] * $feedback}] numerator]
    sakit::scaling::within "b[expr {$order + 1}] = [format %.6g [lindex $b $order]]:" $direct 0 $most feedforward
    dict set adder b[expr {$order + 1}] $direct
    dict set quantized b [lreplace [dict get $quantized b] $order $order [expr {double($direct) / $feedback}]]
    dict set counts adder $adder
    return [dict create counts $counts coefficients $quantized]
}

# Swings of the unscaled loop at a level, the factors they give, and the
# scaled loop run again on the same input with its start states scaled, so
# its codes can be held against the unscaled ones
proc sakit::scaling::run {spec coefficients level points seed} {
    set warmup $::sakit::system::warmup
    set stimulus [sakit::system::stimulus $spec [dict get $spec osr] $level $points $seed]
    set inputs [dict get $stimulus inputs]
    set quantizer [dict get $stimulus quantizer]
    set unscaled [sakit::loop::run $coefficients $inputs $quantizer {} [dict get $stimulus states]]
    set swings [sakit::scaling::swings [dict get $unscaled x] $warmup]
    set chosen [sakit::scaling::factors $spec $coefficients $swings]
    set factors [dict get $chosen factors]
    set scaled [sakit::scaling::apply $coefficients $factors]

    set states {}
    foreach state [dict get $stimulus states] factor $factors {
        lappend states [expr {$state * $factor}]
    }
    set rerun [sakit::loop::run $scaled $inputs $quantizer {} $states]
    return [dict create level_dbfs $level points $points seed $seed \
        swing_target_vpp [dict get $spec scale_swing_vpp] step_limit_vpp [dict get $spec scale_step_vpp] \
        unscaled_swing_vpp $swings swing_factors [dict get $chosen swing_factors] \
        step_factor [dict get $chosen step_factor] factors $factors bounds [dict get $chosen bounds] \
        swing_vpp [sakit::scaling::swings [dict get $rerun x] $warmup] coefficients $scaled \
        same_codes [expr {[dict get $unscaled code] eq [dict get $rerun code]}]]
}
