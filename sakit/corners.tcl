namespace eval sakit::corners {
    # sections of cornerMOSlv.lib, mos_PROCESS
    variable processes {tt ss ff sf fs}
    # cap_cmim scale of each capacitor corner of the kit's model
    variable capfactor {bcs 0.9 typ 1.0 wcs 1.1}
    variable needed {name process vdd temp}
}

# Corners of a limits file

# The [[corner]] tables of a limits file as an ordered dict: name ->
# {process P vdd V temp T cap C}. Only the line syntax of the other tables
# is checked, because sign-off reads them and Sakit does not.
proc sakit::corners::read {path} {
    variable needed
    set text [sakit::readtext limits $path]

    set corners [dict create]
    set current ""
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.-]+)\s*\]\]\s*(#.*)?$} $line -> table]} {
            sakit::corners::finish corners $current $path
            set current [expr {$table eq "corner" ? [dict create line $number] : ""}]
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.-]+)\s*\]\s*(#.*)?$} $line]} {
            sakit::corners::finish corners $current $path
            set current ""
            continue
        }
        if {![regexp {^([A-Za-z0-9_-]+(?:\.[A-Za-z0-9_-]+)*)\s*=\s*(.*)$} $line -> key rest]
            || [catch {sakit::corners::value $rest} value]} {
            sakit::fail "limits = $path: line $number '$line' is not a comment, a table or key = value"
        }
        if {$current eq ""} {
            continue
        }
        lassign $value kind word
        if {[dict exists $current values $key]} {
            sakit::fail "limits = $path: line $number gives the corner's $key twice ($key = $word)"
        }
        switch -- $key {
            name - process - cap {
                if {$kind ne "string"} {
                    sakit::fail "limits = $path: line $number $key = $word is not a string"
                }
            }
            vdd - temp {
                if {$kind ne "number"} {
                    sakit::fail "limits = $path: line $number $key = $word is not a number"
                }
            }
            default {
                sakit::fail "limits = $path: line $number $key = $word is not a key of a corner ([join $needed {, }] and cap)"
            }
        }
        dict set current values $key $word
        dict set current lines $key $number
    }
    sakit::corners::finish corners $current $path
    if {[dict size $corners] == 0} {
        sakit::fail "limits = $path: has no \[\[corner\]\]"
    }
    return $corners
}

# One value of key = value as {kind word}, with an optional comment after
# it; anything else is an error
proc sakit::corners::value {text} {
    set scalar {"(?:[^"\\]|\\.)*"|'[^']*'|[+-]?[0-9][0-9_]*(?:\.[0-9][0-9_]*)?(?:[eE][+-]?[0-9]+)?|true|false}
    if {[regexp "^($scalar)\\s*(#.*)?\$" $text -> word]} {
        if {[string index $word 0] eq "\""} {
            return [list string [subst -nocommands -novariables [string range $word 1 end-1]]]
        }
        if {[string index $word 0] eq "'"} {
            return [list string [string range $word 1 end-1]]
        }
        if {$word in {true false}} {
            return [list boolean $word]
        }
        return [list number [string map {_ {}} $word]]
    }

    # an inline table of scalars, {key = value, ...}
    set pair "\\s*\[A-Za-z0-9_-\]+\\s*=\\s*(?:$scalar)\\s*"
    if {[regexp "^\\{(?:${pair}(?:,${pair})*|\\s*)\\}\\s*(#.*)?\$" $text]} {
        return [list table [string trim [regsub {\s*#[^\}]*$} $text {}]]]
    }
    error "not a value"
}

# A finished [[corner]] table goes into the dict once its keys are checked
proc sakit::corners::finish {cornersname current path} {
    upvar 1 $cornersname corners
    variable needed
    variable processes
    variable capfactor
    if {$current eq ""} {
        return
    }
    set start [dict get $current line]
    set values [expr {[dict exists $current values] ? [dict get $current values] : {}}]
    foreach key $needed {
        if {![dict exists $values $key]} {
            set label [expr {[dict exists $values name] ? "corner [dict get $values name]" : "the corner"}]
            sakit::fail "limits = $path: $label at line $start has no $key ($key = (missing))"
        }
    }
    set name [dict get $values name]
    set process [dict get $values process]
    if {![regexp {^[A-Za-z0-9_]+$} $name]} {
        sakit::fail "limits = $path: line [dict get $current lines name] name = $name is not a corner name (letters, digits and _)"
    }
    if {$process ni $processes} {
        sakit::fail "limits = $path: line [dict get $current lines process] process = $process is not a section of cornerMOSlv ([join $processes {, }])"
    }
    set cap typ
    if {[dict exists $values cap]} {
        set cap [dict get $values cap]
        if {![dict exists $capfactor $cap]} {
            sakit::fail "limits = $path: line [dict get $current lines cap] cap = $cap is not a capacitor corner ([join [dict keys $capfactor] {, }])"
        }
    }
    foreach {key least greatest} {vdd 0.5 2.0 temp -60 200} {
        set value [dict get $values $key]
        if {![sakit::isreal $value]} {
            sakit::fail "limits = $path: line [dict get $current lines $key] $key = $value is not written in decimal"
        }
        if {$value < $least || $value > $greatest} {
            sakit::fail "limits = $path: line [dict get $current lines $key] $key = $value is out of range $least to $greatest"
        }
    }
    if {[dict exists $corners $name]} {
        sakit::fail "limits = $path: line [dict get $current lines name] name = $name repeats an earlier corner"
    }
    dict set corners $name [dict create process $process vdd [dict get $values vdd] \
        temp [dict get $values temp] cap $cap]
}

# The named corner of a dict from read
proc sakit::corners::get {corners name path} {
    if {![dict exists $corners $name]} {
        sakit::fail "corner = $name: not a corner of $path ([join [dict keys $corners] {, }])"
    }
    dict get $corners $name
}
