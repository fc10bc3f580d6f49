namespace eval sakit {
    variable usage {Sakit sizes and draws the first integrator of a delta-sigma modulator.

Commands:
  sakit help
      Print this text.
  sakit layout [--sizes FILE] [--kit NAME] [--out DIR] [CELL ...]
      Draw each cell with the kit's Magic device generators and write
      DIR/gds/CELL.gds (default DIR is build).
  sakit netlist [--sizes FILE] [--kit NAME] [--out DIR] [CELL ...]
      Write DIR/xschem/CELL.sch with the sizes as literal values and
      netlist it with xschem into DIR/spice/CELL.spice.

Options:
  --sizes FILE   sizes dict (default tests/cases/int1_first_cut.tcl)
  --kit NAME     process kit under PDK_ROOT (default ihp-sg13g2)
  --out DIR      build folder (default build)

Cells: int1_pair int1_caparray
}
}

# Errors meant for the user are raised with -errorcode SAKIT and printed
# as one line; anything else is a crash and keeps its stack trace.
proc sakit::fail {message} {
    return -code error -errorcode SAKIT $message
}

proc sakit::main {root argv} {
    if {[catch {sakit::dispatch $root $argv} result options]} {
        if {[lindex [dict get $options -errorcode] 0] eq "SAKIT"} {
            puts stderr "sakit: $result"
        } else {
            puts stderr "sakit: internal error: [dict get $options -errorinfo]"
        }
        return 1
    }
    return 0
}

proc sakit::dispatch {root argv} {
    variable usage
    set command [lindex $argv 0]
    set args [lrange $argv 1 end]
    switch -- $command {
        "" - help - -h - --help {
            puts -nonewline $usage
            return
        }
        layout - netlist {
            set settings [sakit::options $root $args]
            set kit [sakit::kit::find [dict get $settings kit]]
            set sizes [sakit::sizes::read [dict get $settings sizes]]
            set cells [sakit::sizes::cells $sizes [dict get $settings cells]]
            if {$command eq "layout"} {
                sakit::layout::run $root $kit $sizes $cells [dict get $settings out]
            } else {
                sakit::views::netlist $root $kit $sizes $cells [dict get $settings out]
            }
        }
        default {
            sakit::fail "command = $command: unknown (try 'sakit help')"
        }
    }
}

proc sakit::options {root words} {
    set settings [dict create \
        sizes [file join $root tests cases int1_first_cut.tcl] \
        kit ihp-sg13g2 \
        out build \
        cells {}]
    while {[llength $words] > 0} {
        set words [lassign $words word]
        switch -glob -- $word {
            --sizes - --kit - --out {
                if {[llength $words] == 0} {
                    sakit::fail "option $word = (missing): needs a value"
                }
                set words [lassign $words value]
                dict set settings [string range $word 2 end] $value
            }
            -* {
                sakit::fail "option = $word: unknown (try 'sakit help')"
            }
            default {
                dict lappend settings cells $word
            }
        }
    }
    return $settings
}
