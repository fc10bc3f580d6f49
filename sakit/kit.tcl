namespace eval sakit::kit {}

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
