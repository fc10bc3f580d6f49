namespace eval sakit {
    variable usage {Sakit sizes and draws the first integrator of a delta-sigma modulator.

Commands:
  sakit help
      Print this text.
  sakit system [--spec FILE] [--circuit FILE] [--points N] [--seed S] [--out DIR]
      From the modulator specification: the SQNR bound, the CRFF
      coefficients and the peak SQNR against input level, for the
      specification and for the thesis's prototype at OSR 96. Then the
      scaled and quantized coefficients, the unit capacitors from kT/C,
      each integrator's C_L/beta table and its gain and settling
      requirements. Writes DIR/system/NAME.tcl, NAME.txt and NAME_sqnr.tsv,
      and prints a progress line for every sweep level and search step
      on standard error.
      N must be at least 2048, because at 1024 points the prototype's
      OSR 96 leaves fewer than 10 in-band bins. A run is refused when its
      loop runs would take more than 50 million samples in all. The loop
      runs in Tcl at about 21 us a sample (1,821 runs of 3,072 samples
      took 117 s at N = 2048), so the limit stands at about 18 minutes.
      N = 262144 (178 runs) is the longest record that passes, and
      N = 1048576 would take over an hour.
  sakit loads [--system FILE] [--out DIR]
      From a system result (default build/system/reference.tcl): the
      capacitors outside int1 and outside int1_ota in each configuration,
      for the benches. Writes DIR/size/int1_loads.spice.
  sakit loop [--spec FILE] [--level DBFS] [--osr N] [--points N] [--seed S]
             [--codes FILE] [--spectrum FILE]
      One run of the behavioural loop. Prints its SQNR and can write the
      quantizer codes and the output spectrum. The folder of each file
      must exist, and both files are written or neither.
  sakit plan [--sizes FILE] [--out DIR] [CELL ...]
      Place every unit of each planned cell (int1_caparray) so that each
      group's centroid sits on the array centre, print the arrangement
      and the centroid offsets, and write DIR/plan/CELL.tsv, which
      layout, netlist and the layout check read.
  sakit layout [--sizes FILE] [--plan DIR] [--kit NAME] [--out DIR] [CELL ...]
      Draw each cell with the kit's Magic device generators and write
      DIR/gds/CELL.gds (default DIR is build). A planned cell is drawn
      from its plan, which must have been made from the same sizes.
  sakit netlist [--sizes FILE] [--plan DIR] [--kit NAME] [--out DIR] [CELL ...]
      Write DIR/xschem/CELL.sch with the sizes as literal values and
      netlist it with xschem into DIR/spice/CELL.spice.
  sakit gmid [--limits FILE] [--corner NAME] [--device NAME] [--out DIR]
  sakit gmid [--limits FILE] [--out DIR] --list
      Sweep each device at each corner of the limits file in ngspice (by
      default every corner and both devices) and write the device tables
      DIR/gmid/CORNER-DEVICE.tsv. With --list, print the tables that a
      full run writes, one per line.
  sakit size [--system FILE] [--ota FILE] [--limits FILE] [--gmid DIR] [--out DIR]
      From the system result, the OTA's budgets (default
      specs/reference_ota.tcl), the device tables and the mismatch file:
      every device of int1_ota at the worst corner for its job, iterated
      with the configuration table until gm moves by less than 1%. Writes
      DIR/size/int1.tcl (the sizes that layout and netlist read), int1.txt
      and int1_loads.spice, and the sized table into the system result.
  sakit mismatch [--limits FILE] [--out DIR]
      Threshold and gain-factor mismatch of each device from a fixed-seed
      Monte Carlo at the limits file's tt corner, fitted to the area law.
      Writes DIR/gmid/mismatch.tcl.
  sakit tablecheck [--gmid DIR] [--limits FILE] [--corner NAME] [--l UM]
                   [--vds V] [--gm-id X] [--out DIR]
      Simulates each device at 20 um in 4 fingers at one point of its
      table (default tt, L 0.13 um, vds 0.3 V, gm/ID 15) and fails if
      ID/W, gm/ID or the gate capacitance per width differs by more
      than 1%.

Options:
  --spec FILE    modulator specification (default specs/reference.tcl)
  --circuit FILE switched-capacitor circuit and its estimates
                 (default specs/reference_circuit.tcl)
  --system FILE  result of sakit system
  --points N     samples in the FFT, a power of two (default 16384)
  --seed S       seed of the tone phase and the start states (default 1)
  --level DBFS   input level of one loop run (default -1.5)
  --osr N        oversampling ratio of one loop run (default the spec's)
  --sizes FILE   sizes dict (default build/size/int1.tcl)
  --ota FILE     budgets and choices of the OTA
  --plan DIR     folder of the plans (default build/plan)
  --kit NAME     process kit under PDK_ROOT (default ihp-sg13g2); Sakit
                 draws with ihp-sg13g2's generators and symbols only
  --limits FILE  sign-off limits with the corners
                 (default signoff/int1.limits.toml)
  --gmid DIR     folder of the device tables (default build/gmid)
  --corner NAME  one corner of the limits file
  --device NAME  one of the devices that sakit gmid sweeps
  --out DIR      build folder (default build). It is checked before any
                 work starts, and a run leaves nothing in it unless it
                 succeeds, apart from the scratch folder of a failed
                 run in DIR/tmp, which the error names.

Numbers in options and data files are written in decimal: 040 and 0x800
are refused, because Tcl would read them as octal and hex. No output may
name an input or another output, apart from the system result that sakit
size rewrites with the sized table.

Cells: int1_pair int1_caparray
}
}

