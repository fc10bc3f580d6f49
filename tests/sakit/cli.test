source [file join [file dirname [info script]] common.tcl]

test help-1 {sakit help prints the commands} -body {
    lassign [run_sakit help] code output
    list $code [string match "*sakit layout*" $output] [string match "*sakit netlist*" $output]
} -result {0 1 1}

test command-1 {an unknown command is one line naming it} -body {
    lassign [run_sakit frobnicate] code output
    list $code [llength [split $output \n]] [string match "*command = frobnicate*" $output]
} -result {1 1 1}

test option-1 {an unknown option is one line naming it} -body {
    lassign [run_sakit layout --colour red] code output
    list $code [llength [split $output \n]] [string match "*option = --colour*" $output]
} -result {1 1 1}

test pdkroot-1 {an unset PDK_ROOT is one line naming it} -body {
    with_env PDK_ROOT <unset> {
        lassign [run_sakit layout int1_pair] code output
    }
    list $code [llength [split $output \n]] [string match "*PDK_ROOT = (unset)*" $output]
} -result {1 1 1}

test pdkroot-2 {an empty PDK_ROOT is one line naming it} -body {
    with_env PDK_ROOT "" {
        lassign [run_sakit netlist int1_pair] code output
    }
    list $code [llength [split $output \n]] [string match "*PDK_ROOT = (unset)*" $output]
} -result {1 1 1}

test kit-1 {a kit that is not installed is one line naming it} -body {
    lassign [run_sakit layout --kit nokit int1_pair] code output
    list $code [llength [split $output \n]] [string match "*kit = nokit: not installed*" $output]
} -result {1 1 1}

test kit-2 {a kit name with a path in it is refused} -body {
    lassign [run_sakit netlist --kit ../nokit int1_pair] code output
    list $code [llength [split $output \n]] [string match "*kit = ../nokit*" $output]
} -result {1 1 1}

test cell-1 {a cell that is not in the sizes file is one line naming it} -body {
    lassign [run_sakit layout --sizes $cases/int1_first_cut.tcl int1_nocell] code output
    list $code [llength [split $output \n]] [string match "*cell = int1_nocell*" $output]
} -result {1 1 1}

test sizes-1 {layout without a sizes file names the file it looked for} -body {
    set out [makeDirectory out_nosizes]
    lassign [run_sakit layout --sizes [file join $out size int1.tcl] --out $out int1_pair] code output
    list $code [llength [split $output \n]] [string match "*sizes = *size/int1.tcl: cannot be read*" $output]
} -result {1 1 1}

# A stand-in for a tool that starts and then fails
proc broken_tool {name} {
    set folder [makeDirectory broken_$name]
    set path [file join $folder $name]
    set channel [open $path w]
    puts $channel "#!/bin/sh\necho '$name stand-in failed' >&2\nexit 1"
    close $channel
    file attributes $path -permissions 0755
    return $folder
}

proc earlier_result {out folder file} {
    file mkdir [file join $out $folder]
    set path [file join $out $folder $file]
    set channel [open $path w]
    puts -nonewline $channel "earlier result"
    close $channel
    return $path
}

proc contents {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

test magic-1 {a Magic run that fails is one line and keeps the earlier GDS} -body {
    set out [makeDirectory out_magic]
    set earlier [earlier_result $out gds int1_pair.gds]
    with_env PATH "[broken_tool magic]:$::env(PATH)" {
        lassign [run_sakit layout --sizes $cases/int1_first_cut.tcl --out $out int1_pair] code output
    }
    list $code [llength [split $output \n]] [string match "*cell = int1_pair: Magic did not finish*" $output] [contents $earlier]
} -result {1 1 1 {earlier result}}

test xschem-1 {an xschem run that fails is one line and keeps the earlier netlist} -body {
    set out [makeDirectory out_xschem]
    set earlier [earlier_result $out spice int1_pair.spice]
    with_env PATH "[broken_tool xschem]:$::env(PATH)" {
        lassign [run_sakit netlist --sizes $cases/int1_first_cut.tcl --out $out int1_pair] code output
    }
    list $code [llength [split $output \n]] [string match "*cell = int1_pair: xschem wrote no netlist*" $output] [contents $earlier]
} -result {1 1 1 {earlier result}}

test magic-2 {no Magic on PATH is one line naming it} -body {
    set out [makeDirectory out_nomagic]
    set bin [makeDirectory bare_path]
    file link -symbolic [file join $bin tclsh] [info nameofexecutable]
    with_env PATH $bin {
        lassign [run_sakit layout --sizes $cases/int1_first_cut.tcl --out $out int1_pair] code output
    }
    list $code [llength [split $output \n]] [string match "*tool = magic: not found on PATH*" $output]
} -result {1 1 1}

cleanupTests
