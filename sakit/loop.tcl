package require math::linearalgebra

namespace eval sakit::loop {}

# CRFF loop of any order, as in appendix A.1 of the thesis. Odd integrators
# delay (z^-1/(1-z^-1)) and even ones do not (1/(1-z^-1)). Integrator 1
# takes b1 u - c1 v, integrator k > 1 takes c_k x_(k-1) + b_k u, and g_j
# feeds x_2j back into integrator 2j-1. The quantizer sees
# y = sum a_k x_k + b_(n+1) u.
#
# quantizer is a command prefix called with the sample index and y that
# returns {v code}. updates holds one command prefix per integrator, called
# with the integrator's last output and its ideal step, which returns the
# new output. The ideal integrator adds the step; finite gain and
# incomplete settling replace it without touching the loop.
proc sakit::loop::run {coefficients inputs quantizer {updates {}} {states {}}} {
    set a [dict get $coefficients a]
    set b [dict get $coefficients b]
    set c [dict get $coefficients c]
    set g [dict get $coefficients g]
    set order [llength $a]
    if {[llength $states] == 0} {
        set states [lrepeat $order 0.0]
    }
    if {[llength $updates] == 0} {
        set updates [lrepeat $order sakit::loop::ideal]
    }
    set direct [lindex $b $order]
    set lastu 0.0
    set lastv 0.0
    set index 0
    set vs {}
    set codes {}
    set traces [lrepeat $order {}]

    foreach u $inputs {
        set next {}
        for {set k 0} {$k < $order} {incr k} {
            if {$k % 2 == 0} {
                if {$k == 0} {
                    set step [expr {[lindex $b 0] * $lastu - [lindex $c 0] * $lastv}]
                } else {
                    set step [expr {[lindex $c $k] * [lindex $states $k-1] + [lindex $b $k] * $lastu}]
                }
                if {$k + 1 < $order} {
                    set step [expr {$step - [lindex $g [expr {$k / 2}]] * [lindex $states $k+1]}]
                }
            } else {
                set step [expr {[lindex $c $k] * [lindex $next $k-1] + [lindex $b $k] * $u}]
            }
            lappend next [{*}[lindex $updates $k] [lindex $states $k] $step]
        }
        set states $next

        set y [expr {$direct * $u}]
        for {set k 0} {$k < $order} {incr k} {
            set y [expr {$y + [lindex $a $k] * [lindex $states $k]}]
            lset traces $k end+1 [lindex $states $k]
        }
        lassign [{*}$quantizer $index $y] v code
        lappend vs $v
        lappend codes $code
        set lastu $u
        set lastv $v
        incr index
    }
    return [dict create v $vs code $codes x $traces]
}

proc sakit::loop::ideal {state step} {
    expr {$state + $step}
}

# Mid-rise quantizer of 2^bits levels spread evenly over +-full scale, which
# clips beyond it. Code m gives (2m - (L-1)) / (L-1) of full scale, as the
# thermometer DAC of L-1 units does.
proc sakit::loop::quantize {levels fullscale index y} {
    set top [expr {$levels - 1}]
    set code [expr {round(($y / $fullscale * $top + $top) / 2.0)}]
    if {$code < 0} {
        set code 0
    } elseif {$code > $top} {
        set code $top
    }
    return [list [expr {$fullscale * (2 * $code - $top) / double($top)}] $code]
}

# Quantizer stand-ins for the linear studies
proc sakit::loop::forced {sequence index y} {
    list [lindex $sequence $index] 0
}

proc sakit::loop::additive {errors index y} {
    list [expr {$y + [lindex $errors $index]}] 0
}

# Polynomials in z^-1, lowest power first
proc sakit::loop::polymul {p q} {
    set product [lrepeat [expr {[llength $p] + [llength $q] - 1}] 0.0]
    set i 0
    foreach x $p {
        set j 0
        foreach y $q {
            lset product [expr {$i + $j}] [expr {[lindex $product $i+$j] + $x * $y}]
            incr j
        }
        incr i
    }
    return $product
}

# First count terms of the power series of p / q, with q(0) nonzero
proc sakit::loop::series {p q count} {
    set rest [concat $p [lrepeat $count 0.0]]
    set terms {}
    for {set n 0} {$n < $count} {incr n} {
        set term [expr {double([lindex $rest $n]) / [lindex $q 0]}]
        lappend terms $term
        set j 0
        foreach x $q {
            if {$n + $j < [llength $rest]} {
                lset rest [expr {$n + $j}] [expr {[lindex $rest $n+$j] - $term * $x}]
            }
            incr j
        }
    }
    return $terms
}

# (1 - z^-1)^order over 1, the pure differentiator NTF of the lowpass loop
proc sakit::loop::differentiator {order} {
    set numerator 1.0
    for {set k 0} {$k < $order} {incr k} {
        set numerator [sakit::loop::polymul $numerator {1.0 -1.0}]
    }
    return [list $numerator 1.0]
}

# The NTF is 1 / (1 - L_V), and L_V is linear in the a_k, so the a_k follow
# from the first 'order' terms of the open-loop response from v to each
# integrator. c and g fix the loop's poles, which the target NTF must share
# as zeros. b is set for STF = 1 (b1 = c1, b_(n+1) = 1).
proc sakit::loop::coefficients {target c g} {
    set order [llength $c]
    set zeros [lrepeat $order 0.0]
    set open [dict create a $zeros b [concat [lrepeat $order 0.0] 0.0] c $c g $g]
    set impulse [concat 1.0 [lrepeat $order 0.0]]
    set traces [dict get [sakit::loop::run $open $impulse [list sakit::loop::forced $impulse]] x]

    lassign $target numerator denominator
    set wanted [sakit::loop::series $denominator $numerator [expr {$order + 1}]]
    set matrix {}
    set vector {}
    for {set n 1} {$n <= $order} {incr n} {
        set row {}
        foreach trace $traces {
            lappend row [lindex $trace $n]
        }
        lappend matrix $row
        lappend vector [expr {-[lindex $wanted $n]}]
    }
    if {[catch {math::linearalgebra::solveGauss $matrix $vector} a]} {
        sakit::fail "coefficients = c {$c} g {$g}: the loop cannot realise the NTF ($a)"
    }
    set b [concat [list [lindex $c 0]] [lrepeat [expr {$order - 1}] 0.0] 1.0]
    return [dict create a $a b $b c $c g $g]
}

# Largest difference between the NTF impulse response that the coefficients
# give in the loop (quantizer replaced by an added error) and the target's
proc sakit::loop::ntf_error {coefficients target taps} {
    set impulse [concat 1.0 [lrepeat [expr {$taps - 1}] 0.0]]
    set inputs [lrepeat $taps 0.0]
    set v [dict get [sakit::loop::run $coefficients $inputs [list sakit::loop::additive $impulse]] v]
    lassign $target numerator denominator
    set wanted [sakit::loop::series $numerator $denominator $taps]
    set worst 0.0
    foreach got $v want $wanted {
        set worst [expr {max($worst, abs($got - $want))}]
    }
    return $worst
}
