source [file join [file dirname [info script]] common.tcl]

lappend auto_path [file join $root sakit]
package require sakit

proc rounded {values} {
    lmap value $values {format %.6f $value}
}

set second [sakit::loop::differentiator 2]

test coefficients-1 {the reference with c1 = c2 = 1 gives a1 = a2 = 1 and b1 = c1} -body {
    set coefficients [sakit::loop::coefficients $second {1.0 1.0} {0.0}]
    list [rounded [dict get $coefficients a]] [rounded [dict get $coefficients b]]
} -result {{1.000000 1.000000} {1.000000 0.000000 1.000000}}

test coefficients-2 {other c values move a so that a1 c1 = a2 c1 c2 = 1} -body {
    set coefficients [sakit::loop::coefficients $second {0.5 2.0} {0.0}]
    list [rounded [dict get $coefficients a]] [rounded [dict get $coefficients b]] \
        [expr {[sakit::loop::ntf_error $coefficients $second 64] < 1e-12}]
} -result {{2.000000 1.000000} {0.500000 0.000000 1.000000} 1}

test coefficients-3 {first order} -body {
    set first [sakit::loop::differentiator 1]
    set coefficients [sakit::loop::coefficients $first {1.0} {}]
    list [rounded [dict get $coefficients a]] [expr {[sakit::loop::ntf_error $coefficients $first 64] < 1e-12}]
} -result {1.000000 1}

test coefficients-4 {the target's impulse response is 1, -2, 1 and then zero} -body {
    rounded [sakit::loop::series {*}$second 5]
} -result {1.000000 -2.000000 1.000000 0.000000 0.000000}

test coefficients-5 {a coefficient off by 0.1% is caught by the impulse response} -body {
    set coefficients [sakit::loop::coefficients $second {1.0 1.0} {0.0}]
    dict set coefficients a {1.001 1.0}
    set low [sakit::loop::ntf_error $coefficients $second 64]
    dict set coefficients a {1.0 0.999}
    set high [sakit::loop::ntf_error $coefficients $second 64]
    list [expr {$low > 1e-4}] [expr {$high > 1e-4}]
} -result {1 1}

# a1 off by d moves the impulse response by 3 d at most, (1 - z^-1)^3 d z^-1
test coefficients-9 {the NTF check passes 0.9e-9 and fails 1.2e-9 off the target} -body {
    set coefficients [sakit::loop::coefficients $second {1.0 1.0} {0.0}]
    dict set coefficients a [list [expr {1.0 + 0.3e-9}] 1.0]
    set inside [catch {sakit::system::ntf_check $coefficients $second}]
    dict set coefficients a [list [expr {1.0 + 0.4e-9}] 1.0]
    set outside [catch {sakit::system::ntf_check $coefficients $second} message]
    list $inside $outside [string match "coefficients = *NTF impulse response off the target by*" $message]
} -result {0 1 1}

test coefficients-6 {a and c swapped between the integrators is caught} -body {
    set coefficients [dict create a {2.0 1.0} b {1.0 0.0 1.0} c {1.0 0.5} g {0.0}]
    expr {[sakit::loop::ntf_error $coefficients $second 64] > 0.1}
} -result 1

test coefficients-7 {a resonator pair puts the NTF zeros at the resonance} -body {
    # zeros at 1 MHz of 40 MHz: c2 g1 = 2 - 2 cos(theta)
    set theta [expr {2.0 * acos(-1) / 40.0}]
    set g [expr {2.0 - 2.0 * cos($theta)}]
    set target [list [list 1.0 [expr {-2.0 * cos($theta)}] 1.0] 1.0]
    set coefficients [sakit::loop::coefficients $target {1.0 1.0} [list $g]]
    expr {[sakit::loop::ntf_error $coefficients $target 64] < 1e-9}
} -result 1

test coefficients-8 {a target whose zeros the loop's poles do not share is caught} -body {
    set theta [expr {2.0 * acos(-1) / 40.0}]
    set target [list [list 1.0 [expr {-2.0 * cos($theta)}] 1.0] 1.0]
    set coefficients [sakit::loop::coefficients $target {1.0 1.0} {0.0}]
    expr {[sakit::loop::ntf_error $coefficients $target 64] > 1e-3}
} -result 1