# Errors meant for the user are raised with -errorcode SAKIT and printed
# as one line; anything else is a crash and keeps its stack trace.
proc sakit::fail {message} {
    return -code error -errorcode SAKIT $message
}

# The whole text of an input file; ADVICE follows the failure
proc sakit::readtext {key path {advice ""}} {
    if {![file readable $path] || [file isdirectory $path]} {
        sakit::fail "$key = $path: cannot be read$advice"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A data file holds one Tcl dict. Lines that start with '#' are comments,
# and the file is parsed as data and never evaluated.
proc sakit::readdict {key path what} {
    set text [sakit::readtext $key $path]
    set kept {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trimleft $line]]} {
            set line ""
        }
        lappend kept $line
    }
    set text [join $kept \n]
    if {[catch {dict size $text}]} {
        sakit::fail "$key = $path: not $what"
    }
    sakit::decimal $key $path $text

    # A dict keeps only the last of two equal keys, so a repeated entry
    # would be dropped without a word.
    set twice [sakit::repeated $text]
    if {$twice ne ""} {
        sakit::fail "$key = $path: $twice is given twice"
    }
    return $text
}

# Tcl reads 040 as octal and 0x800 as hex wherever a number is expected,
# so no word of a data file may look like either
proc sakit::decimal {key path text} {
    set number 0
    foreach line [split $text \n] {
        incr number
        set before ""
        foreach word [regexp -all -inline {[^\s{}]+} $line] {
            if {[sakit::nondecimal $word]} {
                set named [expr {$before ne "" ? "$before = " : ""}]
                sakit::fail "$key = $path: $named$word is not written in decimal (line $number)"
            }
            set before $word
        }
    }
}

# First key of a key-value list that appears more than once, or ""
proc sakit::repeated {pairs} {
    set seen {}
    foreach {name value} $pairs {
        if {[dict exists $seen $name]} {
            return $name
        }
        dict set seen $name 1
    }
    return ""
}

# Numbers in decimal only. Tcl would read 040 as octal and 0x800 as hex,
# so both are refused rather than read as something other than written.
proc sakit::isint {value} {
    regexp {^[+-]?(0|[1-9][0-9]*)$} $value
}

proc sakit::isreal {value} {
    expr {[regexp {^[+-]?(0|[1-9][0-9]*)(\.[0-9]*)?([eE][+-]?[0-9]+)?$} $value]
        || [regexp {^[+-]?\.[0-9]+([eE][+-]?[0-9]+)?$} $value]}
}

# A word that Tcl would read as a number in another base
proc sakit::nondecimal {word} {
    regexp {^[+-]?0([0-9_]|[xXoObBdD])} $word
}

# A value cut to one short line for a message
proc sakit::short {value} {
    set line [string trim [regsub -all {\s+} $value " "]]
    if {[string length $line] > 40} {
        set line "[string range $line 0 36]..."
    }
    return $line
}

# rule is {int least greatest}, {real least greatest} or {word allowed ...}
proc sakit::checkvalue {name value rule} {
    set rest [lassign $rule kind]
    if {$kind eq "word"} {
        if {$value ni $rest} {
            sakit::fail "$name = [sakit::short $value]: Sakit realises [join $rest {, }] only"
        }
        return
    }
    lassign $rest least greatest
    if {$kind eq "int"} {
        set good [sakit::isint $value]
    } else {
        set good [sakit::isreal $value]
    }
    if {!$good && [sakit::nondecimal $value]} {
        sakit::fail "$name = [sakit::short $value]: not written in decimal"
    }
    if {!$good} {
        sakit::fail "$name = [sakit::short $value]: not a number of kind $kind"
    }
    if {$value < $least || $value > $greatest} {
        sakit::fail "$name = $value: out of range $least to $greatest"
    }
}

