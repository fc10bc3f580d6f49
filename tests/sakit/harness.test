source [file join [file dirname [info script]] common.tcl]

# A small work tree with one suite, run through tests/all.tcl
proc run_tree {name body {extra {}}} {
    set tree [makeDirectory tree_$name]
    file mkdir [file join $tree suites] [file join $tree build]
    set channel [open [file join $tree kept.txt] w]
    puts $channel kept
    close $channel
    set channel [open [file join $tree suites probe.test] w]
    puts $channel [string map [list @TREE@ [list $tree] @BODY@ $body @EXTRA@ $extra] {
package require tcltest 2.5
namespace import ::tcltest::*
set tree @TREE@
test probe-1 {writes where it is told} -body {@BODY@; return 1} -result 1
@EXTRA@
cleanupTests
}]
    close $channel
    set status [catch {exec [info nameofexecutable] [file join $::root tests all.tcl] [file join $tree suites] $tree 2>@1} output]
    file delete -force $tree
    set lines [lsearch -all -inline -regexp [split $output \n] {^(work tree|tcltest):}]
    return [list $status $lines]
}

test harness-1 {a suite that writes only under build/ passes} -body {
    run_tree clean {close [open [file join $tree build scratch.txt] w]}
} -result {0 {{tcltest: 1 passed, 0 failed}}}

test harness-2 {a suite that leaves a file in the tree fails the run} -body {
    run_tree written {close [open [file join $tree stray.sch] w]}
} -result {1 {{work tree: stray.sch was written by the tests} {tcltest: 1 passed, 1 failed}}}

test harness-3 {a suite that removes a file of the tree fails the run} -body {
    run_tree removed {file delete [file join $tree kept.txt]}
} -result {1 {{work tree: kept.txt was removed by the tests} {tcltest: 1 passed, 1 failed}}}

test harness-4 {a file in a new folder is found} -body {
    run_tree nested {file mkdir [file join $tree doc extra]; close [open [file join $tree doc extra note.md] w]}
} -result {1 {{work tree: doc/extra/note.md was written by the tests} {tcltest: 1 passed, 1 failed}}}

test harness-5 {a suite whose passes are not printed fails the run} -body {
    lassign [run_tree quiet {configure -verbose e}] status lines
    list $status [lindex $lines end]
} -result {1 {tcltest: 0 passed, 1 failed}}

test harness-6 {a skipped test fails the run} -body {
    lassign [run_tree skipped {} {test skipped-1 {never runs} -constraints knownBug -body {}}] status lines
    list $status [lindex $lines end]
} -result {1 {tcltest: 1 passed, 1 failed}}

test harness-7 {a suite that stops with an error fails the run, which goes on to the end} -body {
    lassign [run_tree stopped {} {error "set-up failed"}] status lines
    list $status [lindex $lines end]
} -result {1 {tcltest: 0 passed, 1 failed}}

cleanupTests
