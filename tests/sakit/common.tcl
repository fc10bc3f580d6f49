package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
set sakit [file join $root bin sakit]
set cases [file join $root tests cases]

# Scratch files of each suite go to its own folder under build/, so a test
# run leaves the work tree as it found it
configure -tmpdir [file join $root build tests [file rootname [file tail $::argv0]]] {*}$::argv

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

proc readfile {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A copy of a dict file with one change; keys is a path into the dict
proc variant {path keys value prefix} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set kept {}
    foreach line [split $text \n] {
        if {![string match "#*" [string trimleft $line]]} {
            lappend kept $line
        }
    }
    set data [join $kept \n]
    if {$value eq "<missing>"} {
        dict unset data {*}$keys
    } else {
        dict set data {*}$keys $value
    }
    return [makeFile $data ${prefix}_[incr ::variant_count].tcl]
}

proc sizes_with {cell key value} {
    variant [file join $::cases int1_first_cut.tcl] [list $cell $key] $value sizes
}

proc spec_with {key value} {
    variant [file join $::root specs reference.tcl] [list $key] $value spec
}

proc circuit_with {section key value} {
    variant [file join $::root specs reference_circuit.tcl] [list $section $key] $value circuit
}

# Output without the progress lines of sakit system
proc unprogressed {output} {
    join [lsearch -all -inline -not -regexp [split $output \n] {^sakit: system: .* to go$}] \n
}

# Exit code, line count and output of a sakit run that should fail, with
# the progress lines of a run that got under way left out
proc failing {args} {
    lassign [run_sakit {*}$args] code output
    set output [unprogressed $output]
    return [list $code [llength [split $output \n]] $output]
}

# Message of a Sakit failure in BODY, or "no error"
proc sakit_error {body} {
    if {[catch {uplevel 1 $body} message options] && [lindex [dict get $options -errorcode] 0] eq "SAKIT"} {
        return $message
    }
    return "no error"
}
