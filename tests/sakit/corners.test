source [file join [file dirname [info script]] common.tcl]
lappend auto_path [file join $root sakit]
package require sakit

set limits [file join $root signoff int1.limits.toml]

proc reading {name} {
    catch {sakit::corners::read [file join $::cases $name]} message
    regsub {^limits = \S+: } $message {} message
    return $message
}

test corners-1 {the six corners of the limits file come back in order with their values} -body {
    set corners [sakit::corners::read $limits]
    dict for {name values} $corners {
        lappend found [list $name [dict get $values process] [dict get $values vdd] [dict get $values temp] [dict get $values cap]]
    }
    join $found \n
} -result {tt tt 1.2 27 typ
ss_hot ss 1.08 85 wcs
ss_cold ss 1.08 -40 typ
ff_cold ff 1.32 -40 bcs
sf_cold sf 1.08 -40 typ
fs_hot fs 1.32 85 typ}

test corners-2 {a garbled line fails naming its number and its text} -body {
    reading limits_garbled.toml
} -result {line 9 'cap: "wcs"' is not a comment, a table or key = value}

test corners-3 {a corner without vdd fails naming the corner and the key} -body {
    reading limits_no_vdd.toml
} -result {corner ss_hot at line 10 has no vdd (vdd = (missing))}

test corners-4 {a process that the kit's library does not have fails} -body {
    reading limits_unknown_process.toml
} -result {line 6 process = nokit is not a section of cornerMOSlv (tt, ss, ff, sf, fs)}

test corners-5 {a corner name given twice fails at the second} -body {
    reading limits_repeated.toml
} -result {line 11 name = ss_hot repeats an earlier corner}

test corners-6 {a file without corners fails} -body {
    reading limits_no_corner.toml
} -result {has no [[corner]]}

test corners-7 {a missing file fails naming it} -body {
    catch {sakit::corners::read [file join $cases limits_nowhere.toml]} message
    string match "limits = *limits_nowhere.toml: cannot be read" $message
} -result 1

test corners-8 {values of the wrong kind, an unknown key and an unknown cap word fail} -body {
    set base "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 1.2\ntemp = 27\n"
    lmap extra {{vdd = "1.2"} {temperature = 27} {cap = "nokit"} {temp = 27} {vdd = 1.2.0} {vdd = [1.2]}} {
        set path [makeFile "$base$extra" limits_variant.toml]
        catch {sakit::corners::read $path} message
        regsub {^limits = \S+: } $message {}
    }
} -result {{line 6 gives the corner's vdd twice (vdd = 1.2)} {line 6 temperature = 27 is not a key of a corner (name, process, vdd, temp and cap)} {line 6 cap = nokit is not a capacitor corner (bcs, typ, wcs)} {line 6 gives the corner's temp twice (temp = 27)} {line 6 'vdd = 1.2.0' is not a comment, a table or key = value} {line 6 'vdd = [1.2]' is not a comment, a table or key = value}}

test corners-9 {a string where a number belongs and a number out of range fail} -body {
    lmap body {{vdd = "1.2"
temp = 27} {vdd = 1.2
temp = 270}} {
        set path [makeFile "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\n$body\n" limits_variant.toml]
        catch {sakit::corners::read $path} message
        regsub {^limits = \S+: } $message {}
    }
} -result {{line 4 vdd = 1.2 is not a number} {line 5 temp = 270 is out of range -60 to 200}}

test corners-10 {other tables, comments, booleans and inline tables pass by line syntax only} -body {
    set path [makeFile {# comment
kind = "analog"   # trailing comment
[[spec]]
name = 'x'
stretch = true
at = {vdd = 1.2, name = "y"}
[tool.options]
depth = 1_000
[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = -40
cap = "bcs"
} limits_variant.toml]
    sakit::corners::read $path
} -result {fast {process ff vdd 1.32 temp -40 cap bcs}}

test corners-11 {the capacitor factor of each cap word} -body {
    lmap word {bcs typ wcs} {dict get $::sakit::corners::capfactor $word}
} -result {0.9 1.0 1.1}

test corners-12 {a bad limits file fails sakit gmid in one line} -body {
    failing gmid --list --limits [file join $cases limits_repeated.toml]
} -match glob -result {1 1 {sakit: limits = *limits_repeated.toml: line 11 name = ss_hot repeats an earlier corner}}

cleanupTests
