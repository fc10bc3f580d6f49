namespace eval sakit::views {}

# Each cell's generator in layout/ also gives the literal instance
# parameters of its schematic, so the netlist that LVS reads and the
# layout come from one sizes dict.
proc sakit::views::netlist {root kit sizes sizespath cells plandir out} {
    if {[auto_execok xschem] eq ""} {
        sakit::fail "tool = xschem: not found on PATH"
    }
    set inputs [sakit::layout::inputs $sizes $sizespath $cells $plandir]
    set sources [list sizes $sizespath]
    set targets {}
    set params {}
    foreach cell $cells {
        if {![file readable [file join $root xschem $cell.sch]]} {
            sakit::fail "cell = $cell: has no schematic in xschem/"
        }
        dict set params $cell [sakit::views::params $root $cell [dict get $inputs $cell data]]
        lappend sources {*}[dict get $inputs $cell files]
        lappend targets out [file join $out xschem $cell.sch] out [file join $out spice $cell.spice]
    }
    sakit::output::distinct $sources $targets
    set scratch [sakit::output::start $out netlist {xschem spice}]

    set moves {}
    foreach cell $cells {
        set folder [file join $scratch $cell]
        file mkdir $folder
        set written [file join $folder $cell.sch]
        sakit::views::rewrite [file join $root xschem $cell.sch] $written [dict get $params $cell]
        set spice [sakit::views::xschem $root $kit $folder $cell]
        lappend moves $written [file join $out xschem $cell.sch] $spice [file join $out spice $cell.spice]
    }
    sakit::output::place $moves
    sakit::output::finish $scratch
    foreach cell $cells {
        puts "sakit: wrote [file join $out spice $cell.spice]"
    }
}

proc sakit::views::params {root cell data} {
    set generator [file join $root layout $cell.tcl]
    if {![file readable $generator]} {
        sakit::fail "cell = $cell: has no generator in layout/"
    }
    # Only the plain-Tcl procedures of the generator are called here.
    set interp [interp create -safe]
    try {
        set channel [open $generator]
        set text [read $channel]
        close $channel
        $interp eval $text
        return [$interp eval [list params_$cell $data]]
    } on error {message} {
        sakit::fail "cell = $cell: its generator refused the sizes ($message)"
    } finally {
        interp delete $interp
    }
}

# Set literal attribute values on named instances of an xschem schematic.
proc sakit::views::rewrite {source target params} {
    set channel [open $source]
    set text [read $channel]
    close $channel
    set records {}
    set record ""
    foreach line [split $text \n] {
        if {$record eq ""} {
            set record $line
        } else {
            append record \n $line
        }
        if {[info complete $record]} {
            lappend records $record
            set record ""
        }
    }
    if {$record ne ""} {
        sakit::fail "schematic = $source: unbalanced braces at the end"
    }
    set seen {}
    set output {}
    foreach record $records {
        if {[string index $record 0] eq "C" && [llength $record] == 7} {
            lassign $record kind symbol x y rotation flip attributes
            if {[regexp {(?:^|\s)name=(\S+)} $attributes -> name] && [dict exists $params $name]} {
                dict for {key value} [dict get $params $name] {
                    set pattern "(^|\\s)[regsub -all {\W} $key {\\&}]=(\\S+)"
                    if {![regexp $pattern $attributes]} {
                        sakit::fail "schematic = $source: instance $name has no $key"
                    }
                    regsub $pattern $attributes "\\1$key=$value" attributes
                }
                lappend seen $name
                set record [format "C {%s} %s %s %s %s {%s}" $symbol $x $y $rotation $flip $attributes]
            }
        }
        lappend output $record
    }
    foreach name [dict keys $params] {
        if {$name ni $seen} {
            sakit::fail "schematic = $source: no instance named $name"
        }
    }
    set channel [open $target w]
    puts -nonewline $channel [join $output \n]
    close $channel
}

proc sakit::views::xschem {root kit scratch cell} {
    # xschem wants a .xschem folder in HOME, so each run gets its own HOME.
    file mkdir [file join $scratch home .xschem]
    set library [file join $root xschem]
    set tcl "set top_is_subckt 1; set undo_type memory; append XSCHEM_LIBRARY_PATH :[list $library]"
    set status [catch {
        exec -ignorestderr env HOME=[file join $scratch home] xschem -n -s -q -x \
            --rcfile [dict get $kit xschemrc] --tcl $tcl \
            -o $scratch -N $cell.spice [file join $scratch $cell.sch] \
            >& [file join $scratch xschem.log] </dev/null
    } message]
    set spice [file join $scratch $cell.spice]
    if {$status || ![file exists $spice]} {
        sakit::fail "cell = $cell: xschem wrote no netlist (see [file join $scratch xschem.log])"
    }
    set channel [open $spice]
    set text [read $channel]
    close $channel
    if {![regexp -nocase -line "^\\.subckt $cell\\M" $text]} {
        sakit::fail "cell = $cell: xschem netlist has no .subckt $cell (see [file join $scratch xschem.log])"
    }
    return $spice
}
