package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set sakit [file join $root bin sakit]
set cases [file join $root tests cases]

# Run sakit and return {exit-code output}
proc run_sakit {args} {
    set status [catch {exec -ignorestderr [info nameofexecutable] $::sakit {*}$args 2>@1} output options]
    if {$status} {
        set code [lindex [dict get $options -errorcode] end]
        if {![string is integer -strict $code]} {
            set code -1
        }
        # exec adds its own line when the child exits non-zero
        regsub {\n?child process exited abnormally$} $output {} output
        return [list $code $output]
    }
    return [list 0 $output]
}

proc with_env {name value body} {
    set had [info exists ::env($name)]
    if {$had} {
        set saved $::env($name)
    }
    if {$value eq "<unset>"} {
        unset -nocomplain ::env($name)
    } else {
        set ::env($name) $value
    }
    try {
        uplevel 1 $body
    } finally {
        if {$had} {
            set ::env($name) $saved
        } else {
            unset -nocomplain ::env($name)
        }
    }
}

# A sizes file made from the first cut with one change
proc sizes_with {cell key value} {
    set channel [open [file join $::cases int1_first_cut.tcl]]
    set text [read $channel]
    close $channel
    set kept {}
    foreach line [split $text \n] {
        if {![string match "#*" $line]} {
            lappend kept $line
        }
    }
    set sizes [join $kept \n]
    if {$value eq "<missing>"} {
        dict unset sizes $cell $key
    } else {
        dict set sizes $cell $key $value
    }
    set path [makeFile $sizes sizes_[incr ::sizes_count].tcl]
    return $path
}
