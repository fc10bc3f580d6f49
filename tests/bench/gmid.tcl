# Times one device table sweep (tt, first device) into a scratch build folder
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root sakit]
package require sakit

set limits [file join $root signoff int1.limits.toml]
file mkdir [file join $root build tmp]
set out [sakit::output::scratch [file join $root build tmp] bench-gmid]

set device [lindex [sakit::gmid::devices] 0]
set start [clock milliseconds]
if {[catch {sakit::gmid::run [dict create limits $limits corner tt device $device out $out list 0]} message]} {
    puts stderr "bench gmid: $message"
    exit 1
}
set wall [expr {([clock milliseconds] - $start) / 1000.0}]
set ngspice $::sakit::ngspice::seconds
file delete -force $out

puts [format "bench gmid: tt %s table, %.1f s wall, %.1f s in ngspice, %.0f%% in Sakit's Tcl" \
    $device $wall $ngspice [expr {100.0 * ($wall - $ngspice) / $wall}]]
