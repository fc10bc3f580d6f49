source [file join [file dirname [info script]] common.tcl]

lappend auto_path [file join $root sakit]
package require sakit

proc sine {points bin amplitude} {
    set step [expr {2.0 * acos(-1) * $bin / $points}]
    set samples {}
    for {set n 0} {$n < $points} {incr n} {
        lappend samples [expr {$amplitude * sin($step * $n + 0.3)}]
    }
    return $samples
}

proc plus {first second} {
    lmap x $first y $second {expr {$x + $y}}
}

# A unit sine on bin 1001 of 16384 plus uniform noise of +-0.01, so
# 3.33e-5 V^2 spread evenly from DC to fs/2. At OSR 2 the band holds bins
# 0 to 4096, 4094 of them noise, so the SQNR is
# 10 log10(0.5 / (3.333e-5 * 4094 / 8192)) = 44.77 dB.
test spectrum-1 {a tone in white noise of known power} -body {
    expr {srand(7)}
    set noise {}
    for {set n 0} {$n < 16384} {incr n} {
        lappend noise [expr {0.02 * (rand() - 0.5)}]
    }
    set power [sakit::spectrum::power [plus [sine 16384 1001 1.0] $noise]]
    set sqnr [sakit::spectrum::sqnr $power [sakit::spectrum::band 16384 2] 1001]
    list [expr {abs($sqnr - 44.77) < 0.3}] [format %.1f $sqnr]
} -result {1 44.8}

test spectrum-2 {a tone alone stays inside its three bins} -body {
    set power [sakit::spectrum::power [sine 4096 51 1.0]]
    expr {[sakit::spectrum::sqnr $power 256 51] > 200}
} -result 1

proc spectrum {count settings} {
    set power [lrepeat $count 0.0]
    foreach {bin value} $settings {
        lset power $bin $value
    }
    return $power
}

test spectrum-3 {the band edge bin counts as noise and the next one does not} -body {
    set inside [spectrum 2049 {51 1.0 256 1e-6 300 1e-6}]
    set outside [spectrum 2049 {51 1.0 257 1e-6 300 1e-6 0 1e-9}]
    list [format %.1f [sakit::spectrum::sqnr $inside 256 51]] \
        [format %.1f [sakit::spectrum::sqnr $outside 256 51]]
} -result {60.0 90.0}

test spectrum-4 {the lobe is the tone's bin and one either side} -body {
    set lobe [spectrum 2049 {50 0.25 51 0.5 52 0.25 49 1e-6}]
    set beyond [spectrum 2049 {50 0.25 51 0.5 52 0.25 53 1e-6}]
    set within [spectrum 2049 {50 0.25 51 0.5 52 0.25 53 1e-6 49 1e-6}]
    list [format %.1f [sakit::spectrum::sqnr $lobe 256 51]] [format %.1f [sakit::spectrum::sqnr $beyond 256 51]] \
        [format %.1f [sakit::spectrum::sqnr $within 256 51]]
} -result {60.0 60.0 57.0}

test spectrum-5 {a full-scale tone is 0 dBFS in its bin and its lobe is -6 dB either side} -body {
    set power [sakit::spectrum::power [sine 4096 51 0.6]]
    set reference [expr {pow(4096 / 4.0 * 0.6, 2)}]
    lmap {bin expected} {50 -6.021 51 0.0 52 -6.021} {
        expr {abs(10.0 * log10([lindex $power $bin] / $reference) - $expected) < 0.001}
    }
} -result {1 1 1}

test spectrum-6 {a record that is not a power of two} -body {
    list [catch {sakit::spectrum::power [sine 1000 51 1.0]} message] $message
} -result {1 {points = 1000: not a power of two of at least 16}}

test spectrum-7 {a tone on the band edge or next to DC} -body {
    set power [sakit::spectrum::power [sine 4096 51 1.0]]
    list [catch {sakit::spectrum::sqnr $power 256 256} edge] $edge \
        [catch {sakit::spectrum::sqnr $power 256 1} low] $low \
        [catch {sakit::spectrum::sqnr $power 256 255}] [catch {sakit::spectrum::sqnr $power 256 2}]
} -result {1 {tone = 256: must lie on bins 2 to 255 of the band} 1 {tone = 1: must lie on bins 2 to 255 of the band} 0 0}

test spectrum-8 {no noise at all is no SQNR} -body {
    set power [lrepeat 2049 0.0]
    lset power 51 1.0
    list [catch {sakit::spectrum::sqnr $power 256 51} message] $message
} -match glob -result {1 {spectrum = signal 1.0, noise 0.0: no SQNR can be taken}}

test spectrum-9 {a band beyond the spectrum} -body {
    set power [sakit::spectrum::power [sine 64 5 1.0]]
    list [catch {sakit::spectrum::sqnr $power 40 5} message] $message
} -result {1 {band = 40: beyond the spectrum's 33 bins}}

cleanupTests