# Every key of the schema is needed and no other is taken
proc sakit::checkkeys {prefix values schema needed} {
    dict for {key value} $values {
        if {![dict exists $schema $key]} {
            sakit::fail "$prefix$key = [sakit::short $value]: unknown key"
        }
    }
    dict for {key rule} $schema {
        if {![dict exists $values $key]} {
            sakit::fail "$prefix$key = (missing): $needed"
        }
        sakit::checkvalue $prefix$key [dict get $values $key] $rule
    }
}

proc sakit::main {root argv} {
    if {[catch {sakit::dispatch $root $argv} result options]} {
        set result [sakit::output::abandon $result]
        if {[lindex [dict get $options -errorcode] 0] eq "SAKIT"} {
            puts stderr "sakit: [join [split $result \n] { }]"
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
            set settings [sakit::options $args [dict create \
                sizes [file join build size int1.tcl] \
                kit ihp-sg13g2 \
                plan [file join build plan] \
                out build \
                cells {}]]
            set kit [sakit::kit::find [dict get $settings kit]]
            set sizespath [dict get $settings sizes]
            set sizes [sakit::sizes::read $sizespath]
            set cells [sakit::sizes::cells $sizes [dict get $settings cells]]
            sakit::kit::serves $root $kit $command $cells
            set plandir [dict get $settings plan]
            if {$command eq "layout"} {
                sakit::layout::run $root $kit $sizes $sizespath $cells $plandir [dict get $settings out]
            } else {
                sakit::views::netlist $root $kit $sizes $sizespath $cells $plandir [dict get $settings out]
            }
        }
        plan {
            set settings [sakit::options $args [dict create \
                sizes [file join build size int1.tcl] \
                out build \
                cells {}]]
            set sizespath [dict get $settings sizes]
            set sizes [sakit::sizes::read $sizespath]

            # named cells are checked against the sizes file; with none
            # named, the plan step takes the planned ones
            set cells [dict get $settings cells]
            sakit::sizes::cells $sizes $cells
            sakit::layout::plan $sizes $sizespath $cells [dict get $settings out]
        }
        system {
            set settings [sakit::options $args [dict create \
                spec [file join $root specs reference.tcl] \
                circuit [file join $root specs reference_circuit.tcl] \
                points 16384 \
                seed 1 \
                out build]]
            sakit::system::run $settings
        }
        loads {
            set settings [sakit::options $args [dict create \
                system [file join build system reference.tcl] \
                out build]]
            sakit::loads::run $settings
        }
        loop {
            set settings [sakit::options $args [dict create \
                spec [file join $root specs reference.tcl] \
                level -1.5 \
                osr "" \
                points 16384 \
                seed 1 \
                codes "" \
                spectrum ""]]
            sakit::system::single $settings
        }
        size {
            set settings [sakit::options $args [dict create \
                system [file join build system reference.tcl] \
                ota [file join $root specs reference_ota.tcl] \
                limits [file join $root signoff int1.limits.toml] \
                gmid [file join build gmid] \
                out build]]
            sakit::size::run $settings
        }
        mismatch {
            set settings [sakit::options $args [dict create \
                limits [file join $root signoff int1.limits.toml] \
                out build]]
            sakit::mismatch::run $settings
        }
        gmid {
            set list [expr {"--list" in $args}]
            set settings [sakit::options [lsearch -all -inline -not -exact $args --list] [dict create \
                limits [file join $root signoff int1.limits.toml] \
                corner "" \
                device "" \
                out build]]
            dict set settings list $list
            sakit::gmid::run $settings
        }
        tablecheck {
            set settings [sakit::options $args [dict create \
                gmid [file join build gmid] \
                limits [file join $root signoff int1.limits.toml] \
                corner tt \
                l 0.13 \
                vds 0.3 \
                gm-id 15 \
                out build]]
            sakit::tablecheck::run $settings
        }
        default {
            sakit::fail "command = $command: unknown (try 'sakit help')"
        }
    }
}

# Every key of defaults other than cells is an option --KEY VALUE. Plain
# words are cells, and only commands that take cells accept them.
proc sakit::options {words defaults} {
    set settings $defaults
    while {[llength $words] > 0} {
        set words [lassign $words word]
        set key [string range $word 2 end]
        if {[string match --* $word] && $key ne "cells" && [dict exists $defaults $key]} {
            if {[llength $words] == 0} {
                sakit::fail "option $word = (missing): needs a value"
            }
            set words [lassign $words value]
            dict set settings $key $value
        } elseif {[string match -* $word]} {
            sakit::fail "option = $word: unknown (try 'sakit help')"
        } elseif {[dict exists $defaults cells]} {
            dict lappend settings cells $word
        } else {
            sakit::fail "argument = $word: unexpected (try 'sakit help')"
        }
    }
    return $settings
}
