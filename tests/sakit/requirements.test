source [file join [file dirname [info script]] common.tcl]
lappend auto_path [file join $root sakit]
package require sakit

# The reference loop, quantized, at the record length of make system: short
# records scatter the SQNR too much for a 1 dB criterion
set spec [sakit::spec::read [file join $root specs reference.tcl]]
set circuit [sakit::circuit::read [file join $root specs reference_circuit.tcl] 2]
set scaled [sakit::scaling::apply {a {1.0 1.0} b {1.0 0.0 1.0} c {1.0 1.0} g 0.0} [list [expr {0.4 / 0.6}] 5.75]]
set made [dict get [sakit::scaling::quantize $spec $circuit $scaled] coefficients]
set context [dict create spec $spec coefficients $made order 2 osr 32 level -1.5 points 16384 allowed_db 1.0 \
    seeds [sakit::requirements::seeds 16384 32]]
dict set context ideal_db [sakit::requirements::pooled $context {}]

test seeds-1 {records are pooled until they hold 1024 in-band bins} -body {
    list [sakit::requirements::seeds 16384 32] [llength [sakit::requirements::seeds 2048 32]] \
        [llength [sakit::requirements::seeds 16384 96]] [llength [sakit::requirements::seeds 1048576 32]]
} -result {{1 2 3 4} 32 13 1}

test inputs-1 {the leak takes the sum of int1's input coefficients, b1 and c1} -body {
    list [format %.6f [sakit::requirements::inputs $made 0]] [format %.1f [sakit::requirements::inputs $made 1]]
} -result {1.304348 9.0}

test gain-passes-1 {a 20 dB OTA on int1 costs more than 1 dB of SQNR and a 60 dB one does not} -body {
    list [sakit::requirements::gain_passes $context 0 20.0] [sakit::requirements::gain_passes $context 0 60.0]
} -result {0 1}

test loop-passes-1 {tau of 20 ns on int1 costs more than 1 dB of SQNR and 1 ns does not} -body {
    list [sakit::requirements::loop_passes $context 0 0.2867 22 10e-9 20e-9] \
        [sakit::requirements::loop_passes $context 0 0.2867 22 10e-9 1e-9]
} -result {0 1}

test pooled-1 {the pooled SQNR is the signal over the noise summed across the seeds} -body {
    set signal 0.0
    set noise 0.0
    foreach seed {1 2 3} {
        lassign [sakit::system::parts $spec $made 32 -1.5 4096 $seed {}] s n
        set signal [expr {$signal + $s}]
        set noise [expr {$noise + $n}]
    }
    set short $context
    dict set short points 4096
    dict set short seeds {1 2 3}
    expr {abs([sakit::requirements::pooled $short {}] - 10.0 * log10($signal / $noise)) < 1e-9}
} -result 1

cleanupTests
