namespace eval sakit::integrator {
    variable steps 40
}

# Capacitor lists

proc sakit::integrator::capacitor {farads kind node set phases {estimate 0} {unit ""} {count ""}} {
    set entry [dict create farads $farads kind $kind node $node set $set phases $phases estimate $estimate]
    if {$unit ne ""} {
        dict set entry unit $unit
        dict set entry count $count
    }
    return $entry
}

# Every capacitor that each integrator's OTA sees. A capacitor of no units
# is left out. units maps a unit name to {side_um farads}.
proc sakit::integrator::capacitors {spec circuit counts units} {
    set all $::sakit::circuit::configurations
    set order [dict get $spec order]
    set adder [dict get $counts adder]
    set connected [dict get $circuit adder connected]
    set result {}
    for {set k 1} {$k <= $order} {incr k} {
        set name int$k
        set section [dict get $circuit $name]
        set own [dict get $counts $name]
        set integrate [dict get $section integrate]
        set unit [dict get $units $name farads]
        set list {}

        dict set list ci [sakit::integrator::capacitor [expr {[dict get $own ci] * $unit}] mim feedback around $all 0 $name [dict get $own ci]]
        dict set list cs [sakit::integrator::capacitor [expr {[dict get $own cs] * $unit}] mim input around $integrate 0 $name [dict get $own cs]]
        if {$k == 1} {
            dict set list dac [sakit::integrator::capacitor [expr {[dict get $own dac] * $unit}] mim input around $integrate 0 $name [dict get $own dac]]
            if {[dict get $own g] > 0} {
                sakit::fail "g1 = [dict get $own g] units: resonator capacitors are not in the configuration table yet"
            }
        } else {
            if {[dict get $own b] > 0} {
                dict set list cb [sakit::integrator::capacitor [expr {[dict get $own b] * $unit}] mim input around $integrate 0 $name [dict get $own b]]
            }
        }
        dict set list ota_in [sakit::integrator::capacitor [dict get $section ota_in_f] fixed input ota $all 1]
        dict set list wiring_in [sakit::integrator::capacitor [dict get $section wiring_in_f] fixed input around $all 1]
        dict set list ota_out [sakit::integrator::capacitor [dict get $section ota_out_f] fixed output ota $all 1]
        dict set list comp [sakit::integrator::capacitor [dict get $section comp_f] mim output ota $all 1]
        dict set list wiring_ota [sakit::integrator::capacitor [dict get $section wiring_ota_f] fixed output ota $all 1]
        if {[dict get $section cmfb_units] > 0} {
            dict set list cmfb [sakit::integrator::capacitor [expr {[dict get $section cmfb_units] * $unit}] mim output around $all 0 $name [dict get $section cmfb_units]]
        }
        dict set list wiring_out [sakit::integrator::capacitor [dict get $section wiring_out_f] fixed output around $all 1]

        # The next integrator samples this output in the phase it does not
        # integrate in, and the adder samples it when the adder is connected
        if {$k < $order} {
            set next int[expr {$k + 1}]
            set sampling [sakit::circuit::other [dict get $circuit $next integrate]]
            set units_next [dict get $counts $next cs]
            dict set list cs_next [sakit::integrator::capacitor [expr {$units_next * [dict get $units $next farads]}] mim output outside $sampling 0 $next $units_next]
        }
        set feedforward [dict get $adder a$k]
        dict set list feedforward [sakit::integrator::capacitor [expr {$feedforward * [dict get $units adder farads]}] mim output outside $connected 0 adder $feedforward]
        dict set result $name $list
    }
    return $result
}

# Value of a capacitor at a capacitor corner: only cap_cmim follows it
proc sakit::integrator::value {entry corner} {
    if {[dict get $entry kind] eq "mim"} {
        return [expr {[dict get $entry farads] * $corner}]
    }
    return [dict get $entry farads]
}

# One row of the table: what is connected in a configuration at a corner,
# with beta = Cf / (Cf + Cin) and C_L = Cout + Cf (1 - beta)
proc sakit::integrator::row {capacitors configuration corner integrate} {
    set row [dict create configuration $configuration \
        role [sakit::circuit::role $configuration $integrate] corner $corner \
        feedback {} input {} ota {} around {} outside {}]
    set feedback 0.0
    set input 0.0
    set output 0.0
    dict for {name entry} $capacitors {
        if {$configuration ni [dict get $entry phases]} {
            continue
        }
        set value [sakit::integrator::value $entry $corner]
        switch -- [dict get $entry node] {
            feedback {
                dict lappend row feedback $name
                set feedback [expr {$feedback + $value}]
            }
            input {
                dict lappend row input $name
                set input [expr {$input + $value}]
            }
            output {
                dict lappend row [dict get $entry set] $name
                set output [expr {$output + $value}]
            }
        }
    }
    if {!($feedback > 0)} {
        sakit::fail "configuration = $configuration: no feedback capacitor is connected"
    }
    set beta [expr {$feedback / ($feedback + $input)}]
    set load [expr {$output + $feedback * (1.0 - $beta)}]
    dict set row beta $beta
    dict set row cl_f $load
    dict set row cl_over_beta_f [expr {$load / $beta}]
    return $row
}

