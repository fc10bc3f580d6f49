namespace eval sakit::layout {}

# Each cell is drawn by Magic in a scratch folder and moved into place
# only when the GDS is complete, so a failed run leaves build/ as it was.
proc sakit::layout::run {root kit sizes cells out} {
    if {[auto_execok magic] eq ""} {
        sakit::fail "tool = magic: not found on PATH"
    }

    # Sizes that a generator refuses fail here in one line, before Magic starts
    foreach cell $cells {
        sakit::views::params $root $cell [dict get $sizes $cell]
    }

    set gdsdir [file join $out gds]
    set scratchroot [file join $out tmp]
    file mkdir $scratchroot

    set done {}
    foreach cell $cells {
        set source [file join $root layout $cell.tcl]
        set scratch [sakit::layout::scratch $scratchroot layout-$cell]
        set script [file join $scratch draw.tcl]
        set channel [open $script w]
        puts $channel [sakit::layout::driver $root $cell [dict get $sizes $cell]]
        close $channel
        set logfile [file join $scratch magic.log]
        set status [catch {
            exec -ignorestderr sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" draw.tcl >magic.log 2>&1 </dev/null} \
                sh $scratch [dict get $kit magicrc]
        } message]
        set gds [file join $scratch $cell.gds]
        if {$status || ![file exists [file join $scratch done]] || ![file exists $gds]} {
            sakit::fail "cell = $cell: Magic did not finish the layout (see $logfile)"
        }
        lappend done $cell $gds
    }
    file mkdir $gdsdir
    foreach {cell gds} $done {
        file rename -force $gds [file join $gdsdir $cell.gds]
        puts "sakit: wrote [file join $gdsdir $cell.gds]"
    }
}

proc sakit::layout::scratch {parent prefix} {
    for {set index 0} {$index < 1000} {incr index} {
        set path [file join $parent $prefix.[pid].$index]
        if {![file exists $path]} {
            file mkdir $path
            return [file normalize $path]
        }
    }
    sakit::fail "out = $parent: no free scratch folder"
}

proc sakit::layout::driver {root cell sizes} {
    return [string map [list @ROOT@ [list $root] @CELL@ $cell @SIZES@ [list $sizes]] {
# Written by sakit layout
if {[catch {
    source [file join @ROOT@ layout common.tcl]
    source [file join @ROOT@ layout @CELL@.tcl]
    load @CELL@ -force
    set ::top_cell @CELL@
    draw_@CELL@ @SIZES@
    select top cell
    save @CELL@
    gds write @CELL@.gds
} message]} {
    puts stderr "sakit-layout-error: $message"
    puts stderr $::errorInfo
    quit -noprompt
}
close [open done w]
quit -noprompt
}]
}
