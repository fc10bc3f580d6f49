package require math::fourier

namespace eval sakit::spectrum {}

# One-sided power |X(k)|^2, k = 0 to N/2, of the Hann-windowed samples.
# The window is the periodic one, so a tone exactly on bin k leaks only
# into bins k-1 and k+1 and the nulls fall on k-2 and k+2.
proc sakit::spectrum::power {samples} {
    set count [llength $samples]
    if {$count < 16 || ($count & ($count - 1)) != 0} {
        sakit::fail "points = $count: not a power of two of at least 16"
    }
    set step [expr {2.0 * acos(-1) / $count}]
    set windowed {}
    set n 0
    foreach sample $samples {
        lappend windowed [expr {$sample * 0.5 * (1.0 - cos($step * $n))}]
        incr n
    }
    set power {}
    foreach bin [lrange [math::fourier::dft $windowed] 0 [expr {$count / 2}]] {
        lassign $bin re im
        lappend power [expr {$re * $re + $im * $im}]
    }
    return $power
}

# Highest in-band bin: the band ends at fs / (2 OSR)
proc sakit::spectrum::band {points osr} {
    expr {$points / (2 * $osr)}
}

# Signal is the tone's main lobe, bins tone-1 to tone+1. Noise is every
# other bin from DC to the band edge.
proc sakit::spectrum::parts {power band tone} {
    if {![string is entier -strict $tone] || $tone < 2 || $tone + 1 > $band} {
        sakit::fail "tone = $tone: must lie on bins 2 to [expr {$band - 1}] of the band"
    }
    if {$band >= [llength $power]} {
        sakit::fail "band = $band: beyond the spectrum's [llength $power] bins"
    }
    set signal 0.0
    set noise 0.0
    for {set k 0} {$k <= $band} {incr k} {
        if {abs($k - $tone) <= 1} {
            set signal [expr {$signal + [lindex $power $k]}]
        } else {
            set noise [expr {$noise + [lindex $power $k]}]
        }
    }
    if {$signal <= 0.0 || $noise <= 0.0} {
        sakit::fail "spectrum = signal $signal, noise $noise: no SQNR can be taken"
    }
    return [list $signal $noise]
}

proc sakit::spectrum::sqnr {power band tone} {
    lassign [sakit::spectrum::parts $power $band $tone] signal noise
    return [expr {10.0 * log10($signal / $noise)}]
}
