# Times one behavioural loop run and its FFT, each on its own
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root sakit]
package require sakit

set points 65536
set spec [sakit::spec::read [file join $root specs reference.tcl]]
lassign [sakit::system::coefficients $spec] coefficients
set levels [expr {1 << [dict get $spec bits]}]
set fullscale [dict get $spec full_scale_v]
set band [sakit::spectrum::band $points [dict get $spec osr]]
set tone [sakit::system::tone $band]
set amplitude [expr {$fullscale * pow(10.0, -1.5 / 20.0)}]
set inputs {}
for {set n 0} {$n < $points} {incr n} {
    lappend inputs [expr {$amplitude * sin(2.0 * acos(-1) * $tone * $n / $points)}]
}

set start [clock microseconds]
set result [sakit::loop::run $coefficients $inputs [list sakit::loop::quantize $levels $fullscale]]
set looptime [expr {([clock microseconds] - $start) / 1000.0}]

set start [clock microseconds]
set power [sakit::spectrum::power [dict get $result v]]
set ffttime [expr {([clock microseconds] - $start) / 1000.0}]

puts [format "bench loop: %d samples, order %d, %.0f ms" $points [dict get $spec order] $looptime]
puts [format "bench fft: %d points with the Hann window, %.0f ms" $points $ffttime]
puts [format "bench check: SQNR %.1f dB at -1.5 dBFS" [sakit::spectrum::sqnr $power $band $tone]]
