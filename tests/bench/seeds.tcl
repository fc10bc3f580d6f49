# Scatter of the requirement searches: the pooled SQNR loss of loops whose
# codes only diverge, and the gain and loop requirements of int1 with other
# seed sets. Reads build/system/reference.tcl. A score, not a gate.
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root sakit]
package require sakit

set result [sakit::loads::read [file join $root build system reference.tcl]]
set spec [dict get $result spec]
set made [dict get $result quantized coefficients]
set worst [dict get $result table int1 cl_over_beta_max]
set points [dict get $result search points]

proc context {spec made points seeds} {
    set context [dict create spec $spec coefficients $made order [dict get $spec order] osr [dict get $spec osr] \
        level [dict get $spec thermal_level_dbfs] points $points allowed_db [dict get $spec sqnr_loss_db] seeds $seeds]
    dict set context ideal_db [sakit::requirements::pooled $context {}]
    return $context
}

# Gains far above any requirement change the codes but not the noise
set seeds [dict get $result search seeds]
set context [context $spec $made $points $seeds]
set losses {}
foreach gain_db {70 80 90 100 110 120} {
    lassign [sakit::integrator::leak [expr {pow(10.0, $gain_db / 20.0)}] [sakit::requirements::inputs $made 0]] alpha gamma
    lappend losses [format %.2f [sakit::requirements::loss $context \
        [sakit::requirements::updates [dict get $spec order] 0 [list sakit::integrator::leaky $alpha $gamma]]]]
}
puts "seeds [join $seeds {, }]: loss at int1 gains of 70 to 120 dB: [join $losses {, }] dB"

foreach seeds {{5 6 7 8} {9 10 11 12}} {
    set context [context $spec $made $points $seeds]
    set gain [sakit::requirements::gain $context 0]
    set loop [sakit::requirements::loop $context 0 [dict get $worst beta] [dict get $result circuit int1 gm_id] \
        [expr {[dict get $spec settle_ns] * 1e-9}]]
    puts [format "seeds %s: int1 gain %.1f dB, loop tau %.3f ns" [join $seeds {, }] [dict get $gain db] \
        [expr {[dict get $loop tau_s] * 1e9}]]
}
