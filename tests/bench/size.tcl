# Times one sizing of int1_ota from the built tables and system result
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root sakit]
package require sakit

set system [file join $root build system reference.tcl]
set gmid [file join $root build gmid]
foreach path [list $system [file join $gmid mismatch.tcl]] {
    if {![file readable $path]} {
        puts stderr "bench size: $path is missing (run make first)"
        exit 1
    }
}
file mkdir [file join $root build tmp]
set out [sakit::output::scratch [file join $root build tmp] bench-size]
file mkdir [file join $out system]
file copy $system [file join $out system reference.tcl]

set start [clock milliseconds]
if {[catch {sakit::size::run [dict create system [file join $out system reference.tcl] \
        ota [file join $root specs reference_ota.tcl] limits [file join $root signoff int1.limits.toml] \
        gmid $gmid out $out]} message]} {
    puts stderr "bench size: $message"
    exit 1
}
set wall [expr {([clock milliseconds] - $start) / 1000.0}]
set ngspice $::sakit::ngspice::seconds
set rounds [dict get [sakit::readdict sizes [file join $out size int1.tcl] "a sizes file"] int1_ota rounds]
file delete -force $out

puts [format "bench size: %d rounds, %.1f s wall, %.1f s in ngspice, %.0f%% in Sakit's Tcl" \
    $rounds $wall $ngspice [expr {100.0 * ($wall - $ngspice) / $wall}]]