proc sakit::integrator::rows {capacitors integrate} {
    set rows {}
    foreach configuration $::sakit::circuit::configurations {
        foreach corner [sakit::kit::mim_corners] {
            lappend rows [sakit::integrator::row $capacitors $configuration $corner $integrate]
        }
    }
    return $rows
}

# The row with the least or greatest value of a key; the first wins a tie
proc sakit::integrator::pick {rows key sense} {
    if {[llength $rows] == 0} {
        sakit::fail "table = (empty): no row to pick the $sense $key from"
    }
    set best [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        set value [dict get $row $key]
        set held [dict get $best $key]
        if {($sense eq "least" && $value < $held) || ($sense eq "greatest" && $value > $held)} {
            set best $row
        }
    }
    return [dict filter $best key configuration corner beta cl_f cl_over_beta_f]
}

proc sakit::integrator::table {capacitors circuit} {
    set table {}
    dict for {name list} $capacitors {
        set rows [sakit::integrator::rows $list [dict get $circuit $name integrate]]
        dict set table $name [dict create rows $rows \
            cl_min [sakit::integrator::pick $rows cl_f least] \
            cl_over_beta_max [sakit::integrator::pick $rows cl_over_beta_f greatest]]
    }
    return $table
}

# Integrator updates for the loop (thesis section 3.10)

# Finite gain, eq. 3.21 by charge conservation: the state leaks by
# (1 + 1/A) / (1 + (1 + S)/A) and the step shrinks by 1 / (1 + (1 + S)/A),
# where S is the sum of the input capacitors over Ci. The delaying and
# non-delaying forms share this denominator; our copy of the thesis gives
# the non-delaying one a minus sign, which would put its pole outside the
# unit circle.
proc sakit::integrator::leak {gain inputs} {
    set denominator [expr {1.0 + (1.0 + $inputs) / $gain}]
    return [list [expr {(1.0 + 1.0 / $gain) / $denominator}] [expr {1.0 / $denominator}]]
}

proc sakit::integrator::leaky {alpha gamma state step} {
    expr {$alpha * $state + $gamma * $step}
}

# Eq. 3.19: slewing at SR until the remaining step is SR tau, then a single
# pole. A step whose slewing outlasts the phase only slews, which the
# thesis leaves out.
proc sakit::integrator::settled {slew tau time step} {
    set size [expr {abs($step)}]
    set sign [expr {$step < 0 ? -1.0 : 1.0}]
    set slewing [expr {$size / $slew - $tau}]
    if {$slewing <= 0} {
        return [expr {$step * (1.0 - exp(-$time / $tau))}]
    }
    if {$slewing >= $time} {
        return [expr {$sign * $slew * $time}]
    }
    set slewed [expr {$sign * $slew * $slewing}]
    return [expr {$slewed + ($step - $slewed) * (1.0 - exp(-($time - $slewing) / $tau))}]
}

proc sakit::integrator::settling {slew tau time state step} {
    expr {$state + [sakit::integrator::settled $slew $tau $time $step]}
}

# Time for a step to stay within error of its size, by eq. 3.19, plus the
# delay that a switch pole tau_switch in cascade adds to the tail,
# tau ln(tau / (tau - tau_switch)).
proc sakit::integrator::settle_time {step slew tau error switch} {
    if {!($tau > $switch)} {
        return Inf
    }
    set size [expr {abs($step)}]
    set slewing [expr {$size / $slew - $tau}]
    if {$slewing > 0} {
        set time [expr {$slewing + $tau * log($slew * $tau / ($error * $size))}]
    } else {
        set time [expr {$tau * log(1.0 / $error)}]
    }
    return [expr {$time + $tau * log($tau / ($tau - $switch))}]
}

# Slew rate that goes with tau: the tail is 2 gm / (gm/ID) and slews C_L,
# and gm = (C_L / beta) / tau, so SR = 2 / (beta tau gm/ID)
proc sakit::integrator::slew {tau beta gmid} {
    expr {2.0 / ($beta * $tau * $gmid)}
}

# Searches

# Bisection for the edge between failing and passing values of a predicate
# that passes at one end. With log set, the halving is geometric. Returns
# the passing end once the two ends are within the tolerance (relative
# when geometric).
proc sakit::integrator::bisect {name predicate failing passing tolerance {geometric 0} {limit ""}} {
    variable steps
    if {$limit eq ""} {
        set limit $steps
    }
    if {![{*}$predicate $passing]} {
        sakit::fail "search = $name: fails even at [format %.6g $passing], so no edge can be found"
    }
    if {[{*}$predicate $failing]} {
        sakit::fail "search = $name: passes already at [format %.6g $failing], so no edge can be found"
    }
    for {set step 1} {$step <= $limit} {incr step} {
        if {$geometric} {
            set middle [expr {sqrt($failing * $passing)}]
        } else {
            set middle [expr {($failing + $passing) / 2.0}]
        }
        if {[{*}$predicate $middle]} {
            set passing $middle
        } else {
            set failing $middle
        }
        set gap [expr {$geometric ? abs(log($passing / $failing)) : abs($passing - $failing)}]
        if {$gap <= $tolerance} {
            return [list $passing $step]
        }
    }
    sakit::fail "search = $name: did not converge in $limit steps"
}
