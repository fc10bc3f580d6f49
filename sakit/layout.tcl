namespace eval sakit::layout {
    # cells drawn from a plan that sakit plan writes, rather than from sizes
    variable planned {int1_caparray}
}

# What the procedures of each cell take: its sizes, or for a planned cell
# the plan made from them. A plan made from other sizes is refused.
proc sakit::layout::inputs {sizes sizespath cells plandir} {
    variable planned
    set inputs {}
    foreach cell $cells {
        if {$cell ni $planned} {
            dict set inputs $cell [dict create data [dict get $sizes $cell] files {}]
            continue
        }
        set path [file join $plandir $cell.tsv]
        if {![file exists $path]} {
            sakit::fail "plan = $path: not found (run sakit plan --sizes $sizespath first)"
        }
        set plan [sakit::caparray::read plan $path]
        dict for {key value} [sakit::caparray::sizes $plan] {
            set wanted [dict get $sizes $cell $key]
            if {$value != $wanted} {
                sakit::fail "plan = $path: made with $key $value, but $sizespath gives $cell $key $wanted (rerun sakit plan)"
            }
        }
        dict set inputs $cell [dict create data $plan files [list plan $path]]
    }
    return $inputs
}

# sakit plan: each planned cell's arrangement, decided once and written
# where layout, netlist and the layout check read it
proc sakit::layout::plan {sizes sizespath cells out} {
    variable planned
    if {[llength $cells] == 0} {
        set cells [lmap cell [dict keys $sizes] {expr {$cell in $planned ? $cell : [continue]}}]
        if {[llength $cells] == 0} {
            sakit::fail "sizes = $sizespath: holds no cell that is planned ([join $planned {, }])"
        }
    }
    set targets {}
    foreach cell $cells {
        if {$cell ni $planned} {
            sakit::fail "cell = $cell: has no plan (planned cells: [join $planned {, }])"
        }
        lappend targets out [file join $out plan $cell.tsv]
    }
    sakit::output::distinct [list sizes $sizespath] $targets
    set plans {}
    foreach cell $cells {
        dict set plans $cell [sakit::caparray::plan [dict get $sizes $cell]]
    }

    set scratch [sakit::output::start $out plan {plan}]
    set moves {}
    set described {}
    dict for {cell plan} $plans {
        sakit::system::write [file join $scratch $cell.tsv] "[sakit::caparray::format $plan $sizespath]\n"
        lappend moves [file join $scratch $cell.tsv] [file join $out plan $cell.tsv]
        lappend described $cell [sakit::caparray::describe $plan]
    }
    sakit::output::place $moves
    sakit::output::finish $scratch
    foreach {cell text} $described {
        puts $text
        puts "sakit: wrote [file join $out plan $cell.tsv]"
    }
}

# Each cell is drawn by Magic in a scratch folder and moved into place
# only when every GDS is complete, so a failed run leaves build/ as it was.
proc sakit::layout::run {root kit sizes sizespath cells plandir out} {
    if {[auto_execok magic] eq ""} {
        sakit::fail "tool = magic: not found on PATH"
    }

    # Sizes that a generator refuses fail here in one line, before Magic starts
    set inputs [sakit::layout::inputs $sizes $sizespath $cells $plandir]
    set sources [list sizes $sizespath]
    set targets {}
    foreach cell $cells {
        sakit::views::params $root $cell [dict get $inputs $cell data]
        lappend sources {*}[dict get $inputs $cell files]
        lappend targets out [file join $out gds $cell.gds]
    }
    sakit::output::distinct $sources $targets
    set scratch [sakit::output::start $out layout {gds}]

    set moves {}
    foreach cell $cells {
        set folder [file join $scratch $cell]
        file mkdir $folder
        set channel [open [file join $folder draw.tcl] w]
        puts $channel [sakit::layout::driver $root $cell [dict get $inputs $cell data]]
        close $channel
        set logfile [file join $folder magic.log]
        set status [catch {
            exec -ignorestderr sh -c {cd "$1" && exec magic -dnull -noconsole -rcfile "$2" draw.tcl >magic.log 2>&1 </dev/null} \
                sh $folder [dict get $kit magicrc]
        } message]
        set gds [file join $folder $cell.gds]
        if {$status || ![file exists [file join $folder done]] || ![file exists $gds]} {
            sakit::fail "cell = $cell: Magic did not finish the layout (see $logfile)"
        }
        lappend moves $gds [file join $out gds $cell.gds]
    }
    sakit::output::place $moves
    sakit::output::finish $scratch
    foreach {gds target} $moves {
        puts "sakit: wrote $target"
    }
}

proc sakit::layout::driver {root cell data} {
    return [string map [list @ROOT@ [list $root] @CELL@ $cell @DATA@ [list $data]] {
# Written by sakit layout
if {[catch {
    source [file join @ROOT@ layout common.tcl]
    source [file join @ROOT@ layout @CELL@.tcl]
    load @CELL@ -force
    set ::top_cell @CELL@
    draw_@CELL@ @DATA@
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
