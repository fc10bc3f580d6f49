# Times one behavioural loop run and its FFT, each on its own
set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root sakit]
package require sakit

set points 65536
set spec [sakit::spec::read [file join $root specs reference.tcl]]
lassign [sakit::system::coefficients $spec] coefficients
set stimulus [sakit::system::stimulus $spec [dict get $spec osr] -1.5 $points 1]
set samples [llength [dict get $stimulus inputs]]

set start [clock microseconds]
set result [sakit::loop::run $coefficients [dict get $stimulus inputs] \
    [dict get $stimulus quantizer] {} [dict get $stimulus states]]
set looptime [expr {([clock microseconds] - $start) / 1000.0}]

set record [lrange [dict get $result v] end-[expr {$points - 1}] end]
set start [clock microseconds]
set power [sakit::spectrum::power $record]
set ffttime [expr {([clock microseconds] - $start) / 1000.0}]

puts [format "bench loop: %d samples with the warm-up, order %d, %.0f ms" $samples [dict get $spec order] $looptime]
puts [format "bench fft: %d points with the Hann window, %.0f ms" $points $ffttime]
puts [format "bench check: SQNR %.1f dB at -1.5 dBFS" \
    [sakit::spectrum::sqnr $power [dict get $stimulus band] [dict get $stimulus tone]]]
