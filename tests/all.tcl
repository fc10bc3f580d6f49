# Runs every tcltest suite in tests/sakit and prints one closing tally.
# A test named in tests/misses still runs; its failure is printed as a
# listed miss and does not fail the run.
package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set misses [dict create]
set missfile [file join $here misses]
if {[file exists $missfile]} {
    set channel [open $missfile]
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq "" || [string match "#*" $line]} continue
        regexp {^(\S+)\s*(.*)$} $line -> name reason
        dict set misses $name $reason
    }
    close $channel
}

set failed {}
set passed 0
foreach file [lsort [glob -directory [file join $here sakit] *.test]] {
    set output [exec -ignorestderr [info nameofexecutable] $file -verbose "pass error" 2>@1]
    puts $output
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) .*FAILED$} $line -> name]} {
            lappend failed $name
        } elseif {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            incr passed
        }
    }
    if {![regexp {Total\s+\d+} $output]} {
        puts "$file: no tally, so counted as a failure"
        lappend failed [file tail $file]
    }
}

set realfailures {}
foreach name [lsort -unique $failed] {
    if {[dict exists $misses $name]} {
        puts "listed miss: $name ([dict get $misses $name])"
    } else {
        lappend realfailures $name
    }
}
foreach name [dict keys $misses] {
    if {$name ni $failed} {
        puts "listed miss now passes: $name (take it off tests/misses)"
    }
}
puts "tcltest: $passed passed, [llength $realfailures] failed"
exit [expr {[llength $realfailures] > 0}]
