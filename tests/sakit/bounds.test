source [file join [file dirname [info script]] common.tcl]

lappend auto_path [file join $root sakit]
package require sakit

test bounds-1 {least bits for 110 dB at OSR 96, as in the thesis} -body {
    list [sakit::bounds::bits 1 96 110] [sakit::bounds::bits 2 96 110]
} -result {9 4}

test bounds-2 {second order, 4 bits, OSR 96 comes out at 112 dB} -body {
    expr {abs([sakit::bounds::sqnr 2 4 96] - 112.0) < 0.1}
} -result 1

test bounds-3 {the reference, 4 bits at OSR 32, gives 88.2 dB} -body {
    format %.1f [sakit::bounds::sqnr 2 4 32]
} -result 88.2

test bounds-4 {the shaping terms are those of eqs. 3.1 and 3.2} -body {
    # 6.02 N + 1.76 + 30 log OSR and + 50 log OSR taken out again
    set first [expr {[sakit::bounds::sqnr 1 4 1] - 6.0206 * 4 - 1.7609}]
    set second [expr {[sakit::bounds::sqnr 2 4 1] - 6.0206 * 4 - 1.7609}]
    list [expr {abs($first + 5.17) < 0.005}] [expr {abs($second + 12.9) < 0.005}]
} -result {1 1}

test bounds-5 {a target just under and just over the 4-bit bound} -body {
    # 112.056 dB at order 2, 4 bits, OSR 96
    list [sakit::bounds::bits 2 96 112.05] [sakit::bounds::bits 2 96 112.07]
} -result {4 5}

test bounds-6 {a target just under and just over the 9-bit first-order bound} -body {
    # 110.243 dB at order 1, 9 bits, OSR 96
    list [sakit::bounds::bits 1 96 110.24] [sakit::bounds::bits 1 96 110.25]
} -result {9 10}

test bounds-7 {a target exactly on a bound needs exactly that many bits} -body {
    list [sakit::bounds::bits 2 32 [sakit::bounds::sqnr 2 4 32]] \
        [sakit::bounds::bits 2 32 [sakit::bounds::sqnr 2 7 32]]
} -result {4 7}

test bounds-8 {each bit adds 6.02 dB and each doubling of OSR 15 dB at order 2} -body {
    set bit [expr {[sakit::bounds::sqnr 2 5 32] - [sakit::bounds::sqnr 2 4 32]}]
    set doubling [expr {[sakit::bounds::sqnr 2 4 64] - [sakit::bounds::sqnr 2 4 32]}]
    list [format %.2f $bit] [format %.2f $doubling]
} -result {6.02 15.05}

test bounds-9 {a target no quantizer reaches fails with one line} -body {
    list [catch {sakit::bounds::bits 2 32 1000} message] $message
} -match glob -result {1 {target = 1000: beyond 64 bits*}}

cleanupTests
