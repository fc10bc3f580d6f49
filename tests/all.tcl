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

# Files of the work tree outside build/ and .git
proc tree_files {folder} {
    set found {}
    foreach path [glob -nocomplain -directory $folder -types {f l} * .*] {
        lappend found $path
    }
    foreach path [glob -nocomplain -directory $folder -types d * .*] {
        if {[file tail $path] ni {build .git . ..}} {
            lappend found {*}[tree_files $path]
        }
    }
    return [lsort $found]
}

# Suites and work tree default to this checkout; the harness test gives its own
lassign $argv suites root
if {$suites eq ""} {
    set suites [file join $here sakit]
}
if {$root eq ""} {
    set root [file dirname $here]
}
set root [file normalize $root]
set before [tree_files $root]

set failed {}
set passed 0
foreach file [lsort [glob -directory $suites *.test]] {
    # A suite that stops with an error is counted as a failure, and the
    # suites after it still run
    if {[catch {exec -ignorestderr [info nameofexecutable] $file -verbose "pass error" 2>@1} output]} {
        puts $output
        puts "[file tail $file]: stopped with an error, so counted as a failure"
        lappend failed [file tail $file]
        continue
    }
    puts $output
    set printed 0
    foreach line [split $output \n] {
        if {[regexp {^==== (\S+) .*FAILED$} $line -> name]} {
            lappend failed $name
        } elseif {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> name]} {
            incr printed
        }
    }
    incr passed $printed

    # The tally must agree with the lines printed, and nothing may be skipped
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total tallied skipped]} {
        puts "$file: no tally, so counted as a failure"
        lappend failed [file tail $file]
    } elseif {$total == 0 || $tallied != $printed || $skipped > 0} {
        puts "$file: tally of $total run, $tallied passed and $skipped skipped against $printed passes printed, so counted as a failure"
        lappend failed [file tail $file]
    }
}

# A suite that writes outside build/ fails the run
set after [tree_files $root]
foreach path $after {
    if {$path ni $before} {
        puts "work tree: [file join {*}[lrange [file split $path] [llength [file split $root]] end]] was written by the tests"
        lappend failed work-tree
    }
}
foreach path $before {
    if {$path ni $after} {
        puts "work tree: [file join {*}[lrange [file split $path] [llength [file split $root]] end]] was removed by the tests"
        lappend failed work-tree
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
