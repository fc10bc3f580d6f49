namespace eval sakit::output {
    # scratch folders of this run, and the folders it made that did not exist
    variable scratches {}
    variable made {}
}

# The build folder and the subfolders a command writes are made before any
# work, so that an --out that can't be written fails at once and not after
# a long sweep. The run works in a scratch folder of its own in OUT/tmp.
proc sakit::output::start {out prefix {subfolders {}}} {
    variable scratches
    if {$out eq ""} {
        sakit::fail "out = (empty): name a build folder"
    }
    foreach folder [list $out [file join $out tmp] {*}[lmap sub $subfolders {file join $out $sub}]] {
        sakit::output::mkdir out $out $folder
    }
    set scratch [sakit::output::scratch [file join $out tmp] $prefix]
    lappend scratches $scratch
    return $scratch
}

# A folder and its missing parents, each checked; KEY and VALUE name the option
proc sakit::output::mkdir {key value folder} {
    variable made
    if {[file isdirectory $folder]} {
        if {![file writable $folder]} {
            sakit::fail "$key = $value: $folder cannot be written"
        }
        return
    }
    if {[file exists $folder] || [sakit::output::islink $folder]} {
        sakit::fail "$key = $value: $folder is a file, not a folder"
    }
    set parent [file dirname $folder]
    if {$parent ne $folder} {
        sakit::output::mkdir $key $value $parent
    }
    if {[catch {file mkdir $folder} message]} {
        sakit::fail "$key = $value: $folder cannot be made ([string trim [lindex [split $message :] end]])"
    }
    lappend made [file normalize $folder]
}

proc sakit::output::islink {path} {
    expr {![catch {file type $path} type] && $type eq "link"}
}

proc sakit::output::scratch {parent prefix} {
    for {set index 0} {$index < 1000} {incr index} {
        set path [file join $parent $prefix.[pid].$index]
        if {![file exists $path]} {
            file mkdir $path
            return [file normalize $path]
        }
    }
    sakit::fail "out = $parent: no free scratch folder"
}

# Every file goes to its place only after all of them are written, so a
# run writes all of its outputs or none. MOVES is a list of source target.
proc sakit::output::place {moves} {
    foreach {source target} $moves {
        if {![file isfile $source]} {
            error "output $source was not written"
        }
        file mkdir [file dirname $target]
    }
    foreach {source target} $moves {
        file rename -force $source $target
    }
}

# After a run that worked: its scratch goes, and OUT/tmp too once empty.
# Another run of make -j may still hold OUT/tmp, so a full one stays.
proc sakit::output::finish {scratch} {
    variable scratches
    file delete -force $scratch
    catch {file delete [file dirname $scratch]}
    set scratches [lsearch -all -inline -not -exact $scratches $scratch]
}

# After a failure: a scratch that holds something is kept for a look and
# named; an empty one goes, with the folders this run made for nothing.
proc sakit::output::abandon {message} {
    variable scratches
    variable made
    set kept {}
    foreach scratch $scratches {
        set hidden [glob -nocomplain -directory $scratch -types hidden -tails *]
        if {[llength [glob -nocomplain -directory $scratch *]] > 0
            || [llength [lsearch -all -inline -not -regexp $hidden {^\.\.?$}]] > 0} {
            lappend kept $scratch
        } else {
            file delete -force $scratch
        }
    }
    foreach folder [lreverse $made] {
        catch {file delete $folder}
    }
    set scratches {}
    set made {}
    foreach scratch $kept {
        if {[string first $scratch $message] < 0} {
            append message " (scratch kept in $scratch)"
        }
    }
    return $message
}

# A file option of its own, such as --codes: the folder must exist, and
# the path must not be a folder
proc sakit::output::target {key path} {
    if {$path eq ""} {
        sakit::fail "$key = (empty): name a file"
    }
    if {[file isdirectory $path]} {
        sakit::fail "$key = $path: is a folder, not a file"
    }
    set folder [file dirname $path]
    if {![file isdirectory $folder]} {
        sakit::fail "$key = $path: folder $folder does not exist"
    }
    if {![file writable $folder] || ([file exists $path] && ![file writable $path])} {
        sakit::fail "$key = $path: cannot be written"
    }
}

# Texts written beside their targets first and then renamed, so that a
# failed write replaces none of them. FILES is a list of key path text.
proc sakit::output::write {files} {
    set moves {}
    foreach {key path text} $files {
        set temporary $path.sakit-[pid]
        lappend moves $temporary $path
        if {[catch {
            set channel [open $temporary w]
            puts -nonewline $channel $text
            close $channel
        } message]} {
            foreach {temporary path} $moves {
                file delete -force $temporary
            }
            sakit::fail "$key = $path: cannot be written ([string trim [lindex [split $message :] end]])"
        }
    }
    foreach {temporary path} $moves {
        file rename -force $temporary $path
    }
}

# Where a path leads, with links followed, so that two names of one file compare equal
proc sakit::output::resolve {path} {
    set path [file normalize $path]
    for {set hops 0} {$hops < 20 && [sakit::output::islink $path]} {incr hops} {
        set path [file normalize [file join [file dirname $path] [file readlink $path]]]
    }
    return $path
}

# No output may name an input or another output. INPUTS and OUTPUTS are
# lists of key path; an input key also in UPDATES may be written over.
proc sakit::output::distinct {inputs outputs {updates {}}} {
    set seen {}
    foreach {key path} $inputs {
        if {$path ne ""} {
            dict set seen [sakit::output::resolve $path] [list input $key]
        }
    }
    foreach {key path} $outputs {
        set where [sakit::output::resolve $path]
        if {[dict exists $seen $where]} {
            lassign [dict get $seen $where] role other
            if {!($role eq "input" && $other in $updates && $other eq $key)} {
                sakit::fail "$key = $path: is also the $role $other"
            }
        }
        dict set seen $where [list output $key]
    }
}