test quantizer-1 {sixteen levels 80 mV apart over +-0.6 V} -body {
    set levels {}
    for {set code 0} {$code < 16} {incr code} {
        set y [expr {-0.6 + 0.08 * $code}]
        lappend levels [lindex [sakit::loop::quantize 16 0.6 0 $y] 1] \
            [format %.2f [lindex [sakit::loop::quantize 16 0.6 0 $y] 0]]
    }
    set levels
} -result {0 -0.60 1 -0.52 2 -0.44 3 -0.36 4 -0.28 5 -0.20 6 -0.12 7 -0.04 8 0.04 9 0.12 10 0.20 11 0.28 12 0.36 13 0.44 14 0.52 15 0.60}

test quantizer-2 {the top threshold at 0.56 V, just under and just over} -body {
    list [lindex [sakit::loop::quantize 16 0.6 0 0.5599] 1] [lindex [sakit::loop::quantize 16 0.6 0 0.5601] 1]
} -result {14 15}

test quantizer-3 {clipping beyond full scale on both sides} -body {
    list [sakit::loop::quantize 16 0.6 0 5.0] [sakit::loop::quantize 16 0.6 0 -5.0]
} -result {{0.6 15} {-0.6 0}}

test loop-1 {the loop follows a DC input, so its feedback subtracts} -body {
    set coefficients [sakit::loop::coefficients $second {1.0 1.0} {0.0}]
    set result [sakit::loop::run $coefficients [lrepeat 4096 0.123] {sakit::loop::quantize 16 0.6}]
    set sum 0.0
    foreach v [lrange [dict get $result v] 96 end] {
        set sum [expr {$sum + $v}]
    }
    expr {abs($sum / 4000 - 0.123) < 1e-4}
} -result 1

test loop-2 {the same seed gives the same codes and another seed others} -body {
    set spec [sakit::spec::read [file join $root specs reference.tcl]]
    lassign [sakit::system::coefficients $spec] coefficients
    set one [dict get [sakit::system::simulate $spec $coefficients 32 -6 2048 5] codes]
    set again [dict get [sakit::system::simulate $spec $coefficients 32 -6 2048 5] codes]
    set other [dict get [sakit::system::simulate $spec $coefficients 32 -6 2048 6] codes]
    list [expr {$one eq $again}] [expr {$one eq $other}] [llength $one]
} -result {1 0 2048}

proc halfstep {state step} {
    lappend ::steps $step
    expr {$state + 0.5 * $step}
}

test loop-4 {an integrator update replaces the ideal sum and sees the ideal step} -body {
    set ::steps {}
    set coefficients [sakit::loop::coefficients $second {1.0 1.0} {0.0}]
    set impulse {1.0 0.0 0.0}
    set result [sakit::loop::run $coefficients {0.0 0.0 0.0} [list sakit::loop::forced $impulse] \
        {halfstep sakit::loop::ideal}]
    list $::steps [lindex [dict get $result x] 0] [lindex [dict get $result x] 1]
} -result {{0.0 -1.0 0.0} {0.0 -0.5 -0.5} {0.0 -0.5 -1.0}}

# With the quantizer error white over one 80 mV LSB, the in-band error of
# (1 - z^-1)^2 is (LSB^2 / 12) pi^4 / (5 OSR^5), and a sine of amplitude A
# carries A^2 / 2. At OSR 32 that is 87.6 dB + level. We set the band after
# seeing the first sweep; a factor of two in power (3 dB) still falls outside.
test loop-3 {mid-level SQNR against the white-noise estimate, mean of four levels} -body {
    set spec [sakit::spec::read [file join $root specs reference.tcl]]
    lassign [sakit::system::coefficients $spec] coefficients
    set lsb [expr {1.2 / 15}]
    set noise [expr {$lsb * $lsb / 12.0 * pow(acos(-1), 4) / (5.0 * pow(32, 5))}]
    set sum 0.0
    foreach level {-24 -18 -12 -6} {
        set amplitude [expr {0.6 * pow(10.0, $level / 20.0)}]
        set estimate [expr {10.0 * log10($amplitude * $amplitude / 2.0 / $noise)}]
        set run [sakit::system::simulate $spec $coefficients 32 $level 16384 1]
        set sum [expr {$sum + [dict get $run sqnr_db] - $estimate}]
    }
    expr {abs($sum / 4.0) < 1.5}
} -result 1

cleanupTests
