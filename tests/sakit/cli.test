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
    lassign [run_sakit layout int1_nocell] code output
    list $code [llength [split $output \n]] [string match "*cell = int1_nocell*" $output]
} -result {1 1 1}

cleanupTests
