# Drawing helpers shared by the cell generators (microns, 5 nm grid)

proc snap {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    box [snap $x0]um [snap $y0]um [snap $x1]um [snap $y1]um
    paint $layer
}

# A port label on metal, in the top cell
proc pin {name layer x0 y0 x1 y1} {
    rect $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

# Generate a kit device once and keep its master cell; the first
# instance is deleted so that masters can be placed by their origin.
proc device_master {generator params} {
    set top $::top_cell
    set before [cellname list children $top]
    box 0um 0um 0um 0um
    magic::gencell $generator sakit_tmp_device {*}$params
    set master ""
    foreach child [cellname list children $top] {
        if {$child ni $before} {
            set master $child
        }
    }
    if {$master eq ""} {
        error "no master cell was made by $generator"
    }
    select cell sakit_tmp_device
    delete
    return $master
}

# Bounding box of one paint type in a master, in its own coordinates
proc layer_bbox {master layer} {
    set top $::top_cell
    load $master
    select top cell
    select area $layer
    set bbox [select bbox]
    select clear
    load $top
    if {[llength $bbox] != 4} {
        error "$master has no $layer"
    }
    return $bbox
}

proc place {master x y} {
    box position [snap $x]um [snap $y]um
    getcell $master child 0 0
}
