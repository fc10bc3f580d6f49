namespace eval sakit::kit {
    # kits whose device generators and symbols the cells are drawn with
    variable served {ihp-sg13g2}
}

# The kit must be installed under PDK_ROOT with the views Sakit drives.
proc sakit::kit::find {name} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        sakit::fail "PDK_ROOT = (unset): set it to the folder that holds the process kits"
    }
    if {![regexp {^[A-Za-z0-9_.-]+$} $name]} {
        sakit::fail "kit = $name: not a kit name"
    }
    set path [file join $::env(PDK_ROOT) $name]
    if {![file isdirectory $path]} {
        sakit::fail "kit = $name: not installed under PDK_ROOT ($::env(PDK_ROOT))"
    }
    set magicrc [file join $path libs.tech magic $name.magicrc]
    set xschemrc [file join $path libs.tech xschem xschemrc]
    foreach view [list $magicrc $xschemrc] {
        if {![file readable $view]} {
            sakit::fail "kit = $name: has no [file tail $view] in libs.tech"
        }
    }
    return [dict create name $name path $path magicrc $magicrc xschemrc $xschemrc]
}

# The cells' layouts call the kit's Magic generators and their schematics
# its xschem symbols by name, so another kit is refused here rather than
# by Magic or xschem halfway through a run.
proc sakit::kit::serves {root kit command cells} {
    variable served
    set name [dict get $kit name]
    if {$name ni $served} {
        sakit::fail "kit = $name: Sakit draws with the device generators and symbols of [join $served {, }] only"
    }
    set generators {}
    if {$command eq "layout"} {
        foreach file [glob -nocomplain -directory [file join [dict get $kit path] libs.tech magic] *.tcl] {
            append generators [sakit::readtext kit $file]
        }
    }
    foreach cell $cells {
        if {$command eq "layout"} {
            set text [sakit::readtext cell [file join $root layout $cell.tcl]]
            foreach generator [lsort -unique [regexp -all -inline {sg13g2::[A-Za-z0-9_]+} $text]] {
                if {![regexp "proc ${generator}_draw\\M" $generators]} {
                    sakit::fail "kit = $name: has no Magic generator $generator, which $cell is drawn with"
                }
            }
        } else {
            set text [sakit::readtext cell [file join $root xschem $cell.sch]]
            foreach {record symbol} [regexp -all -inline -line {^C \{([^/{}]+/[^{}]+)\}} $text] {
                if {![file readable [file join [dict get $kit path] libs.tech xschem $symbol]]} {
                    sakit::fail "kit = $name: has no xschem symbol $symbol, which $cell is drawn with"
                }
            }
        }
    }
}

# cap_cmim of the kit's ngspice model (capacitors_mod.lib): 1.5 fF/um2 of
# area, scaled by the corner, and 0.04 fF/um of perimeter, which is not
namespace eval sakit::kit {
    variable mim {area_f_per_um2 1.5e-15 perimeter_f_per_um 40e-18 corners {0.9 1.0 1.1}}
}

proc sakit::kit::mim {width length} {
    variable mim
    expr {[dict get $mim area_f_per_um2] * $width * $length
        + [dict get $mim perimeter_f_per_um] * 2.0 * ($width + $length)}
}

proc sakit::kit::mim_corners {} {
    variable mim
    dict get $mim corners
}

# Gate fringe capacitance of the kit's MOS models, per um of width and per
# gate edge for a device of one finger. The models divide it by the finger
# count (cfrw in sg13g2_moslv_parm.lib), so a table swept at one finger
# count holds the wrong share of it for any other.
namespace eval sakit::kit {
    variable fringe {sg13_lv_nmos 0.2e-15 sg13_lv_pmos 0.1e-15}
}

# Gate or drain capacitance per um of a table swept at SWEPT fingers, moved
# to a device of FINGERS fingers: the gate has two fringing edges, the
# drain one
proc sakit::kit::per_finger {device quantity value swept fingers} {
    variable fringe
    if {![dict exists $fringe $device]} {
        sakit::fail "device = $device: no fringe capacitance known"
    }
    set edges [dict get {cgg_per_um 2 cdd_per_um 1} $quantity]
    expr {$value - $edges * [dict get $fringe $device] * (1.0 / $swept - 1.0 / $fingers)}
}
