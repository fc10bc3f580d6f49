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
