source [file join [file dirname [info script]] common.tcl]
lappend auto_path [file join $root sakit]
package require sakit

set spec [sakit::spec::read [file join $root specs reference.tcl]]
set circuit [sakit::circuit::read [file join $root specs reference_circuit.tcl] 2]
set lowpass {a {1.0 1.0} b {1.0 0.0 1.0} c {1.0 1.0} g 0.0}

proc rounded {values} {
    lmap value $values {format %.6g $value}
}

test swing-1 {the swing is six standard deviations about the mean, after the warm-up} -body {
    list [sakit::scaling::swings {{5 5 -1 1 -1 1} {9 9 2 4 2 4}} 2]
} -result {{6.0 6.0}}

test swing-2 {a record too short for a swing fails} -body {
    list [catch {sakit::scaling::swings {{1 2 3}} 2} message] $message
} -result {1 {record = 1 samples: too short for a swing}}

test apply-1 {scaling divides the outputs and multiplies the inputs of each integrator} -body {
    set scaled [sakit::scaling::apply $lowpass {0.5 4.0}]
    list [rounded [dict get $scaled a]] [rounded [dict get $scaled b]] [rounded [dict get $scaled c]]
} -result {{2 0.25} {0.5 0 1} {0.5 8}}

test apply-2 {the path products a1 c1, a2 c1 c2 and c2 g1 keep their values} -body {
    set scaled [sakit::scaling::apply {a {1.0 1.0} b {1.0 0.0 1.0} c {1.0 1.0} g 0.3} {0.5 4.0}]
    lassign [dict get $scaled a] a1 a2
    lassign [dict get $scaled c] c1 c2
    rounded [list [expr {$a1 * $c1}] [expr {$a2 * $c1 * $c2}] [expr {$c2 * [dict get $scaled g]}]]
} -result {1 1 0.3}

test apply-3 {factors that are missing or not positive fail} -body {
    list [catch {sakit::scaling::apply $lowpass {0.5}} one] $one \
        [catch {sakit::scaling::apply $lowpass {0.5 0}} two] $two
} -result {1 {scale factors = 0.5: one factor per integrator is needed for 2} 1 {scale factors = 0.5 0: each must be a positive number}}

test factors-1 {int1 takes the step bound when it is the smaller factor} -body {
    set chosen [sakit::scaling::factors $spec $lowpass {0.1 0.2}]
    list [rounded [dict get $chosen factors]] [dict get $chosen bounds]
} -result {{0.666667 4} {step swing}}

test factors-2 {int1 takes the swing bound when that is the smaller factor} -body {
    set chosen [sakit::scaling::factors $spec $lowpass {2.0 0.2}]
    list [rounded [dict get $chosen factors]] [dict get $chosen bounds]
} -result {{0.4 4} {swing swing}}

test factors-3 {an integrator that does not move cannot be scaled} -body {
    list [catch {sakit::scaling::factors $spec $lowpass {0.1 0.0}} message] $message
} -result {1 {swing = 0.0: an integrator does not move, so it cannot be scaled}}

# One short run of the reference at -1.5 dBFS serves the loop tests
set run [sakit::scaling::run $spec $lowpass -1.5 4096 1]

test scale-1 {the scaled loop gives the same codes as the unscaled one} -body {
    dict get $run same_codes
} -result 1

test scale-2 {int1 is set by the step bound, int2 lands within 2% of 0.8 Vpp} -body {
    set swings [dict get $run swing_vpp]
    list [dict get $run bounds] [expr {abs([lindex $swings 1] / 0.8 - 1.0) < 0.02}] \
        [format %.4f [expr {[lindex [dict get $run coefficients c] 0] * 0.6}]]
} -result {{step swing} 1 0.4000}

test scale-3 {scaling only the inputs changes the codes, so the comparison can fail} -body {
    set stimulus [sakit::system::stimulus $spec 32 -1.5 4096 1]
    set inputs [dict get $stimulus inputs]
    set quantizer [dict get $stimulus quantizer]
    set plain [sakit::loop::run $lowpass $inputs $quantizer {} [dict get $stimulus states]]
    set wrong $lowpass
    dict set wrong b {0.5 0.0 1.0}
    dict set wrong c {0.5 1.0}
    set other [sakit::loop::run $wrong $inputs $quantizer {} [dict get $stimulus states]]
    expr {[dict get $plain code] eq [dict get $other code]}
} -result 0

test count-1 {an exact half goes to the smaller coefficient, either side rounds to the nearer count} -body {
    list [sakit::scaling::count 22.5 denominator] [sakit::scaling::count [expr {15 / (0.4 / 0.6)}] denominator] \
        [sakit::scaling::count [expr {22.5 - 1e-8}] denominator] [sakit::scaling::count [expr {22.5 - 3e-8}] denominator] \
        [sakit::scaling::count [expr {22.5 + 3e-8}] denominator] \
        [sakit::scaling::count 17.5 numerator] [sakit::scaling::count [expr {17.5 + 1e-8}] numerator] \
        [sakit::scaling::count [expr {17.5 + 3e-8}] numerator] [sakit::scaling::count [expr {17.5 - 3e-8}] numerator]
} -result {23 23 23 22 23 17 17 18 17}

test count-2 {a ratio that units cannot make fails} -body {
    lmap value {-1 NaN x} {
        list [catch {sakit::scaling::count $value numerator} message] $message
    }
} -result {{1 {count = -1: not a ratio that units can make}} {1 {count = NaN: not a ratio that units can make}} {1 {count = x: not a ratio that units can make}}}

# The reference's factors, written out: c1 on the step bound, int2 at 5.75
set reference [sakit::scaling::apply $lowpass [list [expr {0.4 / 0.6}] 5.75]]

test quantize-1 {unit counts of the reference} -body {
    dict get [sakit::scaling::quantize $spec $circuit $reference] counts
} -result {int1 {cs 15 dac 15 ci 23 g 0} int2 {cs 18 ci 2 b 0} adder {feedback 16 a1 25 a2 3 b3 16}}

test quantize-2 {later coefficients are quantized against the ones already made} -body {
    # c1 = 15/23; c2 from 8.625 * (2/3) / (15/23) = 8.817 on 2 units is 18/2;
    # a1 from 1.5 * (2/3) / (15/23) = 1.533 on 16 is 25; a2 from
    # (1/5.75) * 5.75 / ((15/23) * 9) = 0.1704 on 16 is 3
    set made [dict get [sakit::scaling::quantize $spec $circuit $reference] coefficients]
    lmap key {a b c g} {rounded [dict get $made $key]}
} -result {{1.5625 0.1875} {0.652174 0 1} {0.652174 9} 0}

test quantize-3 {a resonator's g is quantized after its c, so the product cg holds} -body {
    # c2 = 1.3 on 2 units is 3/2 = 1.5. Taken alone g1 = 0.24 on int1's 15
    # units would be 4/15, and cg 0.4 against 0.312. After c, g1 aims at
    # 0.312 / 1.5 = 0.208, which is 3/15, and cg is 0.3.
    set quantized [sakit::scaling::quantize $spec $circuit {a {1.0 1.0} b {1.0 0.0 1.0} c {1.0 1.3} g 0.24}]
    set made [dict get $quantized coefficients]
    list [dict get $quantized counts int1 g] [dict get $quantized counts int1 ci] \
        [format %.4f [expr {[lindex [dict get $made c] 1] * [dict get $made g]}]]
} -result {3 15 0.3000}

test quantize-4 {c1 needing one unit more than the array allows fails naming c1} -body {
    set small $circuit
    dict set small int1 ci_max 22
    set fits $circuit
    dict set fits int1 ci_max 23
    list [catch {sakit::scaling::quantize $spec $small $reference} message] $message \
        [dict get [sakit::scaling::quantize $spec $fits $reference] counts int1 ci]
} -result {1 {c1 = 0.666667: needs 23 Ci units, and the array allows 1 to 22} 23}

test quantize-5 {c2 and a feedforward coefficient beyond their banks fail naming them} -body {
    set small $circuit
    dict set small int2 cs_max 17
    set narrow $circuit
    dict set narrow adder max_units 24
    list [catch {sakit::scaling::quantize $spec $small $reference} one] $one \
        [catch {sakit::scaling::quantize $spec $narrow $reference} two] $two
} -result {1 {c2 = 8.81667: needs 18 Cs units, and the array allows 1 to 17} 1 {a1 = 1.53333: needs 25 feedforward units, and the array allows 1 to 24}}

cleanupTests
